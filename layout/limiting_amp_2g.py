"""Layout of the 2 Gb/s limiting amplifier: its tail bias and four gain cells joined (make layout)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from limiting_amp import BIAS_PFET_UNITS, GAP, chain, gain_cell, la_bias, snap, write  # noqa: E402

CELLS = 4
# eight output units, two for each cell's reference
PFET_UNITS = {**BIAS_PFET_UNITS, "VTAIL": 16}
SENSE_STAGE = 2          # the cell whose outputs are SENSEP and SENSEN
SENSE_WIDTH = 0.33       # met3 over a via2 with its 0.065 um enclosure
SENSE_OFFSET = 0.7       # each sense track's centre from the middle of the gap


def sense_tracks(d, plan, stage):
    """Two met3 tracks in the gap after the given cell, from its output routes up to the top edge.

    Both tracks span the same heights, from just below the lower route to the top, so each crosses the other
    side's route once and the two are alike in length and neighbours. Returns the tracks' centres.
    """
    pitch = plan.width + GAP
    middle = snap((stage - 1) * pitch + plan.width + GAP / 2)
    bottom = plan.track_p - 0.165
    tracks = {}
    for net, x, route in (("SENSEP", middle - SENSE_OFFSET, plan.track_p),
                          ("SENSEN", middle + SENSE_OFFSET, plan.track_n)):
        d.box("m3", x - SENSE_WIDTH / 2, bottom, x + SENSE_WIDTH / 2, plan.height)
        d.box("via2", x - 0.1, route - 0.1, x + 0.1, route + 0.1)
        d.label("m3", net, x, plan.height - 0.3)
        tracks[net] = x
    return tracks


def limiting_amp_2g(cell, plan, bias, bias_plan):
    d = chain(cell, plan, bias, bias_plan, "limiting_amp_2g", CELLS)
    sense_tracks(d, plan, SENSE_STAGE)
    return d.cell


def main(folder):
    cell, plan = gain_cell()
    bias, bias_plan = la_bias(plan, "la_bias_2g", PFET_UNITS)
    write(folder, bias, limiting_amp_2g(cell, plan, bias, bias_plan))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
