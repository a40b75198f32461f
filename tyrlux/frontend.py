"""Front-end bench: tap charges, light share, centroid and constant charge of two frames.

The bench drives the controls itself, on the logic's timing within a frame,
so one total frame, a run-down and one difference frame take about 7 us
instead of a whole conversion. Runs at 20 and 10 fC give the share of the
light in the taps and the front-end centroid, and dark runs with and without
a forced summing-node difference give the constant charge a period.
"""

import argparse
import io
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import conversion, light, schedule, stimulus, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "frontend.sp"
STIMULUS_LINE = re.compile(r"^\.include \$ROOT/build/stimulus/frontend_\S+\.spice$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran 0\.1n \S+ 0 1n$", re.MULTILINE)
FORCED_LINE = re.compile(r"^\.param forced=0$", re.MULTILINE)
TIMEOUT_S = 1800

TAU_NS = 3.0
LIGHT_FC = (20.0, 10.0)
FORCED_V = 1e-4
LSB_FC = 4.0

CYCLE = schedule.CLOCK_PERIOD_NS
PERIOD = schedule.PERIOD_CYCLES * CYCLE
FRAME = schedule.PERIODS * PERIOD
FIRST_PERIOD_NS = 1505.0
AUTOZERO_CYCLES = 8
SLOT_IDLE_CYCLES = 10


class BenchError(RuntimeError):
    pass


def window_charge_fc(tau_ns, charge_fc):
    """Light of one period that falls inside the 40 ns window."""
    return charge_fc * float(light.cumulative(light.WINDOW_NS, tau_ns) - light.cumulative(0.0, tau_ns))


def plan(tau_ns, charge_fc):
    """Frame starts, run-down slot and stop time of one run, in ns.

    The run-down lasts the whole number of cycles that the total frame's
    window light takes at 4 fC a cycle, so the difference frame starts from
    about the same state as after a real count.
    """
    total = FIRST_PERIOD_NS
    rundown_cycles = round(schedule.PERIODS * window_charge_fc(tau_ns, charge_fc) / LSB_FC)
    rundown = total + FRAME + CYCLE
    autozero = rundown + (rundown_cycles + SLOT_IDLE_CYCLES) * CYCLE
    difference = autozero + AUTOZERO_CYCLES * CYCLE
    return {"total": total, "difference": difference, "rundown": rundown,
            "rundown_cycles": rundown_cycles, "autozero": autozero, "stop": difference + FRAME + CYCLE}


def controls(tau_ns, charge_fc):
    """The bench's control and light subcircuit for one run."""
    times = plan(tau_ns, charge_fc)
    starts = [times["total"], times["difference"]]
    edge = schedule.EDGE_NS

    def pulses(intervals):
        points_t, points_v = [0.0], [0.0]
        for begin, end in intervals:
            points_t += [begin - edge / 2, begin + edge / 2, end - edge / 2, end + edge / 2]
            points_v += [0.0, 1.0, 1.0, 0.0]
        return points_t, points_v

    periods = [start + k * PERIOD for start in starts for k in range(schedule.PERIODS)]
    windows = [(t, t + light.WINDOW_NS) for t in periods]
    equalize = [(t + light.WINDOW_NS, t + PERIOD) for t in periods]
    count_end = times["rundown"] + times["rundown_cycles"] * CYCLE
    signals = {
        "az": [(0.0, times["total"]), (times["autozero"], times["difference"])],
        "win": windows,
        "eq": equalize,
        "diff": [(times["autozero"], times["stop"] + CYCLE)],
        "rd_en": [(times["rundown"], count_end)] if times["rundown_cycles"] else [],
        "rd_diff": [(times["autozero"], times["stop"] + CYCLE)],
        "cmfb_en": [(0.0, times["total"]), (count_end, times["difference"])],
    }
    lines = [f"* front-end bench controls, {tau_ns:g} ns and {charge_fc:g} fC a pulse",
             "* written by tyrlux.frontend"]
    text = "\n".join(lines) + "\n"
    stream = io.StringIO()
    stimulus.write_light(stream, tau_ns, charge_fc)
    text += stream.getvalue()
    names = " ".join(f"{name}_source" for name in signals)
    text += f".subckt frontend_controls pd ground {names} boundary_source\n"
    text += stimulus.light_frames(charge_fc, starts)
    for name, intervals in signals.items():
        text += stimulus.pwl(f"v{name}", f"{name}_source", "ground", *pulses(intervals))
    text += stimulus.pwl("vboundary", "boundary_source", "ground", *stimulus.boundary(1.0, starts))
    text += ".ends frontend_controls\n"
    return text


def write_deck(folder, tau_ns, charge_fc, forced_v, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    control_file = folder / "controls.spice"
    control_file.write_text(controls(tau_ns, charge_fc))
    text = DECK.read_text()
    for pattern, replacement in ((STIMULUS_LINE, f".include {control_file}"),
                                 (TRAN_LINE, f"tran 0.1n {plan(tau_ns, charge_fc)['stop']:g}n 0 1n"),
                                 (FORCED_LINE, f".param forced={forced_v:g}")):
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise BenchError(f"{DECK}: expected one line matching {pattern.pattern}, found {count}")
    text = text.replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title} ({tau_ns:g} ns, {charge_fc:g} fC, {forced_v * 1e3:g} mV forced)\n"
                    f".include {header}\n.include {netlist}\n{body}")
    return deck


