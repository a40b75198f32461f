import io
import subprocess

import pytest

from tyrlux import light, schedule, stimulus


def test_schedule_of_the_frames():
    assert schedule.accept_ns() == 2125.0
    assert schedule.period_starts_ns(0)[0] == 2215.0
    assert schedule.period_starts_ns(1)[0] == 6855.0
    assert schedule.period_starts_ns(1)[39] - schedule.period_starts_ns(1)[38] == 50.0
    assert schedule.done_ns() == 11425.0


def simulate_light(tmp_path, tau, charge, period):
    """Charge and centroid of one period of the written light source, from ngspice."""
    stimulus_file = tmp_path / "light.spice"
    with open(stimulus_file, "w") as stream:
        stimulus.write(stream, tau, charge)
    start = schedule.period_starts_ns(0)[period]
    deck = tmp_path / "light.sp"
    deck.write_text(f"""* light source check
.param vdd=1.8
.include {stimulus_file}
xlight pd 0 boundary stimulus
rload pd 0 1
rboundary boundary 0 1k
.control
tran 0.05n {start + 41:g}n {start - 1:g}n 0.1n
let charge = integ(-v(pd))
let moment = integ(-v(pd)*(time - {start:g}n))
meas tran q_start find charge at={start:g}n
meas tran q_end find charge at={start + 40:g}n
meas tran m_start find moment at={start:g}n
meas tran m_end find moment at={start + 40:g}n
let q_fc = (q_end - q_start)*1e15
let centroid_ns = (m_end - m_start)/(q_end - q_start)*1e9
echo "result $&q_fc $&centroid_ns"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("result ")]
    assert run.returncode == 0 and len(lines) == 1, run.stdout + run.stderr
    return float(lines[0][1]), float(lines[0][2])


@pytest.mark.parametrize("tau", [1.0, 3.0, 5.0])
def test_light_source_carries_pulse_charge_and_centroid(tmp_path, tau):
    charge, centroid = simulate_light(tmp_path, tau, 20.0, 5)
    # the tail of the pulse before adds a little at 5 ns
    assert charge == pytest.approx(20.0 * light.cumulative(40.0, tau), rel=5e-3)
    assert centroid == pytest.approx(light.centroid(tau), abs=0.03)


def test_light_source_scales_with_charge(tmp_path):
    charge, _ = simulate_light(tmp_path, 3.0, 10.0, 0)
    assert charge == pytest.approx(10.0, rel=5e-3)


def test_boundary_edges_at_midpoints():
    times, volts = stimulus.boundary(1.8)
    starts = schedule.period_starts_ns(1)
    # each fall is listed by the end of its edge
    falls = [round(t - schedule.EDGE_NS / 2, 6)
             for t, v, previous in zip(times[1:], volts[1:], volts[:-1]) if v == 0.0 and previous > 0]
    assert len(falls) == 80
    assert starts[0] + 0.5 in falls
    assert starts[39] + 39.5 in falls
    assert volts[0] == 1.8
    assert all(b > a for a, b in zip(times, times[1:]))


def test_written_subcircuit():
    stream = io.StringIO()
    stimulus.write(stream, 3.0, 20.0)
    text = stream.getvalue()
    assert ".subckt stimulus pd ground boundary_source" in text
    assert text.rstrip().endswith(".ends stimulus")


def test_rejects_bad_arguments():
    with pytest.raises(SystemExit):
        stimulus.main(["--tau", "0", "--charge", "20", "--output", "/dev/null"])
