import pathlib

import pytest

from tyrlux import channel_post, waveform

CASES = pathlib.Path(__file__).parent / "cases"


def test_figures_of_known_codes():
    values = channel_post.figures(CASES / "codes_complete.txt", 3.0)
    # codes 201 and 160: 20 - 12 * 158.5 / 199.5 = 10.466 ns against 10.4995 ns
    assert values["code_total"] == 201 and values["code_diff"] == 160
    assert values["centroid_error_ns"] == pytest.approx(-0.0333, abs=1e-3)
    assert values["uncalibrated_lifetime_ns"] == pytest.approx(2.966, abs=1e-3)


def test_truncated_run_fails():
    with pytest.raises(waveform.WaveformError):
        channel_post.figures(CASES / "codes_truncated.txt", 3.0)


def test_main_reports_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_post.main(["--tau", "3"]) == 1
