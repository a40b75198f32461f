import math

import numpy as np
import pytest

from tyrlux import light


def exponential_centroid(tau, stop):
    # mean of exp(-t/tau) on [0, stop]
    share = math.exp(-stop / tau)
    return tau - stop * share / (1.0 - share)


@pytest.mark.parametrize("tau", [1.0, 3.0, 5.0])
def test_known_exponential_centroid(tau):
    # A very narrow instrument response leaves the bare exponential.
    measured = light.centroid(tau, 0.0, 10.0, peak_ns=0.0, sigma_ns=1e-3, step_ns=1e-4)
    assert measured == pytest.approx(exponential_centroid(tau, 10.0), abs=2e-3)


@pytest.mark.parametrize("tau", [1.0, 3.0, 5.0])
def test_convolved_centroid_is_peak_plus_lifetime(tau):
    assert light.centroid(tau, -40.0, 200.0) == pytest.approx(7.5 + tau, abs=1e-3)
    assert light.untruncated_centroid(tau) == 7.5 + tau


def test_density_integrates_to_one():
    t = np.arange(-40.0, 200.0, 1e-3)
    assert np.trapezoid(light.density(t, 3.0), t) == pytest.approx(1.0, abs=1e-4)
    assert light.cumulative(200.0, 3.0) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("tau", [1.0, 3.0, 5.0])
def test_midpoint_boundaries_give_the_window_centroid(tau):
    assert light.ideal_centroid(tau) == pytest.approx(light.centroid(tau), abs=5e-3)


def test_swapping_taps_flips_the_sign():
    early, late = light.tap_charges(3.0, 20.0)
    straight = light.centroid_from_taps(early, late) - light.WINDOW_NS / 2
    swapped = light.centroid_from_taps(late, early) - light.WINDOW_NS / 2
    assert straight == pytest.approx(-9.5, abs=0.01)
    assert swapped == pytest.approx(-straight, abs=1e-12)


def test_tap_charges_scale_with_pulse_charge():
    early_10, late_10 = light.tap_charges(3.0, 10.0)
    early_20, late_20 = light.tap_charges(3.0, 20.0)
    assert np.sum(early_20 + late_20) == pytest.approx(800.0, rel=1e-3)
    assert np.sum(early_20) == pytest.approx(2 * np.sum(early_10))


def test_rejects_bad_lifetime():
    with pytest.raises(ValueError):
        light.density(1.0, 0.0)
    with pytest.raises(ValueError):
        light.centroid_from_taps([0.0], [0.0])
