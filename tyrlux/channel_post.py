"""Figures of one whole-channel conversion from the codes its deck wrote."""

import argparse
import os
import pathlib
import sys

from . import codes, light, schedule, waveform


def figures(codes_path, tau_ns):
    result = waveform.read_codes(codes_path, schedule.done_ns())
    if not result["done"]:
        raise waveform.WaveformError(f"{codes_path}: done is low at the end of the run")
    centroid = codes.centroid_ns(result["code_total"], result["code_diff"])
    reference = light.centroid(tau_ns)
    return {
        "code_total": result["code_total"],
        "code_diff": result["code_diff"],
        "overflow": result["overflow"],
        "centroid_ns": centroid,
        "reference_centroid_ns": reference,
        "centroid_error_ns": centroid - reference,
        "uncalibrated_lifetime_ns": centroid - codes.INSTRUMENT_CENTROID_NS,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau", type=float, required=True, help="lifetime of the run in ns")
    parser.add_argument("--codes", default="codes.txt", help="wrdata file, in the run folder")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder / args.codes, args.tau)
    except (waveform.WaveformError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