def run_one(deck):
    conversion.run_ngspice(deck, TIMEOUT_S)
    return deck.parent / "frontend.txt"


def frame_figures(columns, start_ns):
    """Early, late and drain charge (fC) and output step (V) of the frame starting at start_ns."""
    time = np.asarray(columns["time"]) * 1e9
    begin, end = start_ns - 2.0, start_ns + FRAME - 0.5
    if time[0] > begin or time[-1] < end:
        raise BenchError(f"the waveform does not cover {begin:g} to {end:g} ns")
    inside = (time >= begin) & (time <= end)

    def charge(name):
        current = np.asarray(columns[name])[inside]
        return float(np.trapezoid(current, time[inside] * 1e-9)) * 1e15

    output = np.asarray(columns["out_p"]) - np.asarray(columns["out_n"])
    step = float(np.interp(end, time, output) - np.interp(begin, time, output))
    return {"early": charge("vtap_e#branch"), "late": charge("vtap_l#branch"),
            "drain": charge("vtap_ref#branch"), "output": step}


def light_figures(total, difference, tau_ns, charge_fc, dark=None):
    """Share of the window light in the taps (percent, worse frame) and front-end centroid (ns).

    The taps also carry switch charge that does not depend on the light, so
    the share is taken from the charge beyond that of the dark frames.
    """
    light_fc = schedule.PERIODS * window_charge_fc(tau_ns, charge_fc)
    dark = dark or ({"early": 0.0, "late": 0.0}, {"early": 0.0, "late": 0.0})
    shares = [100.0 * (frame["early"] + frame["late"] - unlit["early"] - unlit["late"]) / light_fc
              for frame, unlit in zip((total, difference), dark)]
    if total["output"] == 0:
        raise BenchError("the total frame moved the output by nothing")
    ratio = difference["output"] / total["output"]
    centroid = light.WINDOW_NS / 2 * (1.0 - ratio)
    return {"share_pct": min(shares), "centroid_ns": centroid,
            "centroid_error_ns": centroid - light.ideal_centroid(tau_ns),
            "gain_fc_per_v": (total["early"] + total["late"] - dark[0]["early"] - dark[0]["late"])
            / (total["output"] - dark[0].get("output", 0.0))}


def constant_charge_fc(frame, gain_fc_per_v):
    """Constant charge a period of a dark frame, from its output step."""
    return frame["output"] * gain_fc_per_v / schedule.PERIODS


def worst(*values):
    return max(abs(value) for value in values)


def figures(results, tau_ns=TAU_NS):
    """Bench figures from {(charge_fc, forced_v): (total, difference)} frame figures."""
    lit = {charge: light_figures(*results[(charge, 0.0)], tau_ns, charge, results[(0.0, 0.0)])
           for charge in LIGHT_FC}
    gain = lit[LIGHT_FC[0]]["gain_fc_per_v"]
    dark = {forced: [constant_charge_fc(frame, gain) for frame in results[(0.0, forced)]]
            for forced in (0.0, FORCED_V)}
    values = {
        "share_pct": min(item["share_pct"] for item in lit.values()),
        "centroid_error_ns": lit[LIGHT_FC[0]]["centroid_error_ns"],
        "centroid_error_10fc_ns": lit[LIGHT_FC[1]]["centroid_error_ns"],
        "centroid_shift_10fc_ps": abs(lit[LIGHT_FC[1]]["centroid_ns"] - lit[LIGHT_FC[0]]["centroid_ns"]) * 1e3,
        "dark_total_fc": worst(dark[0.0][0], dark[FORCED_V][0]),
        "dark_diff_fc": worst(dark[0.0][1], dark[FORCED_V][1]),
        "dark_total_real_fc": dark[0.0][0],
        "dark_diff_real_fc": dark[0.0][1],
    }
    return values


def runs():
    return [(charge, 0.0) for charge in LIGHT_FC] + [(0.0, 0.0), (0.0, FORCED_V)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--controls", help="only write the controls of a 20 fC run to this file")
    args = parser.parse_args(argv)
    if args.controls:
        pathlib.Path(args.controls).write_text(controls(TAU_NS, LIGHT_FC[0]))
        return 0
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"frontend: {missing.args[0]} is not set; run this from signoff", file=sys.stderr)
        return 1
    try:
        decks = {key: write_deck(work / f"run_{key[0]:g}fc_{key[1] * 1e3:g}mv", TAU_NS, *key, header, netlist)
                 for key in runs()}
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            files = dict(zip(decks, pool.map(run_one, decks.values())))
        results = {}
        for key, path in files.items():
            times = plan(TAU_NS, key[0])
            columns = waveform.read(path, times["stop"] - CYCLE)
            results[key] = (frame_figures(columns, times["total"]), frame_figures(columns, times["difference"]))
        values = figures(results)
    except (BenchError, conversion.ConversionError, waveform.WaveformError, OSError, KeyError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"frontend: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
