import pytest

from tyrlux import conversion


def test_deck_stands_alone(tmp_path):
    deck = conversion.write_deck(tmp_path / "run", 3.0, 20.0, "header.spice", "cells.spice")
    text = deck.read_text()
    assert "$ROOT" not in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert 'sim_args=["control.vvp"]' in text
    assert (tmp_path / "run" / "control.vvp").stat().st_size > 0
    assert (tmp_path / "run" / "light.spice").read_text().count("xframe") == 2
    assert ".subckt tyrlux_top" in text


def test_deck_without_stimulus_fails(tmp_path, monkeypatch):
    plain = tmp_path / "plain.sp"
    plain.write_text("* no light\n.end\n")
    monkeypatch.setattr(conversion, "DECK", plain)
    with pytest.raises(conversion.ConversionError):
        conversion.write_deck(tmp_path / "run", 3.0, 20.0, "h", "n")


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(conversion.ConversionError):
        conversion.run([(3.0, 20.0)])
