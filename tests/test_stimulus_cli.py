import pytest

from tyrlux import stimulus


def test_dark_stimulus_has_no_light(tmp_path):
    output = tmp_path / "dark.spice"
    stimulus.main(["--tau", "3", "--charge", "0", "--output", str(output)])
    text = output.read_text()
    assert "ilight pd ground 0" in text
    assert "blight" not in text


def test_negative_charge_fails():
    with pytest.raises(SystemExit):
        stimulus.main(["--tau", "3", "--charge", "-1", "--output", "/dev/null"])
