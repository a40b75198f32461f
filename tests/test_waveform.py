import pathlib

import pytest

from tyrlux import waveform

CASES = pathlib.Path(__file__).parent / "cases"
DONE_NS = 11425.0


def test_codes_of_a_complete_file():
    result = waveform.read_codes(CASES / "codes_complete.txt", DONE_NS)
    assert result == {"code_total": 201, "code_diff": 160, "overflow": 0, "done": 1}


def test_columns_and_scale():
    columns = waveform.read(CASES / "codes_complete.txt")
    assert columns["time"][-1] == pytest.approx(11.485e-6)
    assert "t0" in columns and "v(t0)" not in columns


@pytest.mark.parametrize("name", ["codes_truncated.txt", "codes_short.txt", "codes_garbled.txt",
                                  "codes_midlevel.txt", "missing.txt"])
def test_damaged_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_codes(CASES / name, DONE_NS)


def test_logic_levels():
    assert waveform.logic_level(0.05, 1.8) == 0
    assert waveform.logic_level(1.75, 1.8) == 1
    with pytest.raises(waveform.WaveformError):
        waveform.logic_level(0.9, 1.8)
