"""Figures of benches/limiter_startup.sp: how soon the limiter's supply current settles after a supply ramp."""

import sys

import numpy as np

from benches.limiter_figures import emit, read_values, run_folder, value
from dowel.measure import MeasureError, check_arrays
from dowel.wrdata import DataError, read_table

# within this share of the operating point's current
TOLERANCE = 0.01


def settling(time, current, target, ramp_end, tolerance=TOLERANCE):
    """Time after the ramp's end from which the current stays within tolerance of target, and the final error."""
    check_arrays(time, current)
    if target <= 0:
        raise MeasureError(f"the operating point draws {target:.3e} A, not a positive current")
    if time[-1] <= ramp_end:
        raise MeasureError(f"the run ends at {time[-1]:.3e} s, before the ramp ends at {ramp_end:.3e} s")
    error = np.abs(current - target) / target
    final = float(error[-1])
    if final > tolerance:
        raise MeasureError(f"the current ends {100 * final:.2f}% from its operating point, so it never settled")
    outside = np.flatnonzero(error > tolerance)
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return max(0.0, float(settled - ramp_end)), final


def main(arguments):
    if arguments:
        raise MeasureError(f"unknown arguments {' '.join(arguments)!r}")
    folder = run_folder()
    levels = read_values(folder / "startup_op.txt")
    table = read_table(folder / "startup.dat", "time")
    settle, final = settling(table.scale, table.real("current"), value(levels, "operating_current")[0],
                             value(levels, "ramp_end")[0])
    emit("startup_us", settle * 1e6)
    emit("startup_error_pct", 100 * final)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DataError, MeasureError) as error:
        sys.exit(f"Error: benches.startup: {error}")
