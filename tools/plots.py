"""Datasheet plots from a sign-off run and the records (make plots).

Writes doc/plots/*.png: codes against lifetime (model, with the transistor
conversions), lifetime error against lifetime (model, every corner), the wake-up
waveform (schematic, comparator extracted), the trim transfer (extracted
comparator) and the comparator layout.
"""

import argparse
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tyrlux import model, waveform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = {"figsize": (6.0, 3.6), "dpi": 110}


def sweep(run, corner):
    text = (run / "spec" / "channel" / corner / "sweep" / "sweep.log").read_text()
    return model.parse_sweep(text, len(model.sweep_points()))


def transistor_codes(run):
    text = (run / "spec" / "lifetime" / "tt" / "command.log").read_text()
    points = {}
    for kind, tau, charge, value in re.findall(r"^code_(total|diff)_(\S+)ns_(\S+)fc = (\d+)$", text, re.MULTILINE):
        points.setdefault((float(tau), float(charge)), {})[kind] = int(value)
    if not points:
        raise SystemExit("no transistor codes in the lifetime bench's log")
    return points


def plot_codes(run, folder):
    results = sweep(run, "tt")
    figure, axes = plt.subplots(**FIGURE)
    for charge, colour in ((20.0, "tab:blue"), (10.0, "tab:orange")):
        items = [item for item in results if item["charge"] == charge]
        taus = [item["tau"] for item in items]
        axes.step(taus, [item["code_total"] for item in items], where="mid", color=colour, linestyle="--",
                  label=f"code_total, {charge:g} fC (model)")
        axes.step(taus, [item["code_diff"] for item in items], where="mid", color=colour,
                  label=f"code_diff, {charge:g} fC (model)")
    for (tau, charge), values in sorted(transistor_codes(run).items()):
        axes.plot([tau, tau], [values["total"], values["diff"]], "ko", markersize=4,
                  label="transistors" if (tau, charge) == (1.0, 20.0) else None)
    axes.set_xlabel("lifetime (ns)")
    axes.set_ylabel("code")
    axes.set_title("Codes against lifetime at tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "codes_vs_lifetime.png")
    plt.close(figure)


def plot_error(run, folder):
    figure, axes = plt.subplots(**FIGURE)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        results = sweep(run, corner)
        taus = sorted({item["tau"] for item in results})
        for charge, style in ((20.0, "-"), (10.0, ":")):
            errors = model.lifetime_errors(results, checked=taus, charges=(charge,))
            axes.plot(taus, [errors[(tau, charge)] for tau in taus], style, color=colour,
                      label=f"{corner}, {charge:g} fC")
    for limit in (-300, 300):
        axes.axhline(limit, color="k", linewidth=0.8)
    axes.set_xlabel("lifetime (ns)")
    axes.set_ylabel("lifetime error (ps)")
    axes.set_title("Calibrated lifetime error (model)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(folder / "lifetime_error.png")
    plt.close(figure)


def plot_wakeup(run, folder):
    columns = waveform.read(run / "spec" / "wakeup" / "tt" / "wakeup.txt")
    time = [value * 1e6 for value in columns["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=110)
    upper.plot(time, [value * 1e6 for value in columns["bias_current"]], label="OTA bias (uA)")
    upper.set_ylabel("uA")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=7)
    for name in ("common_mode", "vref", "vocm", "ready"):
        lower.plot(time, columns[name], label=name)
    lower.axvline(0.2, color="k", linewidth=0.8)
    lower.set_xlabel("time (us); power-down released at 0.2 us")
    lower.set_ylabel("V")
    lower.grid(alpha=0.3)
    lower.legend(fontsize=7, ncol=4)
    upper.set_title("Wake-up at tt (schematic, comparator extracted)")
    figure.tight_layout()
    figure.savefig(folder / "wakeup.png")
    plt.close(figure)


def plot_trim(records, folder):
    text = (records / "trim" / "spec" / "trim_transfer" / "tt" / "command.log").read_text()
    points = sorted((int(code), float(value))
                    for code, value in re.findall(r"^offset_code_(-?\d+) = (\S+)$", text, re.MULTILINE))
    if len(points) != 63:
        raise SystemExit(f"the trim transfer has {len(points)} codes, expected 63")
    figure, axes = plt.subplots(**FIGURE)
    axes.plot([code for code, _ in points], [value for _, value in points], "o-", markersize=3)
    axes.set_xlabel("signed trim code (positive: trim_p bits, negative: trim_n bits)")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Comparator trim transfer at tt (extracted)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "trim_transfer.png")
    plt.close(figure)


LAYOUT_SCRIPT = """
import klayout.db as db
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout({gds!r}, True)
view.max_hier()
view.zoom_fit()
view.save_image({png!r}, 900, 700)
"""


def plot_layout(gds, folder, python):
    script = LAYOUT_SCRIPT.format(gds=str(gds), png=str(folder / "comparator_layout.png"))
    subprocess.run([python, "-c", script], check=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/tyrlux", help="folder of a signoff run of tyrlux.toml")
    parser.add_argument("--records", default="build/records", help="folder of the records (make trim-transfer)")
    parser.add_argument("--layout", default="build/layout/tyrlux_comparator.gds")
    parser.add_argument("--python", default="python3", help="a Python with the klayout module")
    parser.add_argument("--output", default="doc/plots")
    args = parser.parse_args()
    folder = pathlib.Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)
    run = pathlib.Path(args.run)
    plot_codes(run, folder)
    plot_error(run, folder)
    plot_wakeup(run, folder)
    plot_trim(pathlib.Path(args.records), folder)
    plot_layout(pathlib.Path(args.layout), folder, args.python)
    return 0


if __name__ == "__main__":
    sys.exit(main())
