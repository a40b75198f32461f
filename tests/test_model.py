import math
import pathlib

import numpy as np
import pytest

from tyrlux import light, model

CASES = pathlib.Path(__file__).parent / "cases"


def ideal_file(tmp_path, **changes):
    parameters = model.ideal_parameters()
    parameters.update(changes)
    path = tmp_path / "ideal.params"
    model.write_parameters(path, parameters, "test")
    return path


def expected_code(charge_fc, lsb_fc):
    # the count stops one edge after the first decision at or below zero
    return math.ceil(charge_fc / lsb_fc) + 1


def test_known_charge_gives_known_codes(tmp_path):
    tau, charge = 3.0, 10.0
    window = light.cumulative(light.WINDOW_NS, tau) - light.cumulative(0.0, tau)
    total_fc = 40 * charge * window
    early, late = light.tap_charges(tau, charge)
    diff_fc = float(np.sum(early) - np.sum(late))
    (result,) = model.run_sweep(tmp_path / "run", ideal_file(tmp_path), [(tau, charge, 1.0)])
    assert result["code_total"] == expected_code(total_fc, 4.0) == 101
    assert result["code_diff"] == expected_code(diff_fc, 2.4)
    assert result["overflow"] == 0


def test_rundown_scale_and_offset_move_the_codes(tmp_path):
    (base,) = model.run_sweep(tmp_path / "a", ideal_file(tmp_path), [(3.0, 20.0, 1.0)])
    (slow,) = model.run_sweep(tmp_path / "b", ideal_file(tmp_path), [(3.0, 20.0, 0.5)])
    assert slow["code_total"] == 255 and slow["overflow"] == 1
    # 10 mV of comparator offset on 1.2 pF holds back 12 fC, three total-frame LSB
    shifted = ideal_file(tmp_path, comparator_offset_mv=10.0)
    (offset,) = model.run_sweep(tmp_path / "c", shifted, [(3.0, 20.0, 1.0)])
    assert base["code_total"] - offset["code_total"] == 3


def test_garbled_parameter_file_fails(tmp_path):
    text = (CASES / "model_typical.params").read_text()
    for name, body in (("cut", text[: text.index("delay_ns")]),
                       ("letters", text.replace("share_diff 0.995", "share_diff 0.9x5")),
                       ("renamed", text.replace("share_diff", "share_dif")),
                       ("empty", "")):
        path = tmp_path / f"{name}.params"
        path.write_text(body)
        with pytest.raises(model.ModelError):
            model.run_sweep(tmp_path / name, path, [(3.0, 20.0, 1.0)])
    with pytest.raises(model.ModelError):
        model.run_sweep(tmp_path / "missing", tmp_path / "nothing.params", [(3.0, 20.0, 1.0)])


def test_typical_parameters_read(tmp_path):
    (result,) = model.run_sweep(tmp_path / "run", CASES / "model_typical.params", [(3.0, 20.0, 1.0)])
    assert 195 <= result["code_total"] <= 205


def test_worst_is_a_magnitude_in_both_orders():
    assert model.worst_magnitude([120.0, -320.0]) == 320.0
    assert model.worst_magnitude([-320.0, 120.0]) == 320.0
    assert model.worst_magnitude([-120.0, 320.0]) == 320.0
    with pytest.raises(model.ModelError):
        model.worst_magnitude([])


def point(tau, charge, total, difference, scale=1.0):
    return {"tau": tau, "charge": charge, "scale": scale, "code_total": total, "code_diff": difference}


def test_lifetime_error_signs():
    # with code_total 201 the calibration maps code_diff 161 to 1 ns and 81 to 5 ns,
    # 20 codes a nanosecond
    results = [point(1.0, 20.0, 201, 161), point(5.0, 20.0, 201, 81),
               point(3.0, 20.0, 201, 119), point(3.0, 10.0, 201, 125)]
    errors = model.lifetime_errors(results, checked=(3.0,), charges=(20.0, 10.0))
    assert errors[(3.0, 20.0)] == pytest.approx(100.0)
    assert errors[(3.0, 10.0)] == pytest.approx(-200.0)
    with pytest.raises(model.ModelError):
        model.lifetime_errors(results[:3], checked=(3.0,), charges=(20.0, 10.0))


