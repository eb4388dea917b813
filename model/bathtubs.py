"""Bathtubs of the model over PRBS7 and PRBS15 at each corner, from the model bench's run folders.

    python3 -m model.bathtubs [--receiver receiver_2g] [--run NAME] PNG TEXT CORNER=FOLDER ...
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from dowel.measure import MeasureError
from dowel.wrdata import DataError
from model import ber, bench, fit
from model.ber import PATTERNS
from model.fit import FitError
from model.receiver import SAMPLES_PER_BIT, jitter_ui
from model.variants import RECEIVER, VARIANTS

AMPLITUDE = 20e-6
# Dashed curves near the sensitivity with the threshold in the middle, where the bathtub has walls worth seeing
NEAR_SENSITIVITY = {"receiver": 5e-6, "receiver_2g": 10e-6}
PLOTTED_PATTERNS = {"receiver": ("PRBS15",), "receiver_2g": ("PRBS7", "PRBS15")}
PLOTTED_UI = 0.6
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def corner_figures(folder, variant=RECEIVER):
    receiver = fit.receiver(folder, variant)
    found, noise_freq, density = bench.transistors(folder)
    sigma = receiver.output_noise(noise_freq, density, *variant.noise_band)
    figures = {"model_bandwidth_mhz": receiver.bandwidth_mhz(), "transistor_bandwidth_mhz": found["bandwidth_mhz"],
               "output_noise_mv": sigma * 1e3,
               "input_noise_ua": sigma / abs(receiver.transimpedance(np.array([30e6]))[0]) * 1e6}
    curves = {}
    threshold = bench.INPUT_OFFSET * receiver.midband()
    for name, bits in PATTERNS.items():
        eye = receiver.unit_eye(bits)
        figures[f"{name}_sensitivity_uapp"] = ber.sensitivity(eye, sigma) * 1e6
        figures[f"{name}_sensitivity_offset_uapp"] = max(ber.sensitivity(eye, sigma, sign * threshold)
                                                         for sign in (1, -1)) * 1e6
        best, curve = ber.best_delay(eye, sigma, AMPLITUDE)
        edges = ber.opening_edges(curve, best)
        if edges is None:
            raise MeasureError(f"{name}: the eye at {AMPLITUDE * 1e6:.0f} uApp does not reach the target ratio")
        figures[f"{name}_opening_ui"] = (edges[1] - edges[0]) / SAMPLES_PER_BIT
        # plotted about the middle of the opening at 20 uApp
        centre = (edges[0] + edges[1]) / 2
        window = np.arange(int(round(centre - PLOTTED_UI * SAMPLES_PER_BIT)),
                           int(round(centre + PLOTTED_UI * SAMPLES_PER_BIT)) + 1)
        if window[0] < 0 or window[-1] >= len(curve):
            raise MeasureError(f"{name}: the eye lies too near the end of the searched delays to be plotted")
        for amplitude in (AMPLITUDE, NEAR_SENSITIVITY[variant.name]):
            curve = ber.log_bathtub(ber.margins(eye, amplitude), sigma)
            curves[name, amplitude] = ((window - centre) / SAMPLES_PER_BIT, curve[window] / math.log(10))
    time, output = receiver.limited_waveform(PATTERNS["PRBS7"], AMPLITUDE)
    figures["PRBS7_limited_jitter_ui"] = jitter_ui(time, output, receiver.unit_interval)
    figures["limited_swing_v"] = float(np.max(np.abs(output)))
    return figures, curves


def plot(path, curves, variant=RECEIVER, run=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    patterns = PLOTTED_PATTERNS[variant.name]
    figure, panels = pyplot.subplots(1, len(patterns), figsize=(8 * len(patterns), 5), dpi=100, squeeze=False)
    for axes, pattern in zip(panels[0], patterns):
        for corner, found in curves.items():
            for amplitude, style in ((AMPLITUDE, "-"), (NEAR_SENSITIVITY[variant.name], "--")):
                phase, log_ber = found[pattern, amplitude]
                axes.plot(phase, log_ber, style, color=COLOURS.get(corner, "black"),
                          label=f"{corner}, {amplitude * 1e6:.0f} uApp")
        axes.axhline(-12, color="grey", linewidth=0.8)
        axes.set_ylim(-18, 0)
        axes.set_xlim(-PLOTTED_UI, PLOTTED_UI)
        axes.set_xlabel("sampling phase from the middle of the eye at 20 uApp and 1e-12 (UI)")
        axes.set_ylabel("log10 bit error ratio")
        axes.set_title(f"Model bathtubs, {pattern} at {variant.bit_rate / 1e9:.0f} Gb/s, noise from .noise")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8, loc="lower center", ncol=3)
    if run:
        figure.suptitle(f"Model, from {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bathtubs")
    parser.add_argument("--receiver", default=RECEIVER.name, choices=sorted(VARIANTS),
                        help="the top cell that the runs are of")
    parser.add_argument("--run", help="the runs' name for the plot, for example the command and commit")
    parser.add_argument("png", type=Path)
    parser.add_argument("text", type=Path)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of the model bench")
    arguments = parser.parse_args(argv)
    variant = VARIANTS[arguments.receiver]

    lines = [f"# Generated by python3 -m model.bathtubs (model/bathtubs.py) from the model bench's runs of "
             f"{variant.name}" + (f", {arguments.run}" if arguments.run else "")]
    curves = {}
    try:
        for run in arguments.runs:
            corner, _, folder = run.partition("=")
            if not folder:
                raise DataError(f"{run!r} is not CORNER=FOLDER")
            figures, curves[corner] = corner_figures(Path(folder), variant)
            lines += [f"{corner} {name} = {value:.4g}" for name, value in figures.items()]
    except (DataError, MeasureError, FitError) as error:
        print(f"Error: model.bathtubs: {error}", file=sys.stderr)
        return 1
    arguments.text.parent.mkdir(parents=True, exist_ok=True)
    arguments.text.write_text("\n".join(lines) + "\n")
    plot(arguments.png, curves, variant, arguments.run)
    print("\n".join(lines[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
