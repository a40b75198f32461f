"""Stimulus of a whole-channel conversion: photocurrent and boundary edges.

Writes a SPICE subcircuit `stimulus pd ground boundary_source` with the
photocurrent out of the photodiode node and the boundary voltage (to be
driven through 50 ohm in the deck), both on the logic's fixed schedule.
"""

import argparse
import sys

from . import light, schedule

# The light is a behavioural source evaluated at every time point, because
# each PWL corner would be a simulator breakpoint and a sampled pulse train
# of 80 pulses sets the pace of a whole-channel run. Each pulse is the
# Gaussian convolved with the exponential, written with erfc, and erfc is
# the rational Chebyshev fit whose fractional error is under 1.2e-7. The
# parts are separate sources so that each is evaluated once a time point.
# Times are in ns, carried as volts.
LIGHT_FRAME = """\
.subckt light_frame out ground start=0
bindex index ground v=floor((time-start)/light_period)
bx0 x0 ground v=(time-start)*1e9-light_period_ns*v(index)
bx1 x1 ground v=v(x0)+light_period_ns
* the pulse of this period, and the tail of the one before
bgate0 gate0 ground v=u(v(index)+0.5)*u(light_periods-0.5-v(index))
bgate1 gate1 ground v=u(v(index)-0.5)*u(light_periods+0.5-v(index))
xpulse0 out ground x0 gate0 light_pulse
xpulse1 out ground x1 gate1 light_pulse
.ends light_frame

.subckt light_pulse out ground x gate
bw w ground v=-((v(x)-light_mu_ns)/light_sigma_ns - light_sigma_ns/light_tau_ns)/sqrt(2)
bt t ground v=1/(1+0.5*abs(v(w)))
bp p ground v=-1.26551223+v(t)*(1.00002368+v(t)*(0.37409196+v(t)*(0.09678418+v(t)*(-0.18628806
+ +v(t)*(0.27886807+v(t)*(-1.13520398+v(t)*(1.48851587+v(t)*(-0.82215223+v(t)*0.17087277))))))))
ba a ground v=light_sigma_ns*light_sigma_ns/(2*light_tau_ns*light_tau_ns)-(v(x)-light_mu_ns)/light_tau_ns
bcurrent out ground i=v(gate)*light_charge/(light_tau_ns*1e-9)*(u(v(w))*0.5*v(t)*exp(v(a)-v(w)*v(w)+v(p))
+ +(1-u(v(w)))*exp(v(a))*(1-0.5*v(t)*exp(-v(w)*v(w)+v(p))))
.ends light_pulse
"""


def boundary(vdd, frame_starts=None):
    """(time_ns, volts) of the boundary input: high from the drain phase until k + 0.5 ns.

    frame_starts holds the first period of each frame, by default the
    conversion's schedule.
    """
    if frame_starts is None:
        frame_starts = [schedule.period_starts_ns(frame)[0] for frame in (0, 1)]
    edge = schedule.EDGE_NS
    period_ns = schedule.PERIOD_CYCLES * schedule.CLOCK_PERIOD_NS
    times = [0.0]
    volts = [vdd]
    for first in frame_starts:
        for k in range(schedule.PERIODS):
            start = first + k * period_ns
            fall = start + k + 0.5
            rise = start + schedule.BOUNDARY_RISE_NS
            times += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
            volts += [vdd, 0.0, 0.0, vdd]
    return times, volts


def pwl(name, node, ground, times_ns, levels, vdd_param="vdd"):
    """A PWL voltage source of levels scaled by the supply, six corners a line."""
    pairs = [f"{t:.4f}n {{{vdd_param}*{v:g}}}" for t, v in zip(times_ns, levels)]
    lines = "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
    return f"{name} {node} {ground} pwl(\n{lines})\n"


def write_light(stream, tau_ns, charge_fc):
    """Parameters and subcircuits of the light; frames are placed by the caller."""
    stream.write(f".param light_tau_ns={tau_ns:.9g} light_sigma_ns={light.SIGMA_NS:.9g} "
                 f"light_mu_ns={light.PEAK_NS:.9g} light_charge={charge_fc:.9g}f\n")
    period_ns = schedule.PERIOD_CYCLES * schedule.CLOCK_PERIOD_NS
    stream.write(f".param light_period={period_ns:g}n light_period_ns={period_ns:g} "
                 f"light_periods={schedule.PERIODS}\n")
    stream.write(LIGHT_FRAME)


def light_frames(charge_fc, frame_starts):
    """Instance lines of the light frames, or a null source in the dark."""
    if charge_fc <= 0:
        return "ilight pd ground 0\n"
    return "".join(f"xframe{frame} pd ground light_frame start={start:g}n\n"
                   for frame, start in enumerate(frame_starts))


def write(stream, tau_ns, charge_fc, vdd_param="vdd"):
    """The stimulus subcircuit for one lifetime and charge a pulse."""
    frame_starts = [schedule.period_starts_ns(frame)[0] for frame in (0, 1)]
    edge_times, edge_volts = boundary(1.0, frame_starts)
    stream.write(f"* photocurrent {tau_ns:g} ns, {charge_fc:g} fC a pulse, and boundary edges\n")
    stream.write("* written by tyrlux.stimulus\n")
    write_light(stream, tau_ns, charge_fc)
    stream.write(".subckt stimulus pd ground boundary_source\n")
    stream.write(light_frames(charge_fc, frame_starts))
    stream.write(pwl("vboundary", "boundary_source", "ground", edge_times, edge_volts, vdd_param))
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