def test_monotonic_violations_count_rises():
    falling = [point(1.0 + 0.1 * step, 20.0, 200, 190 - step) for step in range(5)]
    assert model.monotonic_violations(falling) == 0
    bumped = [dict(item) for item in falling]
    bumped[2]["code_diff"] = 190
    assert model.monotonic_violations(bumped) == 1
    assert model.monotonic_violations(list(reversed(bumped))) == 1
    flat = [point(1.0, 10.0, 100, 90), point(1.1, 10.0, 100, 90)]
    assert model.monotonic_violations(falling + flat) == 0


def test_delay_solves_back():
    tau, charge, share = 3.0, 20.0, 0.98
    boundaries = light.boundaries_ns() + 0.7
    split = 2 * light.cumulative(boundaries, tau) - light.cumulative(0.0, tau) - light.cumulative(40.0, tau)
    target = share * charge * float(split.sum())
    assert model.solve_delay(charge, tau, share, target) == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(model.ModelError):
        model.solve_delay(charge, tau, share, 1e6)


def test_frontend_parameters_from_frames():
    light_fc = 40 * 20.0 * float(light.cumulative(40.0, 3.0) - light.cumulative(0.0, 3.0))
    dark = ({"early": 0.4, "late": 0.0, "output": 0.001}, {"early": 0.2, "late": 0.2, "output": -0.0005})
    lit_total = {"early": 0.4 + 0.99 * light_fc, "late": 0.0, "output": 0.001 + 0.99 * light_fc / 1200.0}
    early, late = light.tap_charges(3.0, 20.0)
    difference = 0.97 * float(np.sum(early) - np.sum(late))
    lit_diff = {"early": 0.2 + 0.97 * float(np.sum(early)), "late": 0.2 + 0.97 * float(np.sum(late)),
                "output": -0.0005 + difference / 1200.0}
    values = model.frontend_parameters({(20.0, 0.0): (lit_total, lit_diff), (0.0, 0.0): dark})
    assert values["share_total"] == pytest.approx(0.99)
    assert values["share_diff"] == pytest.approx(0.97)
    assert values["delay_ns"] == pytest.approx(0.0, abs=1e-6)
    assert values["fixed_total_fc"] == pytest.approx(1200.0 * 0.001 / 40)
    assert values["fixed_diff_fc"] == pytest.approx(-1200.0 * 0.0005 / 40)


def test_sweep_output_must_be_whole():
    line = "point 3.0000 20.0000 1.0000 200 169 0 200 169\n"
    assert model.parse_sweep(line + "points = 1\n", 1)[0]["code_diff"] == 169
    for text in (line, line + "points = 2\n", "point 3.0 x\npoints = 1\n", line + "points = 1\n" + line):
        with pytest.raises(model.ModelError):
            model.parse_sweep(text, 1)


def test_printed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 63.2\nother = 1\n")
    assert model.printed(log, ("gain_db",)) == {"gain_db": 63.2}
    log.write_text("gain_db = 63.2\ngain_db = 60\n")
    with pytest.raises(model.ModelError):
        model.printed(log, ("gain_db",))
    log.write_text("gain_db = nan\n")
    with pytest.raises(model.ModelError):
        model.printed(log, ("gain_db",))


def test_scale_errors_calibrate_each_scale():
    results = []
    for scale, bump in ((0.9, 0), (1.1, 6)):
        results += [point(1.0, 20.0, 201, 161, scale), point(5.0, 20.0, 201, 81, scale),
                    point(2.0, 20.0, 201, 141 + bump, scale), point(2.0, 10.0, 201, 141, scale)]
        results += [point(tau, charge, 201, int(121 - 20 * (tau - 3)), scale) for tau in (3.0, 4.0) for charge in (10.0, 20.0)]
    errors = model.scale_errors(results)
    assert errors[0.9] == pytest.approx(0.0)
    # six codes low of 141 read 0.3 ns short
    assert errors[1.1] == pytest.approx(300.0)
