"""Front-end frames driven by the bench: tap charges, light share, centroid and constant charge.

The bench drives the controls itself, on the logic's timing within a frame, so
a pair of one total frame, its run-down and one difference frame takes about
5 us instead of a whole conversion. Each run holds a dark pair and then a lit
one. Pairs at 20 and 10 fC give the share of the light in the taps and the
front-end centroid, and dark pairs with and without a forced summing-node
difference give the constant charge a period.
"""

import argparse
import io
import pathlib
import re
import sys

import numpy as np

from . import conversion, light, schedule, stimulus, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "frontend.sp"
STIMULUS_LINE = re.compile(r"^\.include \$ROOT/build/stimulus/frontend_\S+\.spice$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran 0\.1n \S+ 0 1n$", re.MULTILINE)

TAU_NS = 3.0
LIGHT_FC = (20.0, 10.0)
FORCED_V = 1e-4

CYCLE = schedule.CLOCK_PERIOD_NS
PERIOD = schedule.PERIOD_CYCLES * CYCLE
FRAME = schedule.PERIODS * PERIOD
LSB_FC = 4.0
FIRST_PERIOD_NS = 1505.0
AUTOZERO_CYCLES = 8
SLOT_IDLE_CYCLES = 10


class BenchError(RuntimeError):
    pass


def window_charge_fc(tau_ns, charge_fc):
    """Light of one period that falls inside the 40 ns window."""
    return charge_fc * float(light.cumulative(light.WINDOW_NS, tau_ns) - light.cumulative(0.0, tau_ns))


def plan(tau_ns, pairs):
    """Frame starts and run-down slot of each (charge, forced) pair of one run, and its stop, in ns.

    After each total frame the run-down lasts the whole number of cycles that the
    frame's window light takes at 4 fC a cycle, so the difference frame starts
    from about the same state as after a real count. A later pair follows the
    idle cycles and an auto-zero, with no run-down of the difference frame before
    it, so only a dark pair may come first.
    """
    if any(charge > 0 for charge, _ in pairs[:-1]):
        raise BenchError("only the last pair of a run may be lit")
    times = []
    total = FIRST_PERIOD_NS
    for charge, forced in pairs:
        rundown_cycles = round(schedule.PERIODS * window_charge_fc(tau_ns, charge) / LSB_FC)
        rundown = total + FRAME + CYCLE
        autozero = rundown + (rundown_cycles + SLOT_IDLE_CYCLES) * CYCLE
        difference = autozero + AUTOZERO_CYCLES * CYCLE
        times.append({"charge": charge, "forced": forced, "start": total - AUTOZERO_CYCLES * CYCLE,
                      "total": total, "difference": difference, "rundown": rundown,
                      "rundown_cycles": rundown_cycles, "autozero": autozero})
        total = difference + FRAME + CYCLE + (SLOT_IDLE_CYCLES + AUTOZERO_CYCLES) * CYCLE
    times[0]["start"] = 0.0
    return {"pairs": times, "stop": times[-1]["difference"] + FRAME + CYCLE}


