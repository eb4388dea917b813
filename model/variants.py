"""The receivers that the model describes: the 1 Gb/s receiver and its 2 Gb/s variant."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Variant:
    """A top cell and what the model needs to know of it.

    sense_cell is the gain cell whose node 2 also drives the loss-of-signal detector through the limiter's
    ports SENSEP and SENSEN, or 0 where the receiver has no detector.
    """
    name: str
    bit_rate: float
    cells: int
    tia: str
    limiter: str
    offset_loop: str
    bias: str
    noise_band: tuple
    sense_cell: int = 0

    @property
    def unit_interval(self):
        return 1 / self.bit_rate

    @property
    def cell_numbers(self):
        return tuple(range(1, self.cells + 1))

    @property
    def fixture(self):
        return f"benches/{self.name}_fixture.inc"

    @property
    def bias_outputs(self):
        # current outputs of the bias block in port order; the detector's reference comes last
        return ("ila", "icml", "idac", "iloop") + (("ilos",) if self.sense_cell else ())

    @property
    def limiter_nets(self):
        # the limiter's ports in the chain deck: INP INN OUTP OUTN [SENSEP SENSEN] IREF VDD VSS
        sense = ("sensep", "sensen") if self.sense_cell else ()
        return ("lad", "lsm", "lap", "lan") + sense + ("ila", "vdd", "0")


# The 1 Gb/s model integrates the noise over its whole .noise sweep, as it always has.
RECEIVER = Variant(name="receiver", bit_rate=1e9, cells=3, tia="tia", limiter="limiting_amp",
                   offset_loop="offset_loop", bias="bias", noise_band=(1e6, 10e9))
RECEIVER_2G = Variant(name="receiver_2g", bit_rate=2e9, cells=4, tia="tia_2g", limiter="limiting_amp_2g",
                      offset_loop="offset_loop_2g", bias="bias_2g", noise_band=(1e6, 4e9), sense_cell=2)
VARIANTS = {variant.name: variant for variant in (RECEIVER, RECEIVER_2G)}
