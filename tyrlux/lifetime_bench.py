"""Calibrated lifetime on transistors: conversions at 1, 3 and 5 ns and 20 fC, and 3 ns at 10 fC."""

import sys

from . import codes, conversion, waveform

CALIBRATION = ((1.0, 20.0), (5.0, 20.0))
MEASURED = ((3.0, 20.0), (3.0, 10.0))


def main():
    points = CALIBRATION[:1] + MEASURED + CALIBRATION[1:]
    try:
        results = dict(zip(points, conversion.run(list(points))))
        for (tau, charge), result in results.items():
            print(f"code_total_{tau:g}ns_{charge:g}fc = {result['code_total']}")
            print(f"code_diff_{tau:g}ns_{charge:g}fc = {result['code_diff']}")

        def point(key):
            return (results[key]["code_total"], results[key]["code_diff"]), key[0]

        calibration = codes.calibrate(point(CALIBRATION[0]), point(CALIBRATION[1]))
        measured = {key: codes.lifetime_ns(*point(key)[0], calibration) for key in MEASURED}
    except (conversion.ConversionError, waveform.WaveformError, ValueError) as error:
        print(f"lifetime_bench: {error}", file=sys.stderr)
        return 1
    for (tau, charge), lifetime in measured.items():
        suffix = "" if charge == 20.0 else f"_{charge:g}fc"
        print(f"lifetime{suffix}_ns = {lifetime:.6g}")
        print(f"error{suffix}_ps = {abs(lifetime - tau) * 1000:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
