"""LOS against input amplitude from a run of the bench los_threshold: python3 doc/los_hysteresis.py RUN NAME PNG"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dowel import los  # noqa: E402
from dowel.measure import MeasureError  # noqa: E402
from dowel.wrdata import DataError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/los_hysteresis.py")
    parser.add_argument("run", type=Path, help="run folder of los_threshold (holding fall.dat and rise.dat)")
    parser.add_argument("name", help="the run's name for the caption, for example 'signoff sim at tt, commit abc1234'")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)

    try:
        fall = los.read_ramp(arguments.run, "fall.dat")
        rise = los.read_ramp(arguments.run, "rise.dat")
        figures, _ = los.threshold_figures(fall, rise)
    except (DataError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = los.RAMP_START_US * 1e-6
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for (time, level, envelope, _), colour, label in ((fall, "tab:red", "amplitude falling"),
                                                      (rise, "tab:blue", "amplitude rising")):
        keep = time >= start
        axes.plot(envelope[keep] * 1e6, level[keep], color=colour, label=label)
    for name, colour in (("los_assert", "tab:red"), ("los_deassert", "tab:blue")):
        axes.axvline(figures[name], color=colour, linestyle=":", linewidth=1)
        axes.annotate(f"{figures[name]:.2f} uApp", (figures[name], 0.5), xytext=(4, 0),
                      textcoords="offset points", color=colour, fontsize=8)
    axes.set_xscale("log")
    axes.set_xticks([4, 5, 6, 8, 10, 12, 16])
    axes.set_xticklabels(["4", "5", "6", "8", "10", "12", "16"])
    axes.set_xlabel("input amplitude, PRBS7 at 2 Gb/s (uApp)")
    axes.set_ylabel("LOS (V)")
    axes.set_title(f"LOS against amplitude, hysteresis {figures['los_hysteresis']:.2f} dB")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    figure.text(0.01, 0.01, f"{arguments.name}; schematic with limiting_amp_2g extracted", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
