"""Real-number model at one corner: block characterisation, parameters, and the sweeps in Icarus."""

import math
import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import codes, conversion, frontend, light, schedule

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("rtl/tyrlux_control.sv", "model/tyrlux_channel.sv", "model/tyrlux_sweep.sv")
ICARUS_TIMEOUT_S = 600

# parameter file order, which the model checks
PARAMETERS = ("cf_ff", "csum_ff", "ota_gain_db", "ota_offset_mv",
              "share_total", "share_diff", "delay_ns", "fixed_total_fc", "fixed_diff_fc",
              "rundown_total_na", "rundown_total_n_na", "rundown_diff_na", "rundown_diff_n_na",
              "rundown_switch_fc", "comparator_offset_mv", "comparator_delay_ns")

# Design values that no bench measures: the feedback capacitor, and the summing
# node's capacitance for the loop gain (photodiode, tap switches and wiring).
CF_FF = 1200.0
CSUM_FF = 400.0

LIFETIMES_NS = tuple(round(1.0 + 0.1 * step, 1) for step in range(41))
CHARGES_FC = (10.0, 20.0)
CALIBRATION = ((1.0, 20.0), (5.0, 20.0))
CHECKED_NS = (2.0, 3.0, 4.0)
RUNDOWN_SCALES = (0.9, 0.95, 1.0, 1.05, 1.1)
LOW_CHARGES_FC = (9.5, 9.75, 10.0, 10.25, 10.5)



class ModelError(RuntimeError):
    pass


# block benches through the sign-off header and netlist

def block_deck(folder, bench, header, netlist, text=None):
    """A project bench written out for one run, with the corner's models and cells."""
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
        text = f"{title}\n.include {header}\n.include {netlist}\n{conversion._inline(body)}"
    deck = folder / "run.sp"
    deck.write_text(text)
    return deck


def printed(log_path, names):
    """Values of 'name = value' lines in a run log, each exactly once."""
    text = pathlib.Path(log_path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"expected one '{name} = ...' in {log_path}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{name} in {log_path} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} in {log_path} is not finite")
        values[name] = value
    return values


def run_block(deck, names):
    conversion.run_ngspice(deck)
    return printed(deck.parent / "run.log", names)


def solve_delay(charge_fc, tau_ns, share, target_fc):
    """Boundary delay (ns) at which the model's difference frame holds target_fc."""
    def frame(delay):
        boundaries = light.boundaries_ns() + delay
        split = 2.0 * light.cumulative(boundaries, tau_ns) - light.cumulative(0.0, tau_ns) \
            - light.cumulative(light.WINDOW_NS, tau_ns)
        return share * charge_fc * float(split.sum())

    low, high = -5.0, 5.0
    if not frame(low) <= target_fc <= frame(high):
        raise ModelError(f"difference frame of {target_fc:.4g} fC is outside the reach of a +-5 ns delay")
    for _ in range(60):
        middle = (low + high) / 2
        if frame(middle) < target_fc:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def frontend_parameters(results, tau_ns=frontend.TAU_NS, charge_fc=frontend.LIGHT_FC[0]):
    """Shares, delay and fixed charge from {(charge, forced): (total, difference)} frame figures."""
    lit_total, lit_diff = results[(charge_fc, 0.0)]
    dark_total, dark_diff = results[(0.0, 0.0)]
    light_fc = schedule.PERIODS * frontend.window_charge_fc(tau_ns, charge_fc)
    if lit_total["output"] == dark_total["output"]:
        raise ModelError("the lit total frame moved the output as much as the dark one")
    gain = (lit_total["early"] + lit_total["late"] - dark_total["early"] - dark_total["late"]) \
        / (lit_total["output"] - dark_total["output"])
    share_total = (lit_total["early"] + lit_total["late"] - dark_total["early"] - dark_total["late"]) / light_fc
    share_diff = (lit_diff["early"] + lit_diff["late"] - dark_diff["early"] - dark_diff["late"]) / light_fc
    difference_fc = (lit_diff["output"] - dark_diff["output"]) * gain
    return {
        "share_total": share_total,
        "share_diff": share_diff,
        "delay_ns": solve_delay(charge_fc, tau_ns, share_diff, difference_fc),
        "fixed_total_fc": dark_total["output"] * gain / schedule.PERIODS,
        "fixed_diff_fc": dark_diff["output"] * gain / schedule.PERIODS,
    }


