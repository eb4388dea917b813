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
    share = np.clip((time * 1e6 - los.RAMP_START_US) / 0.8, 0, 1)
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
    figures, _ = los.step_figures(*step_run(0.1, 0.15))
    assert figures["los_time"] == pytest.approx(0.15, abs=0.002)


def test_hold_counts_every_edge_after_acquisition():
    figures, _ = los.step_figures(*step_run(0.05, 0.1, extra=[(0.3, 0.32), (0.95, 0.97)]))
    assert figures["los_hold"] == 2
    assert figures["los_time"] == pytest.approx(0.97 - los.STEP_IN_US, abs=0.002)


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


def pwl_points(text, name):
    body = text.split(f"{name} ")[1].split(")")[0]
    fields = body.replace("+", " ").split()[3:]
    return [(float(fields[index][:-1]), float(fields[index + 1][:-1])) for index in range(0, len(fields), 2)]


def test_ramps_keep_the_working_mean():
    for text in (los.ramp_text(), los.assert_text()):
        assert "bphoto 0 pd i = 10u + v(envelope) * (v(pattern) - 0.5)" in text


def segment_rate(segment):
    start, end, span = segment
    return abs(20 * math.log10(end / start)) / span


def test_assert_ramp_holds_then_falls_at_four_times_the_slow_rate():
    points = pwl_points(los.assert_text(), "venvelope")
    times, amplitudes = np.array(points).T
    assert amplitudes[0] == 16 and np.interp(0.049, times, amplitudes) == pytest.approx(16)
    assert np.interp(los.RAMP_START_US, times, amplitudes) == pytest.approx(13)
    assert times[-1] == pytest.approx(los.ramp_end_us(los.ASSERT_SEGMENTS)) and amplitudes[-1] == pytest.approx(3.5)
    assert segment_rate(los.ASSERT_SEGMENTS[0]) == pytest.approx(4 * segment_rate(los.FALL_SEGMENTS[1]), rel=0.05)
    # exponential: the middle of the ramp is the geometric mean
    middle = los.RAMP_START_US + los.ASSERT_SEGMENTS[0][2] / 2
    assert np.interp(middle, times, amplitudes) == pytest.approx(math.sqrt(13 * 3.5), rel=0.01)


def test_threshold_ramps_are_slow_across_the_thresholds():
    # both directions cross the band of the thresholds at the same 9 dB/us, and every piece joins the next
    assert segment_rate(los.FALL_SEGMENTS[1]) == pytest.approx(9, rel=0.02)
    assert segment_rate(los.RISE_SEGMENTS[1]) == pytest.approx(9, rel=0.02)
    for segments in (los.FALL_SEGMENTS, los.RISE_SEGMENTS):
        for before, after in zip(segments, segments[1:]):
            assert before[1] == after[0]
    for name, segments in (("vfall", los.FALL_SEGMENTS), ("vrise", los.RISE_SEGMENTS)):
        times, amplitudes = np.array(pwl_points(los.ramp_text(), name)).T
        assert times[-1] == pytest.approx(los.ramp_end_us(segments))
        slow_start = los.RAMP_START_US + segments[0][2]
        assert np.interp(slow_start, times, amplitudes) == pytest.approx(segments[1][0])
        middle = slow_start + segments[1][2] / 2
        assert np.interp(middle, times, amplitudes) == pytest.approx(math.sqrt(segments[1][0] * segments[1][1]),
                                                                    rel=0.01)


def test_decks_run_past_their_ramps():
    text = (los.BENCHES / "los_threshold.sp").read_text()
    fall, rise = [float(line.split()[2][:-1]) for line in text.splitlines() if line.startswith("tran ")]
    assert fall >= los.ramp_end_us(los.FALL_SEGMENTS) and rise >= los.ramp_end_us(los.RISE_SEGMENTS)
    text = (los.BENCHES / "los_assert.sp").read_text()
    (only,) = [float(line.split()[2][:-1]) for line in text.splitlines() if line.startswith("tran ")]
    assert only >= los.ramp_end_us(los.ASSERT_SEGMENTS)


def test_generated_assert_source_is_current():
    assert los.ASSERT_OUTPUT.read_text() == los.assert_text()
