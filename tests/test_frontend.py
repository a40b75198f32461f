import numpy as np
import pytest

from tyrlux import frontend, light, waveform


def square_pulse_columns(start_ns, early_a, late_a, drain_a, step_v, width_ns=100.0):
    """Constant currents for width_ns inside a frame, and an output step across it."""
    time = np.arange(start_ns - 10.0, start_ns + frontend.FRAME + 10.0, 0.5)
    inside = (time >= start_ns + 100.0) & (time < start_ns + 100.0 + width_ns)
    output = np.where(time >= start_ns + 100.0, step_v, 0.0)
    return {"time": list(time * 1e-9), "out_p": list(output / 2), "out_n": list(-output / 2),
            "vtap_e#branch": list(np.where(inside, early_a, 0.0)),
            "vtap_l#branch": list(np.where(inside, late_a, 0.0)),
            "vtap_ref#branch": list(np.where(inside, drain_a, 0.0))}


def test_frame_charges_of_known_currents():
    # 1 uA for 100 ns is 100 fC
    columns = square_pulse_columns(1505.0, 1e-6, 0.5e-6, -0.2e-6, 0.3)
    values = frontend.frame_figures(columns, 1505.0)
    assert values["early"] == pytest.approx(100.0, rel=1e-2)
    assert values["late"] == pytest.approx(50.0, rel=1e-2)
    assert values["drain"] == pytest.approx(-20.0, rel=1e-2)
    assert values["output"] == pytest.approx(0.3, rel=1e-9)


def test_short_waveform_fails():
    columns = square_pulse_columns(1505.0, 1e-6, 0.0, 0.0, 0.3)
    with pytest.raises(frontend.BenchError):
        frontend.frame_figures(columns, 2505.0)


def ideal_frames(tau, charge, share=1.0):
    early, late = light.tap_charges(tau, charge)
    total_light = 40 * frontend.window_charge_fc(tau, charge) * share
    volts_per_fc = 1 / 1200.0
    total = {"early": total_light, "late": 0.0, "drain": 0.0, "output": total_light * volts_per_fc}
    difference = {"early": float(np.sum(early)) * share, "late": float(np.sum(late)) * share, "drain": 0.0,
                  "output": float(np.sum(early) - np.sum(late)) * share * volts_per_fc}
    return total, difference


def test_ideal_front_end_reads_the_ideal_centroid():
    total, difference = ideal_frames(3.0, 20.0)
    values = frontend.light_figures(total, difference, 3.0, 20.0)
    assert values["share_pct"] == pytest.approx(100.0, abs=1e-6)
    assert values["centroid_error_ns"] == pytest.approx(0.0, abs=1e-6)
    assert values["gain_fc_per_v"] == pytest.approx(1200.0, rel=1e-9)


def test_lost_light_lowers_the_share_but_not_the_centroid():
    total, difference = ideal_frames(3.0, 20.0, share=0.5)
    values = frontend.light_figures(total, difference, 3.0, 20.0)
    assert values["share_pct"] == pytest.approx(50.0, abs=1e-6)
    assert values["centroid_error_ns"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_taps_mirror_the_centroid():
    total, difference = ideal_frames(3.0, 20.0)
    swapped = dict(difference, early=difference["late"], late=difference["early"],
                   output=-difference["output"])
    centroid = frontend.light_figures(total, difference, 3.0, 20.0)["centroid_ns"]
    mirrored = frontend.light_figures(total, swapped, 3.0, 20.0)["centroid_ns"]
    assert mirrored == pytest.approx(light.WINDOW_NS - centroid, abs=1e-9)
    assert abs(mirrored - centroid) > 15.0


def test_constant_charge_of_a_dark_frame():
    # 1 mV on 1200 fC/V over 40 periods is 0.03 fC a period
    frame = {"early": 0.0, "late": 0.0, "drain": 0.0, "output": 1e-3}
    assert frontend.constant_charge_fc(frame, 1200.0) == pytest.approx(0.03, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.12, -0.32), (-0.32, 0.12)])
def test_worst_takes_the_larger_magnitude_in_either_order(first, second):
    assert frontend.worst(first, second) == pytest.approx(0.32)


def test_switch_charge_of_the_dark_frames_is_not_light():
    total, difference = ideal_frames(3.0, 20.0)
    offset = {"early": -5.0, "late": 1.0, "drain": 0.0, "output": 0.0}
    shifted = [dict(frame, early=frame["early"] - 5.0, late=frame["late"] + 1.0) for frame in (total, difference)]
    values = frontend.light_figures(*shifted, 3.0, 20.0, (offset, offset))
    assert values["share_pct"] == pytest.approx(100.0, abs=1e-6)
    assert frontend.light_figures(*shifted, 3.0, 20.0)["share_pct"] < 99.6


def test_bench_figures_pick_the_worse_dark_frame():
    dark = {"early": -2.0, "late": 0.0, "drain": 0.0}
    lit = {}
    for charge in frontend.LIGHT_FC:
        lit[charge] = tuple(dict(frame, early=frame["early"] - 2.0) for frame in ideal_frames(3.0, charge))
    results = {
        (20.0, 0.0): lit[20.0],
        (10.0, 0.0): lit[10.0],
        (0.0, 0.0): (dict(dark, output=0.0), dict(dark, output=-2e-3)),
        (0.0, frontend.FORCED_V): (dict(dark, output=-3e-3), dict(dark, output=0.5e-3)),
    }
    # 3 mV and 2 mV on 1200 fC/V over 40 periods are 0.09 and 0.06 fC a period
    values = frontend.figures(results)
    assert values["dark_total_fc"] == pytest.approx(0.09, rel=1e-6)
    assert values["dark_diff_fc"] == pytest.approx(0.06, rel=1e-6)
    assert values["dark_diff_real_fc"] == pytest.approx(-0.06, rel=1e-6)
    assert values["centroid_shift_10fc_ps"] == pytest.approx(0.0, abs=1e-6)
    assert values["share_pct"] == pytest.approx(100.0, abs=1e-6)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "frontend.txt"
    path.write_text("time v(out_p) v(out_n)\n0 0.9 0.9\n1e-9 0.9\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(path)


def test_controls_follow_the_plan():
    times = frontend.plan(3.0, frontend.CHARACTERISATION_RUN)
    dark, lit = times["pairs"]
    assert lit["difference"] - lit["autozero"] == 80.0
    assert lit["rundown_cycles"] == 200 and dark["rundown_cycles"] == 0
    # the lit pair starts 10 idle and 8 auto-zero cycles after the dark difference frame
    assert lit["total"] - (dark["difference"] + frontend.FRAME + frontend.CYCLE) == 180.0
    assert times["stop"] == lit["difference"] + frontend.FRAME + frontend.CYCLE
    text = frontend.controls(3.0, frontend.CHARACTERISATION_RUN)
    assert text.count("xframe") == 2 and "vrd_en rd_en_source" in text
    assert "light_charge=20f" in text


def test_forced_difference_steps_before_its_pair():
    times = frontend.plan(3.0, frontend.EXTRA_RUN)
    text = frontend.controls(3.0, frontend.EXTRA_RUN)
    line = next(line for line in text.splitlines() if line.startswith("vforce "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert values[0] == pytest.approx(frontend.FORCED_V) and values[-1] == 0.0
    step = float(line.split("pwl(")[1].split()[4].rstrip("n"))
    assert times["pairs"][1]["start"] - 0.1 < step < times["pairs"][1]["total"]


def test_only_the_last_pair_may_be_lit():
    with pytest.raises(frontend.BenchError):
        frontend.plan(3.0, ((20.0, 0.0), (0.0, 0.0)))
