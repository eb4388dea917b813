import math

import numpy as np
import pytest

from dowel import los
from dowel.measure import MeasureError

VDD = 1.8
STEP = 1e-9


def ramp(start_ua, end_ua, edge_ua, direction, end_us=0.85):
    # LOS moves where the exponential ramp passes edge_ua
    time = np.arange(0, end_us * 1e-6 + STEP / 2, STEP)
    share = np.clip((time * 1e6 - los.RAMP_START_US) / los.RAMP_US, 0, 1)
    envelope = start_ua * (end_ua / start_ua) ** share * 1e-6
    past = (envelope < edge_ua * 1e-6) if direction > 0 else (envelope > edge_ua * 1e-6)
    high = past if direction > 0 else ~past
    return time, np.where(high, VDD, 0.0), envelope, np.full_like(time, VDD)


def fall(edge_ua=7.0):
    return ramp(*los.FALL_UA, edge_ua, 1)


def rise(edge_ua=10.0):
    return ramp(*los.RISE_UA, edge_ua, -1)


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert los.crossings(time, value, 1.0) == [(0.5, 1), (2.5, -1)]


def test_known_thresholds():
    figures, _ = los.threshold_figures(fall(7.0), rise(10.0))
    assert figures["los_assert"] == pytest.approx(7.0, rel=0.01)
    assert figures["los_deassert"] == pytest.approx(10.0, rel=0.01)
    assert figures["los_hysteresis"] == pytest.approx(20 * math.log10(10 / 7), abs=0.1)


def test_thresholds_follow_the_envelope_scale():
    time, level, envelope, supply = fall(7.0)
    doubled, _ = los.ramp_crossing(time, level, 2 * envelope, supply, 1)
    assert doubled == pytest.approx(14.0, rel=0.01)


def test_refuses_an_edge_of_the_wrong_sense():
    time, level, envelope, supply = fall(7.0)
    with pytest.raises(MeasureError, match="low at the start"):
        los.ramp_crossing(time, level, envelope, supply, -1)
    with pytest.raises(MeasureError, match="did not rise"):
        los.ramp_crossing(time, np.zeros_like(time), envelope, supply, 1)
    with pytest.raises(MeasureError, match="high at the start"):
        los.ramp_crossing(time, np.full_like(time, VDD), envelope, supply, 1)


def step_run(settle_in_us, settle_out_us, extra=()):
    time = np.arange(0, los.STEP_END_US * 1e-6 + STEP / 2, STEP)
    us = time * 1e6
    light = (us > los.STEP_IN_US + settle_in_us) & (us <= los.STEP_OUT_US + settle_out_us)
    level = np.where(light, 0.0, VDD)
    for start, end in extra:
        level[(us > start) & (us <= end)] = VDD
    return time, level, np.full_like(time, VDD)


def test_known_step_times_in_both_orders():
    figures, _ = los.step_figures(*step_run(0.3, 0.1))
    assert figures["los_time"] == pytest.approx(0.3, abs=0.002)
    assert figures["los_hold"] == 0
    figures, _ = los.step_figures(*step_run(0.1, 0.3))
    assert figures["los_time"] == pytest.approx(0.3, abs=0.002)


def test_hold_counts_every_edge_after_acquisition():
    figures, _ = los.step_figures(*step_run(0.05, 0.1, extra=[(0.5, 0.52), (1.8, 1.84)]))
    assert figures["los_hold"] == 2
    assert figures["los_time"] == pytest.approx(1.84 - los.STEP_IN_US, abs=0.002)


def test_refuses_unsettled_and_wrong_states():
    with pytest.raises(MeasureError, match="before the end of the dark"):
        los.step_figures(*step_run(0.1, los.STEP_END_US - los.STEP_OUT_US - 0.2))
    time, level, supply = step_run(0.1, 0.1)
    with pytest.raises(MeasureError, match="high at the end of the light"):
        los.step_figures(time, np.full_like(time, VDD), supply)
    with pytest.raises(MeasureError, match="low in the dark"):
        los.step_figures(time, np.zeros_like(time), supply)
    with pytest.raises(MeasureError, match="ends at"):
        los.step_figures(time[: len(time) // 2], level[: len(time) // 2], supply[: len(time) // 2])


def write_ramp(path, run):
    time, level, envelope, supply = run
    rows = "\n".join(f"{t:.9e} {v:.6e} {e:.6e} {s:.6e}" for t, v, e, s in zip(time, level, envelope, supply))
    path.write_text("time v(los) v(envelope) v(vdd)\n" + rows + "\n")


def test_main_prints_figures_from_a_run(tmp_path, capsys):
    write_ramp(tmp_path / "fall.dat", fall(7.0))
    write_ramp(tmp_path / "rise.dat", rise(10.0))
    assert los.main(["threshold", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["los_assert"]) == pytest.approx(7.0, rel=0.01)
    assert float(printed["los_hysteresis"]) == pytest.approx(20 * math.log10(10 / 7), abs=0.1)


def test_main_fails_on_a_missing_or_garbled_run(tmp_path, capsys):
    write_ramp(tmp_path / "fall.dat", fall(7.0))
    assert los.main(["threshold", "--dir", str(tmp_path)]) == 1
    (tmp_path / "rise.dat").write_text("time v(los) v(envelope) v(vdd)\n0 1.8 4e-06\n")
    assert los.main(["threshold", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_generated_sources_are_current():
    assert los.RAMP_OUTPUT.read_text() == los.ramp_text()
    assert los.STEP_OUTPUT.read_text() == los.step_text()


def test_hold_pattern_is_balanced_with_both_runs():
    bits = los.hold_bits()
    assert len(bits) == 398 and sum(bits) == 200
    text = "".join(map(str, bits))
    assert "1" * 72 in text and "0" * 72 in text and "1" * 73 not in text and "0" * 73 not in text
