"""Whole-channel conversions run from a command bench, each in its own folder and on one core."""

import os
import pathlib
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

from . import schedule, stimulus, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.sp"
TRIM_DECK = ROOT / "benches" / "comparator.sp"
TRIM_LINE = re.compile(r"^\.param trim_code=0$", re.MULTILINE)
TRIM_RESULT = re.compile(r"^trim_code = (-?\d+)\s*$", re.MULTILINE)
STIMULUS_LINE = re.compile(r"^\.include \$ROOT/build/stimulus/light_\S+\.spice$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include \$ROOT/(\S+)$", re.MULTILINE)
LOGIC_IMAGE = "build/rtl/tyrlux_control.vvp"
TIMEOUT_S = 2400


class ConversionError(RuntimeError):
    pass


def signoff_environment():
    """Header, netlist and work folder that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise ConversionError(f"{missing.args[0]} is not set; run this from signoff") from None


def _inline(text):
    """Project includes written out in place, with the project's path filled in."""
    def expand(match):
        return _inline((ROOT / match.group(1)).read_text())
    return INCLUDE_LINE.sub(expand, text).replace("$ROOT", str(ROOT))


def write_deck(folder, tau_ns, charge_fc, header, netlist, trim_code=0):
    """The channel deck with this run's light, trim code, models and cells.

    Each run gets its own copy of the logic's Icarus image, because runs
    that share one file interfere when they load it at the same time.
    """
    folder.mkdir(parents=True, exist_ok=True)
    light_file = folder / "light.spice"
    with open(light_file, "w") as stream:
        stimulus.write(stream, tau_ns, charge_fc)
    text = DECK.read_text()
    text, count = STIMULUS_LINE.subn(f".include {light_file}", text)
    if count != 1:
        raise ConversionError(f"{DECK}: expected one stimulus include, found {count}")
    text, count = TRIM_LINE.subn(f".param trim_code={int(trim_code)}", text)
    if count != 1:
        raise ConversionError(f"{DECK}: expected one trim code line, found {count}")
    shutil.copy(ROOT / LOGIC_IMAGE, folder / "control.vvp")
    title, body = text.split("\n", 1)
    body = _inline(body).replace(str(ROOT / LOGIC_IMAGE), "control.vvp")
    deck = folder / "run.sp"
    deck.write_text(f"{title} ({tau_ns:g} ns, {charge_fc:g} fC)\n"
                    f".include {header}\n.include {netlist}\n{body}")
    return deck


def run_ngspice(deck, timeout_s=TIMEOUT_S):
    """One batch ngspice run of a deck in its own folder, its output in run.log there."""
    folder = deck.parent
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise ConversionError(f"ngspice ran past {timeout_s} s in {folder}") from None
    if process.returncode != 0:
        raise ConversionError(f"ngspice exited with {process.returncode} in {folder}")


def search_trim(folder, header, netlist):
    """Trim code of this sample's comparator, from the comparator bench's own search.

    The comparator is the first instance of the channel, so with the same header
    (seed) it draws the same mismatch here as in the channel.
    """
    folder.mkdir(parents=True, exist_ok=True)
    title, body = TRIM_DECK.read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    run_ngspice(deck)
    found = TRIM_RESULT.findall((folder / "run.log").read_text())
    if len(found) != 1:
        raise ConversionError(f"expected one trim code in {folder / 'run.log'}, found {len(found)}")
    return int(found[0])


def run_one(deck):
    folder = deck.parent
    run_ngspice(deck)
    result = waveform.read_codes(folder / "codes.txt", schedule.done_ns())
    if not result["done"]:
        raise ConversionError(f"done is low at the end of the run in {folder}")
    return result


def run(points, trim_code=0):
    """Codes of conversions at [(tau_ns, charge_fc), ...], run side by side."""
    header, netlist, work = signoff_environment()
    decks = [write_deck(work / f"tau_{tau:g}ns_{charge:g}fc", tau, charge, header, netlist, trim_code)
             for tau, charge in points]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        return list(pool.map(run_one, decks))
