import math

import numpy as np
import pytest

from dowel import measure, prbs
from dowel.wrdata import read_table
from test_post import CASES, post, stability_folder


def write_eye(folder, unit, end, delay=0.3e-9):
    bits = np.array(prbs.prbs7(270), dtype=float)
    time = np.arange(0, end + 1e-15, 1e-12)
    level = np.interp(time - delay, (np.arange(270) + 0.5) * unit, 2 * bits - 1)
    vdiff = 0.3 * np.tanh(3 * level)
    with open(folder / "eye.dat", "w") as handle:
        handle.write(" time           vdiff         \n")
        for moment, value in zip(time, vdiff):
            handle.write(f" {moment:.7e} {value: .7e} \n")


def write_white(folder, density, transimpedance):
    freq = np.logspace(6, 10.3, 87)
    with open(folder / "noise.dat", "w") as handle:
        handle.write(" frequency      onoise_spectrum\n")
        for value in freq:
            handle.write(f" {value:.7e}  {math.sqrt(density):.7e} \n")
    with open(folder / "ac.dat", "w") as handle:
        handle.write(" frequency      z              z             \n")
        for value in np.logspace(3, 10.3, 147):
            handle.write(f" {value:.7e}  {transimpedance:.7e}  0.0000000e+00 \n")


def test_eye_at_2_gbps(tmp_path):
    write_eye(tmp_path, 0.5e-9, 128e-9)
    done, figures = post("eye_2g", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["bits_correct"] == 254
    assert figures["dj_ui"] < 0.02
    assert "latency 0.3" in done.stderr


def test_eye_at_2_gbps_is_not_read_at_1_gbps(tmp_path):
    # the 1 Gb/s reading of the same run lands on the wrong bits or runs out of time
    write_eye(tmp_path, 0.5e-9, 128e-9)
    done, figures = post("eye", tmp_path)
    assert done.returncode == 1 or figures["bits_correct"] < 254


def test_eye_at_2_gbps_too_short(tmp_path):
    write_eye(tmp_path, 0.5e-9, 127e-9)
    done, figures = post("eye_2g", tmp_path)
    assert done.returncode == 1 and figures == {}
    assert "bit 253" in done.stderr


def test_noise_band_reaches_4_ghz(tmp_path):
    write_white(tmp_path, 1e-16, 1000.0)
    done, figures = post("noise_2g", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["input_noise_ua"] == pytest.approx(math.sqrt(1e-16 * (4e9 - 1e6)) / 1000 * 1e6, rel=1e-4)
    done, narrow = post("noise", tmp_path)
    assert narrow["input_noise_ua"] == pytest.approx(math.sqrt(1e-16 * (2e9 - 1e6)) / 1000 * 1e6, rel=1e-4)


def test_noise_2g_needs_the_sweep_to_4_ghz(tmp_path):
    write_white(tmp_path, 1e-16, 1000.0)
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 3.5e9]
    (tmp_path / "noise.dat").write_text("\n".join(lines[:1] + kept) + "\n")
    done, figures = post("noise_2g", tmp_path)
    assert done.returncode == 1 and figures == {}


def four_cells(folder, fourth):
    # the Sallen-Key case's three cells, and a fourth that is the first scaled by a resonance of its own
    table = read_table(CASES / "cells_sallen_key" / "cells.dat", "frequency")
    freq = table.scale
    columns = {name: table.complex(name) for name in ("h1", "h2", "h3")}
    s = 2j * np.pi * freq / 2e9
    columns["h4"] = 1 / (s ** 2 + s / fourth + 1)
    with open(folder / "cells.dat", "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in columns) + "\n")
        for index, value in enumerate(freq):
            parts = [f"{value:.7e}"]
            for response in columns.values():
                parts += [f"{response[index].real:.7e}", f"{response[index].imag:.7e}"]
            handle.write(" " + "  ".join(parts) + "\n")
    return freq, columns


@pytest.mark.parametrize("quality", [2.0, 0.6])
def test_stability_2g_reads_the_fourth_cell(tmp_path, quality):
    stability_folder(tmp_path)
    freq, columns = four_cells(tmp_path, quality)
    expected, worst = measure.worst_peaking_db(freq, columns)
    done, figures = post("stability_2g", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["gain_cell_peaking_db"] == pytest.approx(expected, abs=0.01)
    assert (worst == "h4") == (quality == 2.0)
    if quality == 2.0:
        assert figures["gain_cell_peaking_db"] == pytest.approx(20 * math.log10(2.0 / math.sqrt(1 - 1 / 16)), abs=0.1)


def test_stability_2g_needs_four_cells(tmp_path):
    stability_folder(tmp_path)
    done, figures = post("stability_2g", tmp_path)
    assert done.returncode == 1 and figures == {}
    assert "h4" in done.stderr


def test_eye_plot_folds_at_the_2_gbps_interval(tmp_path):
    from dowel import eyeplot
    write_eye(tmp_path, 0.5e-9, 128e-9)
    table = read_table(tmp_path / "eye.dat", "time")
    traces = eyeplot.fold(table.scale, table.real("vdiff"), 0.3e-9, unit=0.5e-9)
    assert 250 <= len(traces) <= 256
    assert all(phase.min() >= 0 and phase.max() <= 2 + 1e-9 for phase, _ in traces)
    # a trace starts half a UI before a boundary, so its middle UI holds one whole bit
    phase, value = traces[100]
    assert abs(np.interp(1.0, phase, value)) == pytest.approx(0.3, abs=0.01)
    eyeplot.plot(tmp_path, tmp_path / "eye.png", 0.5e-9)
    assert (tmp_path / "eye.png").stat().st_size > 1000
