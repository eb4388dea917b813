"""Curves of the datasheet from named runs: python3 doc/datasheet_plots.py COMMAND ... (see main)"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dowel import measure  # noqa: E402
from dowel.post import read_bits  # noqa: E402
from dowel.wrdata import DataError, read_table  # noqa: E402

CORNER_STYLES = {"tt": ("tab:blue", "tt, 1.8 V, 27 C"),
                 "ss_hot": ("tab:red", "ss_hot, 1.71 V, 100 C"),
                 "ff_cold": ("tab:green", "ff_cold, 1.89 V, 0 C")}
FIGURE_SIZE = (8, 5)
DPI = 100

TEST_MODE_DECK = ROOT / "benches" / "test_mode.sp"
NO_LIGHT = "ipd 0 pd dc 0\n"
INJECTION = ("* Characterisation: iinj draws input_offset from the photodiode node, so the part's open-loop\n"
             "* offset, found by the same DC sweep, moves up by input_offset.\n"
             ".param input_offset=0\n"
             "iinj pd 0 dc {input_offset}\n")


class PlotError(Exception):
    pass


# Test-mode characterisation deck

def sweep_deck(text):
    if text.count(NO_LIGHT) != 1:
        raise PlotError(f"{TEST_MODE_DECK} no longer holds exactly one line {NO_LIGHT.strip()!r}")
    title, rest = text.split("\n", 1)
    title = ("* Test-mode code against an injected offset, written by doc/datasheet_plots.py deck "
             "from benches/test_mode.sp")
    return title + "\n" + rest.replace(NO_LIGHT, NO_LIGHT + INJECTION)


# Run folders

def corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of the bench {bench} at {corner}")
    return folder


def transimpedance(spec, corner):
    table = read_table(corner_folder(spec, "ac", corner) / "ac.dat", "frequency")
    return table.scale, table.complex("z")


def input_noise(spec, corner):
    folder = corner_folder(spec, "noise", corner)
    noise = read_table(folder / "noise.dat", "frequency")
    ac = read_table(folder / "ac.dat", "frequency")
    density = noise.real("onoise_spectrum")
    if np.any(density < 0):
        raise PlotError(f"{folder}: negative output noise density")
    magnitude = measure.positive_magnitude(ac.scale, ac.complex("z"), "the transimpedance")
    z = np.exp(np.interp(np.log(noise.scale), np.log(ac.scale), np.log(magnitude)))
    return noise.scale, density / z


def test_mode_points(spec, bench="test_mode_sweep"):
    folders = sorted(path for path in (Path(spec) / bench).glob("tt*") if path.is_dir())
    if not folders:
        raise PlotError(f"{Path(spec) / bench}: no runs at tt")
    points = []
    for folder in folders:
        sweep = read_table(folder / "sweep.dat", "i-sweep")
        offset = measure.trip_point(sweep.scale, sweep.real("vdiff")) * 1e6
        code = measure.signed_code(read_bits(folder / "code.txt"))
        points.append((offset, code))
    return sorted(points)


def ideal_code(offset_ua):
    return math.floor(offset_ua / measure.DAC_STEP_UA)


# Plots

def new_figure(rows=1, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return plt, figure, axes


def finish(plt, figure, run, target):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def plot_transimpedance(spec, run, target, corners):
    plt, figure, axes = new_figure()
    for corner in corners:
        freq, z = transimpedance(spec, corner)
        found = measure.ac_figures(freq, z)
        color, label = CORNER_STYLES[corner]
        axes.semilogx(freq, 20 * np.log10(np.abs(z)), color=color,
                      label=f"{label}: {found['transimpedance_dbohm']:.1f} dBOhm, "
                            f"{found['lf_cutoff_mhz']:.2f} to {found['bandwidth_mhz']:.0f} MHz")
    axes.axhline(80, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e3, 1e10)
    axes.set_ylim(40, 110)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|OUTP - OUTN| / I_IN (dBOhm)")
    axes.set_title("Differential transimpedance, offset loop closed, 10 uA mean", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    finish(plt, figure, run, target)


def plot_input_noise(spec, run, target, corners):
    from matplotlib.ticker import ScalarFormatter

    plt, figure, axes = new_figure()
    for corner in corners:
        freq, density = input_noise(spec, corner)
        folder = corner_folder(spec, "noise", corner)
        ac = read_table(folder / "ac.dat", "frequency")
        total = measure.input_noise_ua(freq, read_table(folder / "noise.dat", "frequency").real("onoise_spectrum"),
                                       ac.scale, ac.complex("z"))
        inside = (freq >= measure.NOISE_LOW) & (freq <= measure.NOISE_HIGH)
        color, label = CORNER_STYLES[corner]
        axes.loglog(freq[inside], density[inside] * 1e12, color=color,
                    label=f"{label}: {total:.3f} uA rms from 1 MHz to 2 GHz")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.set_title("Output noise density over |Z(f)| of the same deck (.noise), 10 uA mean", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(plt, figure, run, target)


def plot_test_mode_code(spec, run, target):
    points = test_mode_points(spec)
    offsets = np.array([offset for offset, _ in points])
    readings = np.array([measure.DAC_STEP_UA * (code + 0.5) for _, code in points])
    plt, figure, (upper, lower) = new_figure(2, heights=(3, 2))

    grid = np.linspace(math.floor(offsets.min()) - 0.5, math.ceil(offsets.max()) + 0.5, 2001)
    ideal = np.array([measure.DAC_STEP_UA * (ideal_code(value) + 0.5) for value in grid])
    upper.plot(grid, ideal, color="0.6", linewidth=0.8, label="ideal reading 0.5 (c + 0.5) uA")
    upper.plot(offsets, readings, "o", color="tab:blue", markersize=3.5, label="search at tt, TCK 5 MHz")
    upper.set_ylabel("reading (uA)")
    upper.set_title("Test-mode reading against the open-loop offset from the DC sweep", fontsize=10)
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)

    lower.plot(offsets, readings - offsets, "o", color="tab:blue", markersize=3.5)
    for level in (-1.5, 1.5):
        lower.axhline(level, color="tab:red", linestyle="--", linewidth=0.8,
                      label="specification, 1.5 uA" if level > 0 else None)
    for level in (-0.25, 0.25):
        lower.axhline(level, color="0.6", linewidth=0.8, label="quantisation, 0.25 uA" if level > 0 else None)
    lower.legend(fontsize=7, loc="lower right", ncol=2)
    lower.set_ylim(-2, 2)
    lower.set_xlabel("open-loop offset (uA)")
    lower.set_ylabel("reading - offset (uA)")
    lower.grid(True, linewidth=0.3)
    finish(plt, figure, run, target)
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the test-mode characterisation deck")
    deck.add_argument("target", type=Path)
    for name in ("transimpedance", "input-noise", "test-mode-code"):
        command = commands.add_parser(name)
        command.add_argument("spec", type=Path, help="the run's spec folder")
        command.add_argument("run", help="the run's name, printed on the plot")
        command.add_argument("target", type=Path)
        if name != "test-mode-code":
            command.add_argument("--corner", action="append", choices=sorted(CORNER_STYLES), required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "deck":
            arguments.target.parent.mkdir(parents=True, exist_ok=True)
            arguments.target.write_text(sweep_deck(TEST_MODE_DECK.read_text()))
        elif arguments.command == "transimpedance":
            plot_transimpedance(arguments.spec, arguments.run, arguments.target, arguments.corner)
        elif arguments.command == "input-noise":
            plot_input_noise(arguments.spec, arguments.run, arguments.target, arguments.corner)
        else:
            for offset, code in plot_test_mode_code(arguments.spec, arguments.run, arguments.target):
                print(f"offset {offset:+.3f} uA: code {code:+d}, reading {measure.DAC_STEP_UA * (code + 0.5):+.2f} uA")
    except (PlotError, DataError, measure.MeasureError, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
