"""Stimulus of a whole-channel conversion: photocurrent and boundary edges.

Writes a SPICE subcircuit `stimulus pd ground boundary_source` with the
photocurrent out of the photodiode node and the boundary voltage (to be
driven through 50 ohm in the deck), both on the logic's fixed schedule.
"""

import argparse
import sys

import numpy as np

from . import light, schedule

SAMPLE_NS = 0.5
PULSE_SPAN_NS = 50.0



def photocurrent(tau_ns, charge_fc):
    """(time_ns, current_a) points of both frames, overlapping tails summed."""
    times = [0.0]
    currents = [0.0]
    for frame in (0, 1):
        starts = np.array(schedule.period_starts_ns(frame))
        grid = np.arange(starts[0], starts[-1] + PULSE_SPAN_NS, SAMPLE_NS)
        current = np.zeros_like(grid)
        for start in starts:
            after = grid >= start
            current[after] += light.density(grid[after] - start, tau_ns)
        current *= charge_fc * 1e-15 / 1e-9
        times += [grid[0] - SAMPLE_NS] + list(grid) + [grid[-1] + SAMPLE_NS]
        currents += [0.0] + list(current) + [0.0]
    return times, currents


def boundary(vdd):
    """(time_ns, volts) of the boundary input: high from the drain phase until k + 0.5 ns."""
    edge = schedule.EDGE_NS
    times = [0.0]
    volts = [vdd]
    for frame in (0, 1):
        for k, start in enumerate(schedule.period_starts_ns(frame)):
            fall = start + k + 0.5
            rise = start + schedule.BOUNDARY_RISE_NS
            times += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
            volts += [vdd, 0.0, 0.0, vdd]
    return times, volts


def _pwl(times_ns, values, unit):
    pairs = [f"{t:.4f}n {v:.6g}{unit}" for t, v in zip(times_ns, values)]
    lines = []
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    return "\n".join(lines)


def write(stream, tau_ns, charge_fc, vdd_param="vdd"):
    times, currents = photocurrent(tau_ns, charge_fc)
    edge_times, edge_volts = boundary(1.0)
    stream.write(f"* photocurrent {tau_ns:g} ns, {charge_fc:g} fC a pulse, and boundary edges\n")
    stream.write("* written by tyrlux.stimulus\n")
    stream.write(".subckt stimulus pd ground boundary_source\n")
    stream.write("ilight pd ground pwl(\n")
    stream.write(_pwl(times, currents, "") + ")\n")
    stream.write("vboundary boundary_source ground pwl(\n")
    scaled = [f"{{{vdd_param}*{v:g}}}" for v in edge_volts]
    pairs = [f"{t:.4f}n {v}" for t, v in zip(edge_times, scaled)]
    stream.write("\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)) + ")\n")
    stream.write(".ends stimulus\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tau", type=float, required=True, help="lifetime in ns")
    parser.add_argument("--charge", type=float, required=True, help="charge a pulse in fC (0: dark)")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    if args.charge < 0 or args.tau <= 0:
        parser.error("lifetime must be positive and charge not negative")
    with open(args.output, "w") as stream:
        write(stream, args.tau, args.charge)


if __name__ == "__main__":
    sys.exit(main())
