import pathlib

import pytest

from tyrlux import hold_loop

CASES = pathlib.Path(__file__).parent / "cases"


def netlist():
    return (CASES / "cmhold_netlist.spice").read_text()


def test_only_the_amplifier_gate_leaves_the_sense_node():
    lines = hold_loop.open_loop_cell(netlist()).splitlines()
    assert lines[0] == ".subckt tyrlux_cmhold_open sum_e sum_l az ibias pwr_dn vdda vssa s loop_gate y"
    amplifier = [line for line in lines if line.startswith("XM1 ")]
    assert amplifier[0].split()[1:5] == ["x", "loop_gate", "vssa", "vssa"]
    # the sense capacitors, the switch and the power-down pull stay on s
    assert sum(" s " in f" {line} " for line in lines[1:]) == 4
    assert lines[-1].startswith(".ends")


def test_missing_cell_fails():
    with pytest.raises(hold_loop.BenchError):
        hold_loop.open_loop_cell(netlist().replace("tyrlux_cmhold", "other_cell"))


def test_two_candidate_amplifiers_fail():
    doubled = netlist().replace(".ends", "XM2 x2 s vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=20\n.ends")
    with pytest.raises(hold_loop.BenchError):
        hold_loop.open_loop_cell(doubled)


def test_main_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert hold_loop.main() == 1
