"""Command of the bench model: block decks, fits, the whole receiver's ac and .noise, and the model's figures."""

import os
import sys
from pathlib import Path

from dowel import measure
from dowel.measure import MeasureError
from dowel.wrdata import DataError, read_table
from model import ber, decks, fit
from model.decks import NetlistError, SimulationError
from model.fit import FitError

FIGURES = ("bandwidth_error_pct", "sensitivity_uapp", "bandwidth_mhz")


def run_decks(folder, header, netlist):
    cells = decks.netlist_cells(netlist)
    decks.run(folder, "chain", decks.chain_deck(header, netlist, cells))
    levels = fit.read_print(folder / "levels.txt", "levels", 4)
    main_level, dummy_level, sense_level = levels[:3]
    decks.run(folder, "loop", decks.loop_deck(header, netlist, sense_level, main_level, dummy_level))
    decks.run(folder, "receiver", decks.receiver_deck(header, netlist))


def transistors(folder):
    ac = read_table(folder / "ac.dat", "frequency")
    noise = read_table(folder / "noise.dat", "frequency")
    found = measure.ac_figures(ac.scale, ac.complex("z"))
    density = fit.input_noise_density(noise.scale, noise.real("onoise_spectrum"), ac.scale, ac.complex("z"))
    return found, noise.scale, density


def figures(folder):
    receiver = fit.receiver(folder)
    found, noise_freq, density = transistors(folder)
    model_bandwidth = receiver.bandwidth_mhz()
    error = abs(model_bandwidth - found["bandwidth_mhz"]) / found["bandwidth_mhz"] * 100
    sigma = receiver.output_noise(noise_freq, density)
    sensitivity = ber.sensitivity(receiver.unit_eye(ber.PRBS7_BITS), sigma)
    notes = [f"transistors {found['bandwidth_mhz']:.1f} MHz, {found['transimpedance_dbohm']:.2f} dBOhm; "
             f"model {receiver.transimpedance_dbohm():.2f} dBOhm; output noise {sigma * 1e3:.3f} mV rms",
             receiver.summary()]
    return {"bandwidth_error_pct": error, "sensitivity_uapp": sensitivity * 1e6, "bandwidth_mhz": model_bandwidth}, notes


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    folder, header, netlist = (os.environ.get(name) for name in names)
    if not (folder and header and netlist):
        print("Error: model bench: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is unset; run it through signoff",
              file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        run_decks(folder, header, netlist)
        found, notes = figures(folder)
    except (SimulationError, NetlistError, DataError, MeasureError, FitError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"Note: model bench: {note}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