def characterise(work, header, netlist, frontend_runs=(frontend.CHARACTERISATION_RUN,), extra=None):
    """Block parameters at this corner, and the front-end frame figures.

    extra: more jobs (name: callable) to run beside the block benches, such as a
    transistor conversion; their results come back under their names.
    """
    jobs = {
        "ota": (run_block, block_deck(work / "ota", "ota.sp", header, netlist), ("gain_db", "offset_mv")),
        "rundown": (run_block, block_deck(work / "rundown", "rundown.sp", header, netlist),
                    ("total_na", "total_n_na", "diff_na", "diff_n_na", "switch_charge_fc")),
        "comparator": (run_block, block_deck(work / "comparator", None, header, netlist,
                                             conversion.comparator_search_deck(header, netlist)),
                       ("offset_trimmed_signed_mv", "delay_ns")),
    }
    for pairs in frontend_runs:
        name = "_".join(f"{charge:g}fc{forced * 1e3:g}mv" for charge, forced in pairs)
        jobs[pairs] = (frontend.run_one, frontend.write_deck(work / f"frontend_{name}", frontend.TAU_NS, pairs,
                                                         header, netlist))
    for name, call in (extra or {}).items():
        jobs[name] = (call,)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}

    frames = frontend.frames_of({pairs: done[pairs] for pairs in frontend_runs})
    parameters = {
        "cf_ff": CF_FF,
        "csum_ff": CSUM_FF,
        "ota_gain_db": done["ota"]["gain_db"],
        "ota_offset_mv": done["ota"]["offset_mv"],
        **frontend_parameters(frames),
        "rundown_total_na": done["rundown"]["total_na"],
        "rundown_total_n_na": done["rundown"]["total_n_na"],
        "rundown_diff_na": done["rundown"]["diff_na"],
        "rundown_diff_n_na": done["rundown"]["diff_n_na"],
        "rundown_switch_fc": done["rundown"]["switch_charge_fc"],
        "comparator_offset_mv": done["comparator"]["offset_trimmed_signed_mv"],
        "comparator_delay_ns": done["comparator"]["delay_ns"],
    }
    return parameters, frames, {name: done[name] for name in (extra or {})}


# parameter file

def write_parameters(path, parameters, title):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"] + [f"{name} {parameters[name]:.9g}" for name in PARAMETERS] + ["end 0"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# the model in Icarus

def compile_model(folder, sources=MODEL_SOURCES):
    image = folder.resolve() / "sweep.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in sources]
    process = subprocess.run(command, capture_output=True, text=True)
    if process.returncode != 0:
        raise ModelError(f"iverilog failed: {process.stderr.strip()}")
    return image


POINT_LINE = re.compile(r"^point (\S+) (\S+) (\S+) (\d+) (\d+) ([01]) (\d+) (\d+)$", re.MULTILINE)
COUNT_LINE = re.compile(r"^points = (\d+)$", re.MULTILINE)


def parse_sweep(text, expected_points):
    """Codes of each point from the sweep's output, which must hold every point once."""
    points = []
    for match in POINT_LINE.finditer(text):
        tau, charge, scale = (float(value) for value in match.group(1, 2, 3))
        total, difference, overflow, model_total, model_diff = (int(value) for value in match.group(4, 5, 6, 7, 8))
        points.append({"tau": tau, "charge": charge, "scale": scale, "code_total": total,
                       "code_diff": difference, "overflow": overflow,
                       "expected_total": model_total, "expected_diff": model_diff})
    counts = COUNT_LINE.findall(text)
    if len(counts) != 1 or int(counts[0]) != len(points) or len(points) != expected_points:
        raise ModelError(f"sweep printed {len(points)} points and a count of {counts}, "
                         f"expected {expected_points}")
    return points


