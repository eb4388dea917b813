import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.gbw_advantage import LENGTHS, WIDTHS, at_level, best_width, gain_bandwidth, pair_name
from dowel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(7, math.log10(3e10), 176)


def single_pole(gain, f3db):
    return gain / (1 + 1j * FREQUENCY / f3db)


def butterworth(gain, natural):
    s = 1j * FREQUENCY / natural
    return gain / (1 + math.sqrt(2) * s + s * s)


def test_single_pole_product():
    gain, f3db, product = gain_bandwidth(FREQUENCY, single_pole(3.0, 2e9))
    assert gain == pytest.approx(3.0, rel=0.005)
    assert f3db == pytest.approx(2e9, rel=0.01)
    assert product == pytest.approx(6e9, rel=0.01)


def test_butterworth_cell_product():
    _, f3db, product = gain_bandwidth(FREQUENCY, butterworth(4.0, 3e9))
    assert f3db == pytest.approx(3e9, rel=0.01)
    assert product == pytest.approx(12e9, rel=0.01)


def test_inverting_stage_fails():
    with pytest.raises(MeasureError):
        gain_bandwidth(FREQUENCY, -single_pole(3.0, 2e9))


def test_level_interpolation_in_both_orders():
    assert at_level([1.6, 1.5], [10.0, 8.0], 1.55) == pytest.approx(9.0)
    assert at_level([1.5, 1.6], [8.0, 10.0], 1.55) == pytest.approx(9.0)
    assert at_level([1.64, 1.60, 1.55, 1.50], [4.0, 3.0, 2.0, 1.0], 1.58) == pytest.approx(2.6)


def test_level_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        at_level([1.6, 1.5], [10.0, 8.0], 1.45)
    with pytest.raises(MeasureError):
        at_level([1.6, 1.5], [10.0, 8.0], 1.65)


def test_best_width_in_both_orders():
    assert best_width({24: 5.0, 48: 9.0, 96: 6.0}) == 48
    assert best_width({96: 6.0, 48: 9.0, 24: 5.0}) == 48
    assert best_width({24: 5.0, 36: 7.0, 48: 6.0, 96: 5.5}) == 36


def test_best_width_on_the_edge_fails():
    with pytest.raises(MeasureError):
        best_width({24: 5.0, 48: 6.0, 96: 9.0})
    with pytest.raises(MeasureError):
        best_width({24: 9.0, 48: 6.0, 96: 5.0})


def write_run(folder, cell_gain, cell_f3db, cell_level, pair_products, levels):
    """A run folder as the deck writes it: every pair single-pole, its product set by its width."""
    columns = {"cell": butterworth(cell_gain, cell_f3db)}
    lines = [f"cell_out_cm {cell_level}"]
    for i, width in enumerate(WIDTHS):
        for j, _ in enumerate(LENGTHS):
            gain = 2.0 + 0.5 * j
            columns[pair_name(i, j)] = single_pole(gain, pair_products[width] / gain)
            lines.append(f"{pair_name(i, j)}_out_cm {levels[j]}")
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")
    header = "frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.7e}"] + [f"{v.real:.7e} {v.imag:.7e}" for v in (columns[n][k] for n in columns)])
            for k, f in enumerate(FREQUENCY)]
    (folder / "gbw.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.gbw_advantage"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(output):
    return {name.strip(): float(number) for name, number in (line.split("=") for line in output.splitlines())}


PRODUCTS = {24: 6e9, 36: 8e9, 48: 9e9, 64: 8.5e9, 96: 7e9}
LEVELS = [1.64, 1.60, 1.56, 1.52, 1.48]


def test_ratio_of_a_known_run(tmp_path):
    write_run(tmp_path, 4.0, 3e9, 1.58, PRODUCTS, LEVELS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["cell_gbw_ghz"] == pytest.approx(12.0, rel=0.01)
    assert figures["pair_width_um"] == 48
    assert figures["pair_gbw_ghz"] == pytest.approx(9.0, rel=0.01)
    assert figures["pair_gain"] == pytest.approx(2.75, rel=0.01)
    assert figures["pair_load_length_um"] == pytest.approx((LENGTHS[1] + LENGTHS[2]) / 2, rel=0.01)
    assert figures["gbw_ratio"] == pytest.approx(12.0 / 9.0, rel=0.015)


def test_slow_cell_gives_a_ratio_below_one(tmp_path):
    write_run(tmp_path, 2.0, 3e9, 1.58, PRODUCTS, LEVELS)
    figures = figures_of(run_post(tmp_path).stdout)
    assert figures["gbw_ratio"] == pytest.approx(6.0 / 9.0, rel=0.015)


def test_cell_level_outside_the_loads_fails(tmp_path):
    write_run(tmp_path, 4.0, 3e9, 1.40, PRODUCTS, LEVELS)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "cell's 1.4000 V" in done.stderr


def test_missing_pair_fails(tmp_path):
    write_run(tmp_path, 4.0, 3e9, 1.58, PRODUCTS, LEVELS)
    levels = (tmp_path / "levels.txt").read_text().splitlines()
    (tmp_path / "levels.txt").write_text("\n".join(levels[:-1]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_garbled_response_fails(tmp_path):
    write_run(tmp_path, 4.0, 3e9, 1.58, PRODUCTS, LEVELS)
    text = (tmp_path / "gbw.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    (tmp_path / "gbw.txt").write_text("\n".join(text) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_deck_is_current():
    done = subprocess.run([sys.executable, "-m", "benches.gbw_advantage", "deck"], cwd=ROOT, capture_output=True,
                          text=True, check=True)
    assert done.stdout == (ROOT / "benches" / "gbw_advantage.sp").read_text()
