"""Command of the bench model: block decks, fits, the whole receiver's ac and .noise, and the model's figures.

    python3 -m model.bench [receiver | receiver_2g]
"""

import argparse
import os
import sys
from pathlib import Path

from dowel import measure
from dowel.measure import MeasureError
from dowel.wrdata import DataError, read_table
from model import ber, decks, fit
from model.decks import NetlistError, SimulationError
from model.fit import FitError
from model.variants import RECEIVER, VARIANTS

FIGURES = ("bandwidth_error_pct", "sensitivity_uapp", "bandwidth_mhz")
# The decision threshold is put this far off the signal's middle, referred to the input: the residual offset
# that the specification allows at mean plus 3 sigma.
INPUT_OFFSET = 2e-6


def run_decks(folder, header, netlist, variant=RECEIVER):
    cells = decks.netlist_cells(netlist, variant)
    decks.run(folder, "chain", decks.chain_deck(header, netlist, cells, variant))
    levels = fit.read_print(folder / "levels.txt", "levels", 4)
    main_level, dummy_level, sense_level = levels[:3]
    decks.run(folder, "loop", decks.loop_deck(header, netlist, sense_level, main_level, dummy_level, variant))
    decks.run(folder, "receiver", decks.receiver_deck(header, netlist, variant))


def transistors(folder):
    ac = read_table(folder / "ac.dat", "frequency")
    noise = read_table(folder / "noise.dat", "frequency")
    found = measure.ac_figures(ac.scale, ac.complex("z"))
    density = fit.input_noise_density(noise.scale, noise.real("onoise_spectrum"), ac.scale, ac.complex("z"))
    return found, noise.scale, density


def agreement_pct(model_mhz, transistors_mhz):
    return abs(model_mhz - transistors_mhz) / transistors_mhz * 100


def sensitivities(receiver, sigma, offset=INPUT_OFFSET):
    """Worst sensitivity over PRBS7 and PRBS15 with the threshold at plus and minus the offset, and each case."""
    eyes = {name: receiver.unit_eye(bits) for name, bits in ber.PATTERNS.items()}
    return ber.worst_sensitivity(eyes, sigma, offset * receiver.midband())


def figures(folder, variant=RECEIVER):
    receiver = fit.receiver(folder, variant)
    found, noise_freq, density = transistors(folder)
    model_bandwidth = receiver.bandwidth_mhz()
    sigma = receiver.output_noise(noise_freq, density, *variant.noise_band)
    (worst, pattern, sign), cases = sensitivities(receiver, sigma)
    each = ", ".join(f"{name} {offset * INPUT_OFFSET * 1e6:+.0f} uA {value * 1e6:.3f}"
                     for (name, offset), value in cases.items())
    low, high = variant.noise_band
    notes = [f"transistors {found['bandwidth_mhz']:.1f} MHz, {found['transimpedance_dbohm']:.2f} dBOhm; "
             f"model {receiver.transimpedance_dbohm():.2f} dBOhm; output noise {sigma * 1e3:.3f} mV rms "
             f"from {low / 1e6:.0f} MHz to {high / 1e9:.0f} GHz at {variant.bit_rate / 1e9:.0f} Gb/s",
             f"sensitivity_uapp is the worst of PRBS7 and PRBS15 with the threshold at plus and minus "
             f"{INPUT_OFFSET * 1e6:.0f} uA of input offset ({each} uApp), here {pattern} at "
             f"{sign * INPUT_OFFSET * 1e6:+.0f} uA",
             receiver.summary()]
    return {"bandwidth_error_pct": agreement_pct(model_bandwidth, found["bandwidth_mhz"]),
            "sensitivity_uapp": worst * 1e6, "bandwidth_mhz": model_bandwidth}, notes


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("receiver", nargs="?", default=RECEIVER.name, choices=sorted(VARIANTS),
                        help="the top cell that the model describes")
    variant = VARIANTS[parser.parse_args(list(argv)).receiver]
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    folder, header, netlist = (os.environ.get(name) for name in names)
    if not (folder and header and netlist):
        print("Error: model bench: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is unset; run it through signoff",
              file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        run_decks(folder, header, netlist, variant)
        found, notes = figures(folder, variant)
    except (SimulationError, NetlistError, DataError, MeasureError, FitError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"Note: model bench: {note}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