def run_model(folder, parameter_file, sources, point_text, parse):
    """Compile a model bench, run it on a points file, and check the control's codes.

    parse turns the bench's output into result dicts; each must carry the
    control's codes and the model's own count, and they must agree.
    """
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_model(folder, sources)
    point_file = folder.resolve() / "points.txt"
    point_file.write_text(point_text)
    try:
        process = subprocess.run(["vvp", "-n", str(image), f"+params={parameter_file}", f"+points={point_file}"],
                                 capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {ICARUS_TIMEOUT_S} s") from None
    (folder / "sweep.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or "FATAL" in process.stdout + process.stderr:
        raise ModelError(f"the model stopped: {(process.stdout + process.stderr).strip()[-400:]}")
    results = parse(process.stdout)
    for result in results:
        if (result["code_total"], result["code_diff"]) != (result["expected_total"], result["expected_diff"]):
            raise ModelError(f"the control's codes differ from the model's own count at {result}")
    return results


def run_sweep(folder, parameter_file, points):
    """Conversions of the model with the control in the loop, at [(tau, charge, scale), ...]."""
    text = "".join(f"{tau:.4f} {charge:.4f} {scale:.4f}\n" for tau, charge, scale in points)
    return run_model(folder, parameter_file, MODEL_SOURCES, text,
                     lambda output: parse_sweep(output, len(points)))


# the sixteen-column array of models

ARRAY_SOURCES = ("rtl/tyrlux_control.sv", "model/tyrlux_channel.sv", "model/tyrlux_array_sweep.sv")
ARRAY_COLUMNS = 16
# Column-to-column spread of the total-frame run-down current, one sigma: 1.4 to
# 2.2 % over three mismatch samples of array_reference at tt (schematic). Each
# column is calibrated on its own, so the spread only moves where its codes fall.
COLUMN_SPREAD = 0.02
ARRAY_SEED = 1

ARRAY_LINE = re.compile(r"^point (\d+) (\S+) (\S+) (\S+) (\d+) (\d+) ([01]) (\d+) (\d+)$", re.MULTILINE)


def array_scales(columns=ARRAY_COLUMNS, spread=COLUMN_SPREAD, seed=ARRAY_SEED):
    generator = np.random.default_rng(seed)
    return [float(value) for value in 1.0 + spread * generator.standard_normal(columns)]


def array_conversions(columns=ARRAY_COLUMNS):
    """Each conversion gives column c the lifetime 5 c steps along the sweep, so that
    over the whole sweep every column sees every lifetime at both intensities."""
    count = len(LIFETIMES_NS)
    return [(charge, [LIFETIMES_NS[(step + 5 * column) % count] for column in range(columns)])
            for charge in CHARGES_FC for step in range(count)]


def parse_array_sweep(text, columns, conversions):
    points = []
    for match in ARRAY_LINE.finditer(text):
        column = int(match.group(1))
        tau, charge, scale = (float(value) for value in match.group(2, 3, 4))
        total, difference, overflow, model_total, model_diff = (int(value) for value in match.group(5, 6, 7, 8, 9))
        points.append({"column": column, "tau": tau, "charge": charge, "scale": scale, "code_total": total,
                       "code_diff": difference, "overflow": overflow,
                       "expected_total": model_total, "expected_diff": model_diff})
    counts = COUNT_LINE.findall(text)
    expected = columns * conversions
    if len(counts) != 1 or int(counts[0]) != len(points) or len(points) != expected:
        raise ModelError(f"array sweep printed {len(points)} points and a count of {counts}, expected {expected}")
    if sorted({point["column"] for point in points}) != list(range(columns)):
        raise ModelError("array sweep: a column is missing")
    return points


def run_array_sweep(folder, parameter_file, scales, conversions):
    lines = [" ".join(f"{scale:.6f}" for scale in scales)]
    lines += [f"{charge:.4f} " + " ".join(f"{tau:.4f}" for tau in taus) for charge, taus in conversions]
    return run_model(folder, parameter_file, ARRAY_SOURCES, "\n".join(lines) + "\n",
                     lambda output: parse_array_sweep(output, len(scales), len(conversions)))


def array_figures(results):
    """Worst calibrated error and monotonicity over the columns, each calibrated on its own."""
    errors, violations = [], 0
    for column in sorted({item["column"] for item in results}):
        subset = [item for item in results if item["column"] == column]
        errors += lifetime_errors(subset).values()
        violations += monotonic_violations(subset)
    return {"array_lifetime_error_ps": worst_magnitude(errors), "array_monotonic_violations": violations}


# figures

def worst_magnitude(values):
    values = list(values)
    if not values:
        raise ModelError("no values to take a worst from")
    return max(abs(value) for value in values)


def lifetime_errors(results, checked=CHECKED_NS, charges=CHARGES_FC, calibration=CALIBRATION):
    """Calibrated lifetime error (ps, signed) at each checked point, for one run-down scale."""
    table = {(item["tau"], item["charge"]): item for item in results}

    def codes_at(key):
        if key not in table:
            raise ModelError(f"the sweep has no conversion at {key[0]:g} ns and {key[1]:g} fC")
        item = table[key]
        return item["code_total"], item["code_diff"]

    fit = codes.calibrate(*((codes_at(key), key[0]) for key in calibration))
    return {(tau, charge): (codes.lifetime_ns(*codes_at((tau, charge)), fit) - tau) * 1e3
            for tau in checked for charge in charges}


def monotonic_violations(results):
    """Steps where the difference code rises with lifetime, for each intensity and scale."""
    violations = 0
    groups = {}
    for item in results:
        groups.setdefault((item["charge"], item["scale"]), []).append(item)
    for items in groups.values():
        items.sort(key=lambda item: item["tau"])
        violations += sum(1 for before, after in zip(items, items[1:]) if after["code_diff"] > before["code_diff"])
    return violations


def sweep_points():
    return [(tau, charge, 1.0) for charge in CHARGES_FC for tau in LIFETIMES_NS]


def review_points():
    """Run-down scale 0.9 to 1.1 (ideal blocks), and 9.5 to 10.5 fC (this corner)."""
    scaled = [(tau, charge, scale) for scale in RUNDOWN_SCALES for charge in CHARGES_FC
              for tau in CALIBRATION_AND_CHECKED]
    low = [(tau, charge, 1.0) for charge in LOW_CHARGES_FC for tau in CHECKED_NS] + \
        [(tau, charge, 1.0) for tau, charge in CALIBRATION]
    return scaled, low


CALIBRATION_AND_CHECKED = (1.0, 2.0, 3.0, 4.0, 5.0)


def ideal_parameters():
    return {"cf_ff": CF_FF, "csum_ff": CSUM_FF, "ota_gain_db": 200.0, "ota_offset_mv": 0.0,
            "share_total": 1.0, "share_diff": 1.0, "delay_ns": 0.0, "fixed_total_fc": 0.0,
            "fixed_diff_fc": 0.0, "rundown_total_na": 200.0, "rundown_total_n_na": 200.0,
            "rundown_diff_na": 120.0, "rundown_diff_n_na": 120.0, "rundown_switch_fc": 0.0,
            "comparator_offset_mv": 0.0, "comparator_delay_ns": 1.0}


def model_figures(results):
    errors = lifetime_errors(results)
    figures = {"lifetime_error_ps": worst_magnitude(errors.values()),
               "monotonic_violations": monotonic_violations(results)}
    for (tau, charge), error in sorted(errors.items()):
        figures[f"error_{tau:g}ns_{charge:g}fc_ps"] = error
    return figures


def scale_errors(scaled):
    """Worst calibrated error (ps) at each run-down scale, each scale calibrated on its own."""
    errors = {}
    for scale in sorted({item["scale"] for item in scaled}):
        subset = [item for item in scaled if item["scale"] == scale]
        errors[scale] = worst_magnitude(lifetime_errors(subset).values())
    return errors


def review_figures(scaled, low):
    """Worst error over the run-down scales (ideal blocks) and over 9.5 to 10.5 fC (this corner)."""
    low_errors = lifetime_errors(low, charges=LOW_CHARGES_FC)
    return {"scale_error_ps": worst_magnitude(scale_errors(scaled).values()),
            "low_charge_error_ps": worst_magnitude(low_errors.values())}


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
        print(f"{prefix}{name} = {value:.6g}")
