import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dowel import measure, prbs
from dowel.measure import MeasureError
from dowel.wrdata import read_table

CASES = Path(__file__).parent / "cases"
SWING = 0.4


def nrz_wave(delay, end, shifts=None, edge=30e-12, bits=270, seed=1):
    # NRZ of the pattern at +-SWING with linear edges, each transition moved by shifts[k],
    # sampled on an uneven time grid as a simulator would
    levels = SWING * (2 * np.array(prbs.prbs7(bits), dtype=float) - 1)
    points = [(0.0, 0.0), (delay + edge / 2, levels[0])]
    for boundary in range(1, bits):
        if levels[boundary] != levels[boundary - 1]:
            centre = delay + boundary * 1e-9 + (shifts[boundary] if shifts is not None else 0.0)
            points += [(centre - edge / 2, levels[boundary - 1]), (centre + edge / 2, levels[boundary])]
    knots = np.array(points)
    steps = np.random.default_rng(seed).uniform(1e-12, 6e-12, int(end / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end], end)
    return time, np.interp(time, knots[:, 0], knots[:, 1])


def test_clean_eye():
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    found = measure.eye_figures(time, vdiff)
    assert found["bits_correct"] == 254
    assert found["latency"] == pytest.approx(0.55e-9, abs=2e-12)
    assert found["centre_phase"] == pytest.approx(0.5, abs=0.005)
    assert found["dj_ui"] < 0.002
    assert found["centre_margin"] == pytest.approx(SWING, abs=1e-9)


def test_centre_margin_is_the_least_bit_on_its_own_side():
    # one centre of a one is pulled to 0.1 V and one of a zero to -0.25 V; then one bit is made wrong
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    found = measure.eye_figures(time, vdiff)
    centres = found["latency"] + (np.arange(254) + found["centre_phase"]) * 1e-9
    bits = np.array(prbs.prbs7(254))
    one, zero = np.flatnonzero(bits == 1)[40], np.flatnonzero(bits == 0)[90]
    for index, level in ((one, 0.1), (zero, -0.25)):
        near = np.abs(time - centres[index]) < 0.2e-9
        vdiff[near] = level
    assert measure.eye_figures(time, vdiff)["centre_margin"] == pytest.approx(0.1, abs=1e-6)
    vdiff[np.abs(time - centres[zero]) < 0.2e-9] = -0.08
    assert measure.eye_figures(time, vdiff)["centre_margin"] == pytest.approx(0.08, abs=1e-6)
    near = np.abs(time - centres[one]) < 0.2e-9
    vdiff[near] = -0.05
    found = measure.eye_figures(time, vdiff)
    assert found["bits_correct"] == 253
    assert found["centre_margin"] == pytest.approx(-0.05, abs=1e-6)


def test_centre_margin_scales_with_the_swing():
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    assert measure.eye_figures(time, 0.5 * vdiff)["centre_margin"] == pytest.approx(SWING / 2, abs=1e-9)
    assert measure.eye_figures(time, vdiff + 0.1)["centre_margin"] == pytest.approx(SWING - 0.1, abs=1e-9)


@pytest.mark.parametrize("delay", [0.0, 0.37e-9, 1.2e-9, 1.95e-9])
def test_latency_over_the_range(delay):
    time, vdiff = nrz_wave(delay, 256e-9)
    found = measure.eye_figures(time, vdiff)
    assert found["latency"] == pytest.approx(delay, abs=2e-12)
    assert found["bits_correct"] == 254


def test_known_jitter():
    # transitions after a single-bit run come 40 ps late: 0.04 UI peak to peak
    bits = prbs.prbs7(270)
    shifts = np.zeros(270)
    for boundary in range(2, 270):
        if bits[boundary - 1] != bits[boundary - 2]:
            shifts[boundary] = 40e-12
    time, vdiff = nrz_wave(0.55e-9, 256e-9, shifts)
    found = measure.eye_figures(time, vdiff)
    assert found["dj_ui"] == pytest.approx(0.04, abs=0.002)
    assert found["bits_correct"] == 254


def test_jitter_on_both_sides():
    bits = prbs.prbs7(270)
    shifts = np.array([(-60e-12 if k % 2 else 60e-12) if k > 0 and bits[k] != bits[k - 1] else 0.0 for k in range(270)])
    time, vdiff = nrz_wave(0.8e-9, 256e-9, shifts)
    assert measure.eye_figures(time, vdiff)["dj_ui"] == pytest.approx(0.12, abs=0.003)


def test_one_wrong_bit():
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    inside = (time > 100.6e-9) & (time < 101.5e-9)
    vdiff[inside] = -vdiff[inside]
    assert measure.eye_figures(time, vdiff)["bits_correct"] == 253


def test_inverted_output_is_not_accepted():
    # the signed correlation aligns an inverted output a few bits off, so its eye
    # centres fall past the end of the run or decide about half the bits
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    with pytest.raises(MeasureError, match="before the centre of bit 253"):
        measure.eye_figures(time, -vdiff)
    time, vdiff = nrz_wave(0.55e-9, 258e-9)
    assert measure.eye_figures(time, -vdiff)["bits_correct"] < 160


def test_offset_output_still_decides():
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    assert measure.eye_figures(time, vdiff + 0.3)["bits_correct"] == 254
    assert measure.eye_figures(time, vdiff - 0.3)["bits_correct"] == 254


def test_run_too_short_is_an_error():
    time, vdiff = nrz_wave(0.55e-9, 254.0e-9)
    with pytest.raises(MeasureError, match="before the centre of bit 253"):
        measure.eye_figures(time, vdiff)
    time, vdiff = nrz_wave(0.55e-9, 254.1e-9)
    assert measure.eye_figures(time, vdiff)["bits_correct"] == 254


def test_stuck_output_is_an_error():
    time, _ = nrz_wave(0.55e-9, 256e-9)
    with pytest.raises(MeasureError, match="never crosses zero"):
        measure.eye_figures(time, np.full_like(time, 0.3))


def test_run_must_start_at_zero():
    time, vdiff = nrz_wave(0.55e-9, 256e-9)
    with pytest.raises(MeasureError, match="starts at"):
        measure.eye_figures(time[5:], vdiff[5:])


def test_zero_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 1.0, 3.0, 0.0, -2.0])
    assert measure.zero_crossings(time, value) == pytest.approx([0.5, 3.0])


def test_rc_chain_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "eye_rc" / "deck.sp", tmp_path)
    shutil.copy(prbs.OUTPUT, tmp_path)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "Error" not in done.stdout + done.stderr
    table = read_table(tmp_path / "eye.dat", "time")
    found = measure.eye_figures(table.scale, table.real("vdiff"))
    assert found["bits_correct"] == 254
    # four 100 ps poles delay the crossings by a little under 0.4 ns
    assert 0.3e-9 < found["latency"] < 0.4e-9
    assert found["dj_ui"] < 0.01
    with pytest.raises(MeasureError):
        measure.eye_figures(table.scale, -table.real("vdiff"))
