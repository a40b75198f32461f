"""Codes to centroid and lifetime."""

# Run-down units: 5 for the total frame and 3 for the difference frame, so
# Qd / Qt = 0.6 * nd / nt, and the centroid is 20 ns - 20 ns * Qd / Qt.
HALF_WINDOW_NS = 20.0
RUNDOWN_RATIO = 0.6

# The count stops one cycle after the first decision past zero and rounds
# the crossing up, so a charge of x run-down units reads x + 1.5 on average.
COUNT_LATENCY = 1.5

INSTRUMENT_CENTROID_NS = 7.5
CODE_MAX = 255


def _check_code(code, name):
    if not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"{name} must be an 8-bit code, got {code!r}")


def charge_ratio(code_total, code_diff, latency=COUNT_LATENCY):
    """Difference-frame over total-frame run-down counts, latency removed."""
    _check_code(code_total, "code_total")
    _check_code(code_diff, "code_diff")
    if code_total >= CODE_MAX:
        raise ValueError("code_total overflowed")
    if code_total - latency <= 0:
        raise ValueError("code_total holds no charge")
    return (code_diff - latency) / (code_total - latency)


def centroid_ns(code_total, code_diff, latency=COUNT_LATENCY):
    return HALF_WINDOW_NS - HALF_WINDOW_NS * RUNDOWN_RATIO * charge_ratio(code_total, code_diff, latency)


def uncalibrated_lifetime_ns(code_total, code_diff):
    return centroid_ns(code_total, code_diff) - INSTRUMENT_CENTROID_NS


def calibrate(point_low, point_high):
    """Two-point calibration from ((code_total, code_diff), lifetime_ns) pairs.

    Returns (a, b) with lifetime = a * ratio + b.
    """
    (codes_low, tau_low), (codes_high, tau_high) = point_low, point_high
    ratio_low = charge_ratio(*codes_low)
    ratio_high = charge_ratio(*codes_high)
    if ratio_low == ratio_high:
        raise ValueError("calibration conversions gave the same ratio")
    slope = (tau_high - tau_low) / (ratio_high - ratio_low)
    return slope, tau_low - slope * ratio_low


def lifetime_ns(code_total, code_diff, calibration):
    slope, offset = calibration
    return slope * charge_ratio(code_total, code_diff) + offset
