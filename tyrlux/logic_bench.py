"""Icarus benches of the control logic at one and sixteen columns, summed into one figure."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = "rtl/tyrlux_control.sv"
MODEL = "model/tyrlux_channel.sv"
PARAMS = "tests/cases/model_typical.params"
COLUMN_COUNTS = (1, 16)
TIMEOUT_S = 900
SHOWN_FAILURES = 40


class LogicBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    figure: str
    uses_model: bool


BENCHES = {
    "logic": Bench("logic_tb", (RTL, MODEL, "tests/rtl/logic_tb.sv"), "failures", True),
    "reset": Bench("reset_tb", (RTL, "tests/rtl/reset_tb.sv"), "unknown_outputs", False),
}

# lines that a bench prints for each failure
FAILURE_LINE = re.compile(r"^(?:FAIL|UNKNOWN): .*$", re.MULTILINE)


def parse(text, figure):
    """The count that a bench prints last as 'figure = N'; exactly one such line."""
    lines = re.findall(rf"^{re.escape(figure)} = (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise LogicBenchError(f"expected one '{figure} = N' line, found {len(lines)}")
    value = lines[0].strip()
    if not value.isdigit():
        raise LogicBenchError(f"'{figure} = {value}' is not a count")
    return int(value)


def run(bench, columns, work, params=None, sources=None):
    """Compile and run one bench at one column count; its count and failure lines."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{bench.top}_{columns}.vvp"
    log = work / f"{bench.top}_{columns}.log"
    files = [str(ROOT / path) for path in (sources or bench.sources)]
    compile_command = ["iverilog", "-g2012", f"-P{bench.top}.COLUMNS={columns}", "-s", bench.top,
                       "-o", str(image), *files]
    process = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    if process.returncode != 0:
        raise LogicBenchError(f"iverilog failed on {bench.top} at {columns} columns:\n{process.stderr}")
    command = ["vvp", "-n", str(image)]
    if bench.uses_model:
        command.append(f"+params={pathlib.Path(params or ROOT / PARAMS).resolve()}")
    try:
        process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{bench.top} at {columns} columns ran past {TIMEOUT_S} s") from None
    log.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise LogicBenchError(f"vvp exited with {process.returncode} on {bench.top} at {columns} columns, see {log}")
    return parse(process.stdout, bench.figure), FAILURE_LINE.findall(process.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--params", help=f"model parameter file (default {PARAMS})")
    parser.add_argument("--work", help="folder for images and logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    bench = BENCHES[args.bench]
    work = pathlib.Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench" / args.bench)
    total = 0
    try:
        for columns in COLUMN_COUNTS:
            count, failures = run(bench, columns, work, args.params)
            label = f"{bench.top} with {columns} column{'s' if columns > 1 else ''}"
            for line in failures[:SHOWN_FAILURES]:
                print(f"{label}: {line}")
            if len(failures) > SHOWN_FAILURES:
                print(f"{label}: {len(failures) - SHOWN_FAILURES} more in {work / bench.top}_{columns}.log")
            print(f"{label}: {count} {bench.figure.replace('_', ' ')}")
            total += count
    except LogicBenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"{bench.figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
