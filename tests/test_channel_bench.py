import pathlib
import shutil

import pytest

from tyrlux import channel_bench, model, waveform

CASES = pathlib.Path(__file__).parent / "cases"
LOG = "power_uw = 386.9\nready_us = 1.795\n"


def run_folder(tmp_path, codes, log=LOG):
    shutil.copy(CASES / codes, tmp_path / "codes.txt")
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_figures_of_known_codes(tmp_path):
    values = channel_bench.conversion_figures(run_folder(tmp_path, "codes_complete.txt"), 3.0)
    # codes 201 and 160: 20 - 12 * 158.5 / 199.5 = 10.466 ns against 10.4995 ns
    assert values["code_total"] == 201 and values["code_diff"] == 160
    assert values["centroid_error_ns"] == pytest.approx(-0.0333, abs=1e-3)
    assert values["uncalibrated_lifetime_ns"] == pytest.approx(2.966, abs=1e-3)
    assert values["power_uw"] == pytest.approx(386.9)
    assert values["ready_us"] == pytest.approx(1.795)


def test_truncated_run_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        channel_bench.conversion_figures(run_folder(tmp_path, "codes_truncated.txt"), 3.0)


def test_missing_power_fails(tmp_path):
    with pytest.raises(model.ModelError):
        channel_bench.conversion_figures(run_folder(tmp_path, "codes_complete.txt", "ready_us = 1.795\n"), 3.0)


def test_agreement_is_a_magnitude_either_way():
    transistors = {"code_total": 199, "code_diff": 147}
    above = channel_bench.agreement_figures(transistors, {"code_total": 200, "code_diff": 149})
    below = channel_bench.agreement_figures(transistors, {"code_total": 197, "code_diff": 145})
    assert (above["code_diff_lsb"], above["code_total_diff_lsb"]) == (2, 1)
    assert (below["code_diff_lsb"], below["code_total_diff_lsb"]) == (2, 2)


def test_main_reports_failure(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert channel_bench.main() == 1