def controls(tau_ns, pairs):
    """The bench's control, light and forced-difference subcircuit for one run."""
    times = plan(tau_ns, pairs)
    stop = times["stop"]
    edge = schedule.EDGE_NS

    def pulses(intervals):
        merged = []
        for begin, end in sorted(intervals):
            if merged and begin <= merged[-1][1] + edge:
                merged[-1] = (merged[-1][0], max(merged[-1][1], end))
            else:
                merged.append((begin, end))
        points_t, points_v = [0.0], [0.0]
        for begin, end in merged:
            if begin <= edge:
                points_v[0] = 1.0
            else:
                points_t += [begin - edge / 2, begin + edge / 2]
                points_v += [0.0, 1.0]
            points_t += [end - edge / 2, end + edge / 2]
            points_v += [1.0, 0.0]
        return points_t, points_v

    starts = [start for pair in times["pairs"] for start in (pair["total"], pair["difference"])]
    periods = [start + k * PERIOD for start in starts for k in range(schedule.PERIODS)]
    signals = {name: [] for name in ("az", "win", "eq", "diff", "rd_en", "rd_diff", "cmfb_en")}
    signals["win"] = [(t, t + light.WINDOW_NS) for t in periods]
    signals["eq"] = [(t + light.WINDOW_NS, t + PERIOD) for t in periods]
    for pair in times["pairs"]:
        count_end = pair["rundown"] + pair["rundown_cycles"] * CYCLE
        difference_end = pair["difference"] + FRAME + CYCLE
        signals["az"] += [(pair["start"], pair["total"]), (pair["autozero"], pair["difference"])]
        signals["diff"].append((pair["autozero"], difference_end))
        signals["rd_diff"].append((pair["autozero"], difference_end))
        if pair["rundown_cycles"]:
            signals["rd_en"].append((pair["rundown"], count_end))
        signals["cmfb_en"] += [(pair["start"], pair["total"]), (count_end, pair["difference"])]
    # the idle cycles between pairs refresh the CMFB too, as after a count
    for before, after in zip(times["pairs"], times["pairs"][1:]):
        signals["cmfb_en"].append((before["difference"] + FRAME + CYCLE, after["start"]))

    lit = [pair for pair in times["pairs"] if pair["charge"] > 0]
    charge_fc = lit[0]["charge"] if lit else 0.0
    lines = [f"* front-end bench controls, {tau_ns:g} ns, pairs (fC, V forced) "
             + ", ".join(f"({charge:g}, {forced:g})" for charge, forced in pairs),
             "* written by tyrlux.frontend"]
    text = "\n".join(lines) + "\n"
    stream = io.StringIO()
    stimulus.write_light(stream, tau_ns, charge_fc)
    text += stream.getvalue()
    names = " ".join(f"{name}_source" for name in signals)
    text += f".subckt frontend_controls pd ground {names} boundary_source force_p force_n\n"
    text += stimulus.light_frames(charge_fc, [start for pair in lit for start in (pair["total"], pair["difference"])])
    for name, intervals in signals.items():
        text += stimulus.pwl(f"v{name}", f"{name}_source", "ground", *pulses(intervals))
    text += stimulus.pwl("vboundary", "boundary_source", "ground", *stimulus.boundary(1.0, starts))

    # forced difference of each pair, stepped in the auto-zero before the pair
    force_t, force_v = [0.0], [pairs[0][1]]
    for pair in times["pairs"][1:]:
        force_t += [pair["start"] - edge / 2, pair["start"] + edge / 2]
        force_v += [force_v[-1], pair["forced"]]
    force_t.append(stop + CYCLE)
    force_v.append(force_v[-1])
    text += "vforce force_p force_n pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in zip(force_t, force_v)) + ")\n"
    text += ".ends frontend_controls\n"
    return text


def write_deck(folder, tau_ns, pairs, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    control_file = folder / "controls.spice"
    control_file.write_text(controls(tau_ns, pairs))
    text = DECK.read_text()
    for pattern, replacement in ((STIMULUS_LINE, f".include {control_file}"),
                                 (TRAN_LINE, f"tran 0.1n {plan(tau_ns, pairs)['stop']:g}n 0 1n")):
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise BenchError(f"{DECK}: expected one line matching {pattern.pattern}, found {count}")
    text = text.replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    deck = folder / "run.sp"
    described = ", ".join(f"{charge:g} fC {forced * 1e3:g} mV forced" for charge, forced in pairs)
    deck.write_text(f"{title} ({tau_ns:g} ns; {described})\n"
                    f".include {header}\n.include {netlist}\n{body}")
    return deck


def run_one(deck):
    conversion.run_ngspice(deck, long=True)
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


# The dark pair leads each run, so no run-down of a lit difference frame is
# needed before the next pair. The first run is the model's characterisation.
CHARACTERISATION_RUN = ((0.0, 0.0), (LIGHT_FC[0], 0.0))
EXTRA_RUN = ((0.0, FORCED_V), (LIGHT_FC[1], 0.0))


def runs():
    return [CHARACTERISATION_RUN, EXTRA_RUN]


def frames_of(files):
    results = {}
    for pairs, path in files.items():
        times = plan(TAU_NS, pairs)
        columns = waveform.read(path, times["stop"] - CYCLE)
        for pair in times["pairs"]:
            results[(pair["charge"], pair["forced"])] = (frame_figures(columns, pair["total"]),
                                                         frame_figures(columns, pair["difference"]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the front-end bench's controls of its first run")
    parser.add_argument("--controls", required=True, help="the file to write")
    args = parser.parse_args(argv)
    pathlib.Path(args.controls).write_text(controls(TAU_NS, CHARACTERISATION_RUN))
    return 0


if __name__ == "__main__":
    sys.exit(main())
