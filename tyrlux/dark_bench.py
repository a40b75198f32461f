"""Dark conversion: with no light both codes must read the counting latency."""

import sys

from . import codes, conversion, waveform


def main():
    try:
        header, netlist, work = conversion.signoff_environment()
        trim_code = conversion.search_trim(work / "trim", header, netlist)
        (result,) = conversion.run([(3.0, 0.0)], trim_code)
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
