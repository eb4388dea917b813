"""Figures of benches/cell.sp, and with the argument op of benches/cell_op.sp; run from the project root."""

import sys

from benches.limiter_figures import capacitance, emit, read_values, response, run_folder, value, worst_margin
from dowel.measure import MeasureError
from dowel.wrdata import DataError, read_table

DEVICES = ["xm1p", "xm1n", "xt1", "xm2p", "xm2n", "xt2", "xmfp", "xmfn", "xtf"]


def response_figures(folder):
    levels = read_values(folder / "cell_levels.txt")
    table = read_table(folder / "cell_ac.txt", "frequency")
    transfer = table.complex("response")
    figures = response(table.scale, transfer, damping=True)

    # input-referred offset: output at balanced input over the low-frequency gain
    offset = value(levels, "out_diff")[0] / transfer[0].real

    emit("cell_gain_db", figures["gain_db"])
    emit("cell_f3db_ghz", figures["f3db_hz"] / 1e9)
    emit("cell_peaking_db", figures["peaking_db"])
    emit("cell_zeta", figures["zeta"])
    emit("cell_polarity", figures["polarity"])
    emit("cell_offset_mv", 1000 * offset)
    emit("cell_input_ff", 1e15 * capacitance(table.scale, table.complex("admittance")))
    emit("cell_out_cm_v", value(levels, "out_cm")[0])


def device_figures(folder):
    levels = read_values(folder / "cell_op.txt")
    margins = {}
    for case in ("low", "own"):
        _, margins[case] = worst_margin({device: value(levels, f"{case}.{device}") for device in DEVICES})

    emit("cell_tail_ma", 1000 * value(levels, "tail")[0])
    emit("cell_margin_low_cm_v", margins["low"])
    emit("cell_margin_own_cm_v", margins["own"])
    emit("cell_margin_v", min(margins.values()))


def main(arguments):
    if arguments not in ([], ["op"]):
        raise MeasureError(f"unknown arguments {' '.join(arguments)!r}; give none, or op")
    folder = run_folder()
    if arguments:
        device_figures(folder)
    else:
        response_figures(folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DataError, MeasureError) as error:
        sys.exit(f"Error: benches.cell: {error}")
