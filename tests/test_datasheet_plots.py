import importlib.util
import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def load_script():
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PLOTS = load_script()


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def noise_run(tmp_path, corner="tt"):
    folder = tmp_path / "noise" / corner
    folder.mkdir(parents=True)
    for name in ("noise.dat", "ac.dat"):
        shutil.copy(CASES / "noise_rc" / name, folder / name)
    return tmp_path


# Characterisation deck

def test_deck_adds_the_injection_once_and_keeps_the_bench():
    bench = PLOTS.TEST_MODE_DECK.read_text()
    deck = PLOTS.sweep_deck(bench)
    assert deck.count("iinj pd 0 dc {input_offset}") == 1
    assert deck.count(".param input_offset=0") == 1
    assert deck.splitlines()[0].startswith("* ")
    assert deck.split("\n", 1)[1].replace(PLOTS.INJECTION, "") == bench.split("\n", 1)[1]
    assert deck.index(PLOTS.INJECTION) == deck.index(PLOTS.NO_LIGHT) + len(PLOTS.NO_LIGHT)


@pytest.mark.parametrize("text", ["* title\nipd 0 pd dc 10u\n", "* title\nipd 0 pd dc 0\nipd 0 pd dc 0\n"])
def test_deck_without_exactly_one_dark_source_fails(text):
    with pytest.raises(PLOTS.PlotError, match="exactly one"):
        PLOTS.sweep_deck(text)


# Input noise

def test_resistor_noise_refers_to_its_own_current_noise(tmp_path):
    # r1 alone: onoise / |z| is the current noise of r1 at every frequency, sqrt(4 k T / R)
    freq, density = PLOTS.input_noise(noise_run(tmp_path), "tt")
    assert freq[0] == pytest.approx(1e5)
    assert density == pytest.approx(np.full(len(freq), math.sqrt(4 * BOLTZMANN * KELVIN / 10e3)), rel=2e-3)


def test_noise_plot_is_written_at_its_size(tmp_path):
    target = tmp_path / "noise.png"
    PLOTS.plot_input_noise(noise_run(tmp_path), "test run", target, ["tt"])
    assert png_size(target) == (800, 500)
    assert target.stat().st_size < 100_000


def test_missing_corner_fails(tmp_path):
    with pytest.raises(PLOTS.PlotError, match="ss_hot"):
        PLOTS.input_noise(noise_run(tmp_path), "ss_hot")


def test_negative_density_fails(tmp_path):
    run = noise_run(tmp_path)
    path = run / "noise" / "tt" / "noise.dat"
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    lines[3] = f" {fields[0]}  -{fields[1]}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PLOTS.PlotError, match="negative"):
        PLOTS.input_noise(run, "tt")


# Test-mode code

@pytest.mark.parametrize("offset, code", [(3.3, 6), (3.0, 6), (2.99, 5), (-0.1, -1), (-1.2, -3), (0.0, 0)])
def test_ideal_code_is_the_largest_code_below_the_offset(offset, code):
    assert PLOTS.ideal_code(offset) == code


def test_points_read_offset_and_signed_code():
    points = PLOTS.test_mode_points(CASES / "datasheet_test_mode")
    assert [code for _, code in points] == [-3, 6]
    assert [offset for offset, _ in points] == pytest.approx([-1.2, 3.3], abs=1e-9)


def test_code_plot_is_written_at_its_size(tmp_path):
    target = tmp_path / "code.png"
    PLOTS.plot_test_mode_code(CASES / "datasheet_test_mode", "test run", target)
    assert png_size(target) == (800, 500)


def test_no_runs_fail(tmp_path):
    with pytest.raises(PLOTS.PlotError, match="no runs"):
        PLOTS.test_mode_points(tmp_path)


def test_garbled_code_fails(tmp_path):
    shutil.copytree(CASES / "datasheet_test_mode", tmp_path, dirs_exist_ok=True)
    (tmp_path / "test_mode_sweep" / "tt_input_offset_3.3u" / "code.txt").write_text("0 0 0 1 0.5 0\n")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_plots.py"), "test-mode-code", str(tmp_path),
                           "test run", str(tmp_path / "code.png")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "level between" in done.stderr
    assert not (tmp_path / "code.png").exists()
