"""Dark conversion: with no light both codes must read the counting latency."""

import sys

from . import codes, conversion, schedule, waveform

# In the dark both counts stop within a few cycles of their slot's start, so the
# run ends 20 cycles into the second slot, where both codes are already latched,
# instead of at done. A count still running there reads zero and fails the row.
STOP_NS = schedule.accept_ns() + (schedule.FRAME_CYCLES[1] + 200 + 20) * schedule.CLOCK_PERIOD_NS


def main():
    try:
        header, netlist, work = conversion.signoff_environment()
        trim_code = conversion.search_trim(work / "trim", header, netlist)
        deck = conversion.write_deck(work / "dark", 3.0, 0.0, header, netlist, trim_code, STOP_NS)
        result = conversion.run_one(deck, STOP_NS)
    except (conversion.ConversionError, waveform.WaveformError) as error:
        print(f"dark_bench: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {trim_code}")
    print(f"code_total = {result['code_total']}")
    print(f"code_diff = {result['code_diff']}")
    worst = max(abs(result["code_total"] - codes.COUNT_LATENCY),
                abs(result["code_diff"] - codes.COUNT_LATENCY))
    print(f"code_error_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
