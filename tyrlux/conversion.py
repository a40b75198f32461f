"""Whole-channel conversions run from a command bench, each in its own folder and on one core."""

import contextlib
import fcntl
import os
import pathlib
import re
import shutil
import subprocess
import threading
import time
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


TRAN_LINE = re.compile(r"^tran 0\.1n 11\.485u 0 2n$", re.MULTILINE)
POWER_LINES = re.compile(r"^\* active power from the accepted start to done\n(.*\n){3}", re.MULTILINE)


def write_deck(folder, tau_ns, charge_fc, header, netlist, trim_code=0, stop_ns=None):
    """The channel deck with this run's light, trim code, models and cells.

    Each run gets its own copy of the logic's Icarus image, because runs
    that share one file interfere when they load it at the same time. A run
    with stop_ns ends there, before done, without the power measurement.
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
    if stop_ns is not None:
        text, tran = TRAN_LINE.subn(f"tran 0.1n {stop_ns:g}n 0 2n", text)
        text, power = POWER_LINES.subn("", text)
        if (tran, power) != (1, 1):
            raise ConversionError(f"{DECK}: expected one tran line and one power measurement, "
                                  f"found {tran} and {power}")
    shutil.copy(ROOT / LOGIC_IMAGE, folder / "control.vvp")
    title, body = text.split("\n", 1)
    body = _inline(body).replace(str(ROOT / LOGIC_IMAGE), "control.vvp")
    deck = folder / "run.sp"
    deck.write_text(f"{title} ({tau_ns:g} ns, {charge_fc:g} fC)\n"
                    f".include {header}\n.include {netlist}\n{body}")
    return deck


SLOT_FOLDER = ROOT / "build" / "slots"
SLOT_POLL_S = 0.5
SHORT_SLOTS = 4


@contextlib.contextmanager
def core_slot(folder=SLOT_FOLDER, count=None, long=False):
    """Hold one of the machine's core slots, shared by every command bench's runs.

    Sign-off runs several benches at once and each command bench starts its own
    runs side by side, so without a limit dozens of ngspice runs shared eight
    cores and each took half as much CPU time again. A run waits here until any
    slot of its pool is free.

    Long runs (whole conversions and front-end runs) have one slot a core, and
    short runs (block benches and trim searches) a pool of their own. When both
    drew from one pool, short runs took slots as they came free, and 57 minutes
    into a CI run four of the channel bench's long runs had not started.
    """
    if long:
        pool, count = "long", count or len(os.sched_getaffinity(0))
    else:
        pool, count = "short", count or SHORT_SLOTS
    folder.mkdir(parents=True, exist_ok=True)
    first = (os.getpid() + threading.get_ident()) % count
    handle = None
    while handle is None:
        for step in range(count):
            candidate = open(folder / f"{pool}{(first + step) % count}.lock", "w")
            try:
                fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                candidate.close()
                continue
            handle = candidate
            break
        else:
            time.sleep(SLOT_POLL_S)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def run_ngspice(deck, long=False):
    """One batch ngspice run of a deck in its own folder, its output in run.log there.

    No time limit here: the bench's own time-out in sign-off ends a run that hangs.
    """
    folder = deck.parent
    with core_slot(long=long), open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise ConversionError(f"ngspice exited with {process.returncode} in {folder}")


AFE_INCLUDES = ("netlist/tyrlux_integrator.spice", "netlist/tyrlux_afe.spice")
TRIM_DUT = re.compile(r"^Xdut in_p in_n clk cmp_en cmp (.*?)tyrlux_comparator\n", re.MULTILINE | re.DOTALL)
TRIM_INPUTS = re.compile(r"^B(ip|in) (ip|in)_src 0 (V = .*)\n", re.MULTILINE)
TRIM_INPUT_RESISTORS = re.compile(r"^R(ip|in) (ip|in)_src (in_p|in_n) 50\n", re.MULTILINE)
# every input of the front end that the comparator does not use, held low
AFE_IDLE = """xa pd iref boundary clk az win eq diff rd_en rd_diff cmfb_en cmp_en cmp {trims}tyrlux_afe
iidle_iref 0 iref 1u
ridle_pd pd vssa 1meg
ridle_boundary boundary vssa 50
ridle_az az vssa 50
ridle_win win vssa 50
ridle_eq eq vssa 50
ridle_diff diff vssa 50
ridle_rd_en rd_en vssa 50
ridle_rd_diff rd_diff vssa 50
ridle_cmfb_en cmfb_en vssa 50
"""


def trim_deck(header, netlist):
    """The comparator bench run on the comparator inside the whole front end.

    ngspice draws a device's mismatch in the order in which it expands the
    netlist, and a comparator inside the front end does not draw the numbers it
    draws alone. So the search runs on the front end as the channel has it, with
    the integrator outputs forced by the bench's input sources.
    """
    title, body = TRIM_DECK.read_text().split("\n", 1)
    body, duts = TRIM_DUT.subn(lambda match: AFE_IDLE.format(trims=match.group(1)), body)
    body, inputs = TRIM_INPUTS.subn(
        lambda match: f"B{match.group(1)} xa.out_{'p' if match.group(1) == 'ip' else 'n'} 0 {match.group(3)}\n", body)
    body, resistors = TRIM_INPUT_RESISTORS.subn("", body)
    if (duts, inputs, resistors) != (1, 2, 2):
        raise ConversionError(f"{TRIM_DECK}: expected one Xdut and two driven inputs, "
                              f"found {duts}, {inputs} and {resistors}")
    body = corner_search(body.replace("xdut.", "xa.xcomparator."))
    includes = "".join(f".include {ROOT / name}\n" for name in AFE_INCLUDES)
    return f"{title}, inside the front end\n.include {header}\n.include {netlist}\n{includes}{body}"


def corner_search(body):
    """The comparator bench cut to its code search at the corner.

    No 27 C pass and no drift points, and no offsets at code 0 and the extremes,
    so the untrimmed offset, step and range lines go too.
    """
    cuts = ((r"^while pass < 2$", "while pass < 1"),
            (r"^while point < 4$", "while point < 0"),
            (r"^  let point = 3\*pass$", "  let point = 3"),
            (r'^    echo "(offset_untrimmed|trim_step|trim_range)_mv = \$&offset"$', ""))
    counts = []
    for pattern, replacement in cuts:
        body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
        counts.append(count)
    if counts != [1, 1, 1, 3]:
        raise ConversionError(f"{TRIM_DECK}: the pass loop, drift loop, first point and range lines "
                              f"were found {counts} times, expected [1, 1, 1, 3]")
    return body


def comparator_search_deck(header, netlist):
    """The comparator bench on the comparator alone, searching its code at the corner only."""
    title, body = TRIM_DECK.read_text().split("\n", 1)
    return f"{title}, at the corner only\n.include {header}\n.include {netlist}\n{corner_search(body)}"


def search_trim(folder, header, netlist):
    """Trim code of this sample's comparator, from the comparator bench's own search."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(trim_deck(header, netlist))
    run_ngspice(deck)
    found = TRIM_RESULT.findall((folder / "run.log").read_text())
    if len(found) != 1:
        raise ConversionError(f"expected one trim code in {folder / 'run.log'}, found {len(found)}")
    return int(found[0])


def run_one(deck, until_ns=None):
    """Codes at the end of a run; a run to the end of the conversion must show done."""
    folder = deck.parent
    run_ngspice(deck, long=True)
    result = waveform.read_codes(folder / "codes.txt", until_ns or schedule.done_ns())
    if until_ns is None and not result["done"]:
        raise ConversionError(f"done is low at the end of the run in {folder}")
    return result


def run(points, trim_code=0):
    """Codes of conversions at [(tau_ns, charge_fc), ...], run side by side."""
    header, netlist, work = signoff_environment()
    decks = [write_deck(work / f"tau_{tau:g}ns_{charge:g}fc", tau, charge, header, netlist, trim_code)
             for tau, charge in points]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        return list(pool.map(run_one, decks))
