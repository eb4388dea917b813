"""Eye diagram of an eye-bench run: python3 -m dowel.eyeplot RUN_FOLDER OUT.png [--rate-gbps 2]"""

import argparse
from pathlib import Path

import numpy as np

from dowel import measure
from dowel.wrdata import read_table


def fold(time, vdiff, latency, unit=measure.UNIT_INTERVAL, window=2):
    # two UI per trace, starting half a UI before a bit boundary delayed by the latency
    start = latency - unit / 2
    traces = []
    first = int(np.ceil((time[0] - start) / unit))
    last = int(np.floor((time[-1] - start) / unit)) - window
    for index in range(max(first, 1), last):
        begin = start + index * unit
        inside = (time >= begin) & (time <= begin + window * unit)
        traces.append(((time[inside] - begin) / unit, vdiff[inside]))
    return traces


def plot(folder, target, unit=measure.UNIT_INTERVAL):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(Path(folder) / "eye.dat", "time")
    found = measure.eye_figures(table.scale, table.real("vdiff"), unit=unit)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for phase, value in fold(table.scale, table.real("vdiff"), found["latency"], unit):
        axes.plot(phase, value * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"PRBS7, {1e-9 / unit:g} Gb/s, 20 uApp: {found['bits_correct']} of 254 bits, "
                   f"DJ {found['dj_ui']:.3f} UI",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--rate-gbps", type=float, default=1.0)
    arguments = parser.parse_args()
    plot(arguments.run_folder, arguments.output, 1e-9 / arguments.rate_gbps)
