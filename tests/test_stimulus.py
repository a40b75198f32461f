import io

import numpy as np
import pytest

from tyrlux import schedule, stimulus


def test_schedule_of_the_frames():
    assert schedule.accept_ns() == 2125.0
    assert schedule.period_starts_ns(0)[0] == 2215.0
    assert schedule.period_starts_ns(1)[0] == 6855.0
    assert schedule.period_starts_ns(1)[39] - schedule.period_starts_ns(1)[38] == 50.0
    assert schedule.done_ns() == 11425.0


@pytest.mark.parametrize("charge", [10.0, 20.0])
def test_photocurrent_carries_the_pulse_charge(charge):
    times, currents = stimulus.photocurrent(3.0, charge)
    t = np.array(times) * 1e-9
    i = np.array(currents)
    first = schedule.period_starts_ns(0)[0] * 1e-9
    one_period = (t >= first) & (t <= first + 40e-9)
    assert np.trapezoid(i[one_period], t[one_period]) == pytest.approx(charge * 1e-15, rel=0.01)
    assert np.trapezoid(i, t) == pytest.approx(80 * charge * 1e-15, rel=0.01)
    peak = t[np.argmax(i[one_period]) + np.argmax(one_period)]
    # the exponentially modified Gaussian at 3 ns peaks 9.31 ns after the period start
    assert (peak - first) * 1e9 == pytest.approx(9.31, abs=stimulus.SAMPLE_NS)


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
