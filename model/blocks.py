"""Small-signal equations of the receiver's blocks, each in s = j 2 pi f."""

import math
from dataclasses import dataclass

import numpy as np


def laplace(freq):
    return 2j * math.pi * np.asarray(freq, dtype=float)


@dataclass(frozen=True)
class Tia:
    """Shunt-feedback TIA: voltage amplifier -A / (1 + s T_A), feedback R_F || C_F, input capacitance C_T."""
    A: float
    T_A: float
    R_F: float
    C_T: float
    C_F: float = 0.0

    @property
    def R_T(self):
        return self.A * self.R_F / (self.A + 1)

    @property
    def wn(self):
        return math.sqrt((self.A + 1) / (self.R_F * self.T_A * (self.C_T + self.C_F)))

    @property
    def Q(self):
        return (self.A + 1) / (self.wn * (self.R_F * self.C_T + self.T_A + (self.A + 1) * self.R_F * self.C_F))

    def amplifier(self, freq):
        return -self.A / (1 + laplace(freq) * self.T_A)

    def response(self, freq):
        s = laplace(freq)
        return -self.R_T / (1 + s / (self.wn * self.Q) + (s / self.wn) ** 2)


@dataclass(frozen=True)
class LevelShift:
    """I times R shift bypassed by C_B into the load C_L: a doublet from H0 at DC to H_inf = C_B / (C_B + C_L)."""
    H0: float
    H_inf: float
    tau_p: float

    @property
    def tau_z(self):
        return self.tau_p * self.H_inf / self.H0

    def response(self, freq):
        s = laplace(freq)
        return self.H0 * (1 + s * self.tau_z) / (1 + s * self.tau_p)


@dataclass(frozen=True)
class GainCell:
    """Active-feedback cell: Gm1 into node 1 (R1, C1), Gm2 into node 2 (R2, C2), Gmf from node 2 back to node 1.

    V_L is the static differential output swing, where the Gm2 pair has switched its whole tail into R2.
    I_1 and I_f are the tails that the Gm1 and Gmf pairs can steer at most.
    """
    Gm1: float
    Gm2: float
    Gmf: float
    R1: float
    R2: float
    C1: float
    C2: float
    V_L: float = math.inf
    I_1: float = math.inf
    I_f: float = math.inf

    @property
    def loop(self):
        return self.Gm2 * self.Gmf * self.R1 * self.R2

    @property
    def A0(self):
        return self.Gm1 * self.Gm2 * self.R1 * self.R2 / (1 + self.loop)

    @property
    def wn(self):
        return math.sqrt((1 + self.loop) / (self.R1 * self.R2 * self.C1 * self.C2))

    @property
    def zeta(self):
        return (self.R1 * self.C1 + self.R2 * self.C2) / (
            2 * math.sqrt(self.R1 * self.R2 * self.C1 * self.C2 * (1 + self.loop)))

    @property
    def I_2(self):
        return self.V_L / self.R2

    def response(self, freq):
        s = laplace(freq)
        return self.A0 / (1 + 2 * self.zeta * s / self.wn + (s / self.wn) ** 2)

    def derivatives(self, v_in, v1, v2):
        i1 = steered(self.Gm1 * v_in, self.I_1)
        i2 = steered(self.Gm2 * v1, self.I_2)
        feedback = steered(self.Gmf * v2, self.I_f)
        dv1 = (i1 - v1 / self.R1 - feedback) / self.C1
        dv2 = (i2 - v2 / self.R2) / self.C2
        return dv1, dv2


def steered(linear, tail):
    # a differential pair passes gm v while small and at most its whole tail
    return tail * np.tanh(linear / tail) if math.isfinite(tail) else linear


@dataclass(frozen=True)
class Buffer:
    """CML buffer: gain A_B and one pole at f_B; its pair switches the whole tail at a swing of V_L."""
    A_B: float
    f_B: float
    V_L: float = math.inf

    def response(self, freq):
        return self.A_B / (1 + laplace(freq) / (2 * math.pi * self.f_B))


@dataclass(frozen=True)
class OffsetLoop:
    """Transconductance G(s) from OUTP - OUTN to the difference of the sink currents.

    G0 over the integrator's pole f_i and two poles near the loop's crossing, the sense low-pass and the
    output mirror (f_p1, f_p2).
    """
    G0: float
    f_i: float
    f_p1: float
    f_p2: float

    def response(self, freq):
        s = laplace(freq)
        pole = lambda f: 1 + s / (2 * math.pi * f)
        return self.G0 / (pole(self.f_i) * pole(self.f_p1) * pole(self.f_p2))
