"""Fluorescence pulse of the bench: a Gaussian instrument response convolved with one exponential."""

import math

import numpy as np

FWHM_NS = 5.0
PEAK_NS = 7.5
SIGMA_NS = FWHM_NS / (2.0 * math.sqrt(2.0 * math.log(2.0)))
WINDOW_NS = 40.0
PERIODS = 40


def _normal_cdf(x):
    return 0.5 * (1.0 + np.vectorize(math.erf, otypes=[float])(np.asarray(x, dtype=float) / math.sqrt(2.0)))


def _check(tau_ns, sigma_ns):
    if tau_ns <= 0 or sigma_ns <= 0:
        raise ValueError("lifetime and instrument width must be positive")


def density(t_ns, tau_ns, peak_ns=PEAK_NS, sigma_ns=SIGMA_NS):
    """Photon arrival density in 1/ns (exponentially modified Gaussian)."""
    _check(tau_ns, sigma_ns)
    t = np.asarray(t_ns, dtype=float)
    z = (t - peak_ns) / sigma_ns
    exponent = sigma_ns**2 / (2.0 * tau_ns**2) - (t - peak_ns) / tau_ns
    return np.exp(exponent) * _normal_cdf(z - sigma_ns / tau_ns) / tau_ns


def cumulative(t_ns, tau_ns, peak_ns=PEAK_NS, sigma_ns=SIGMA_NS):
    """Share of the pulse that has arrived by t."""
    _check(tau_ns, sigma_ns)
    t = np.asarray(t_ns, dtype=float)
    z = (t - peak_ns) / sigma_ns
    exponent = sigma_ns**2 / (2.0 * tau_ns**2) - (t - peak_ns) / tau_ns
    return _normal_cdf(z) - np.exp(exponent) * _normal_cdf(z - sigma_ns / tau_ns)


def centroid(tau_ns, start_ns=0.0, stop_ns=WINDOW_NS, peak_ns=PEAK_NS, sigma_ns=SIGMA_NS,
             step_ns=1e-3):
    """Mean arrival time of the part of the pulse between start and stop."""
    t = np.arange(start_ns, stop_ns + step_ns / 2, step_ns)
    weight = density(t, tau_ns, peak_ns, sigma_ns)
    return float(np.trapezoid(t * weight, t) / np.trapezoid(weight, t))


def untruncated_centroid(tau_ns):
    return PEAK_NS + tau_ns


def boundaries_ns():
    """Early/late boundary of each period of the difference frame."""
    return np.arange(PERIODS) + 0.5


def tap_charges(tau_ns, charge_fc):
    """Early and late charge of each period of the difference frame, in fC."""
    at_boundary = cumulative(boundaries_ns(), tau_ns)
    early = charge_fc * (at_boundary - cumulative(0.0, tau_ns))
    late = charge_fc * (cumulative(WINDOW_NS, tau_ns) - at_boundary)
    return early, late


def centroid_from_taps(early_fc, late_fc):
    """Centroid from the summed early-minus-late charge over the total charge."""
    early = np.sum(early_fc)
    late = np.sum(late_fc)
    if early + late <= 0:
        raise ValueError("no charge in the taps")
    return WINDOW_NS / 2 - WINDOW_NS / 2 * float((early - late) / (early + late))


def ideal_centroid(tau_ns):
    """Centroid that the two frames give with ideal taps and integrator."""
    return centroid_from_taps(*tap_charges(tau_ns, 1.0))
