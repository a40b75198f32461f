import pytest

from tyrlux import codes, light


def ideal_codes(tau, charge_fc=20.0):
    # run-down units of 4 fC and 2.4 fC, the count rounds up and adds one
    early, late = light.tap_charges(tau, charge_fc)
    total_units = (early.sum() + late.sum()) / 4.0
    diff_units = (early.sum() - late.sum()) / 2.4
    return int(total_units) + 2, int(diff_units) + 2


def test_centroid_of_known_codes():
    # (160 - 1.5) / (201 - 1.5) = 0.79449, so 20 - 12 * 0.79449 = 10.466 ns
    assert codes.centroid_ns(201, 160) == pytest.approx(10.4662, abs=1e-3)
    assert codes.uncalibrated_lifetime_ns(201, 160) == pytest.approx(2.9662, abs=1e-3)


def test_centroid_from_ideal_codes_within_quantization():
    for tau in (1.0, 3.0, 5.0):
        total, diff = ideal_codes(tau)
        assert codes.centroid_ns(total, diff) == pytest.approx(light.ideal_centroid(tau), abs=0.1)


def test_calibration_recovers_lifetime():
    points = [(ideal_codes(1.0), 1.0), (ideal_codes(5.0), 5.0)]
    calibration = codes.calibrate(*points)
    assert calibration[0] < 0
    assert codes.lifetime_ns(*ideal_codes(3.0), calibration) == pytest.approx(3.0, abs=0.1)
    reverse = codes.calibrate(points[1], points[0])
    assert reverse == pytest.approx(calibration)


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        codes.centroid_ns(255, 100)
    with pytest.raises(ValueError):
        codes.centroid_ns(1, 1)
    with pytest.raises(ValueError):
        codes.centroid_ns(200, 256)
    with pytest.raises(ValueError):
        codes.calibrate(((200, 150), 1.0), ((200, 150), 5.0))
