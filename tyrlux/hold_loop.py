"""Loop gain of the summing-node common-mode hold, broken at the gate of its amplifier."""

import os
import pathlib
import re
import sys

from . import conversion

CELL = "tyrlux_cmhold"
OPEN_CELL = "tyrlux_cmhold_open"

# The hold loop closes inside the cell (s to the amplifier gate), so the bench
# simulates a copy of the cell from the signoff netlist with that one net
# split: the sense node s keeps the capacitors, the amplifier gate becomes a
# port of its own. Everything else in the copy is the cell as netlisted.
DECK = """\
* tyrlux_cmhold loop gain with the photodiode on the early tap
.include {header}
.include {netlist}
{open_cell}

vvdda vdda 0 {{vdd}}
vpd pwr_dn 0 0
vaz az 0 0
vwin win 0 {{vdd}}
vlow low 0 0
iiref 0 iref 1u

xbias pwr_dn ibias_ota ibias_cmfb ibias_hold vref vocm vdda 0 tyrlux_bias
xtaps pd sum_e sum_l vref win low low low pwr_dn vdda 0 tyrlux_taps
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
xrundown iref sum_e sum_l vref low low pwr_dn vdda 0 tyrlux_rundown
xota gate_p gate_n out_p out_n cmfb ibias_ota pwr_dn vdda 0 tyrlux_ota
xcmfb out_p out_n vocm ibias_cmfb cmfb vdda vdda pwr_dn vdda 0 tyrlux_cmfb
xfb sum_e sum_l gate_p gate_n out_p out_n vref vocm az pwr_dn vdda 0 tyrlux_feedback
xcomparator out_p out_n low low cmp low low low low low low low low low low pwr_dn vdda 0 tyrlux_comparator
xhold sum_e sum_l az ibias_hold pwr_dn vdda 0 sense gate hold_y {open_cell_name}

* DC paths through large inductors, open at loop frequencies: auto-zero levels of
* the OTA gates and summing nodes, the held CMFB level, and the amplifier's own
* auto-zero bias (gate to drain)
lgp out_n gate_p 1e9
lgn out_p gate_n 1e9
lse sum_e vref 1e9
lsl sum_l vref 1e9
bcm cmdc 0 v = {{0.65}} + 30*((v(out_p)+v(out_n))/2 - v(vocm))
lcm cmdc cmfb 1e9
lhold hold_y gate 1e9
lsense gate sense 1e9

* loop broken at the amplifier gate; the sense side keeps the gate's capacitance
cdrive gate drive 1
vdrive drive 0 dc 0 ac 1
cgate sense 0 1f

.control
set num_threads=1
op
let cin = @m.xhold.xm1.msky130_fd_pr__nfet_01v8[cgg]
alter cgate = $&cin
ac dec 40 1k 10g
let t = -v(sense)/v(gate)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac ph find tph at=fu
meas ac a0 find tdb at=10k
let hold_phase_margin_deg = 180 + ph
let hold_unity_mhz = fu/1e6
echo "hold_phase_margin_deg = $&hold_phase_margin_deg"
echo "hold_unity_mhz = $&hold_unity_mhz"
echo "hold_dc_gain_db = $&a0"
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def subcircuit(netlist_text, name):
    """The lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def open_loop_cell(netlist_text):
    """The hold cell with its sense node split from the amplifier gate.

    The amplifier is the one device with its gate on s and its source on
    vssa. Its gate moves to a new port, and s and y become ports too.
    """
    lines = subcircuit(netlist_text, CELL)
    header = lines[0].split()
    amplifier = [i for i, line in enumerate(lines)
                 if line.upper().startswith("X") and line.split()[2:4] == ["s", "vssa"]]
    if len(amplifier) != 1:
        raise BenchError(f"expected one amplifier device (gate s, source vssa) in {CELL}, found {len(amplifier)}")
    fields = lines[amplifier[0]].split()
    fields[2] = "loop_gate"
    lines[amplifier[0]] = " ".join(fields)
    lines[0] = " ".join([".subckt", OPEN_CELL] + header[2:] + ["s", "loop_gate", "y"])
    return "\n".join(lines)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop"
    except KeyError as missing:
        print(f"hold_loop: {missing.args[0]} is not set; run this from signoff", file=sys.stderr)
        return 1
    try:
        cell = open_loop_cell(pathlib.Path(netlist).read_text())
        work.mkdir(parents=True, exist_ok=True)
        deck = work / "run.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, open_cell=cell, open_cell_name=OPEN_CELL))
        conversion.run_ngspice(deck)
        output = (work / "run.log").read_text()
    except (OSError, BenchError, conversion.ConversionError) as error:
        print(f"hold_loop: {error}", file=sys.stderr)
        return 1
    figures = re.findall(r"^(hold_\w+) = (\S+)$", output, re.MULTILINE)
    if len(figures) != 3:
        print("hold_loop: the loop gain was not measured", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
