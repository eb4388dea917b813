"""The receiver as a cascade of its blocks' equations, closed by the offset loop."""

import math
from dataclasses import dataclass

import numpy as np

from dowel import measure

# the 1 Gb/s receiver's; a variant gives its own
UNIT_INTERVAL = 1e-9
EDGE = 30e-12
SAMPLES_PER_BIT = 64
# sampling delays searched for the eye, in bits after the bit's start at the input
WINDOW_BITS = 4
# Largest step of the limited waveform times the fastest rate of a cell (wn) or of the buffer. Fourth-order
# Runge-Kutta is stable up to about 2.8 on a real pole and less on a complex pair, and beyond it the waveform
# grows without bound instead of failing.
STEP_LIMIT = 2.0
FREQUENCIES = np.logspace(3, 10.5, 751)
MIDBAND = measure.MIDBAND_FREQUENCY


@dataclass(frozen=True)
class Receiver:
    tia: object
    level_shift: object
    cells: tuple
    buffer: object
    loop: object
    unit_interval: float = UNIT_INTERVAL

    def front(self, freq):
        # the main side alone carries the signal, into INN of the first cell
        return -self.tia.response(freq) * self.level_shift.response(freq)

    def forward(self, freq):
        response = self.front(freq) * self.buffer.response(freq)
        for cell in self.cells:
            response = response * cell.response(freq)
        return response

    def loop_factor(self, freq):
        forward = self.forward(freq)
        return 1 / (1 + forward * self.loop.response(freq))

    def transimpedance(self, freq):
        forward = self.forward(freq)
        return forward / (1 + forward * self.loop.response(freq))

    def figures(self):
        return measure.ac_figures(FREQUENCIES, self.transimpedance(FREQUENCIES))

    def bandwidth_mhz(self):
        return self.figures()["bandwidth_mhz"]

    def transimpedance_dbohm(self):
        return self.figures()["transimpedance_dbohm"]

    def midband(self):
        return float(np.abs(self.transimpedance(np.array([MIDBAND]))[0]))

    def output_noise(self, freq, input_density, low=None, high=None):
        # input-referred density from .noise, through the model to the output, over the whole noise sweep
        density = (input_density * np.abs(self.transimpedance(freq))) ** 2
        return math.sqrt(measure.integrate_density(freq, density, low or freq[0], high or freq[-1]))

    def loop_gain_dc(self):
        return float(np.abs(self.forward(np.array([1.0])) * self.loop.response(np.array([1.0])))[0])

    def unit_waveform(self, bits, samples_per_bit=SAMPLES_PER_BIT, response=None):
        # periodic output for a 1 A peak-to-peak NRZ current with the bench's 30 ps edges
        levels = np.repeat(np.where(np.asarray(bits) == 1, 0.5, -0.5), samples_per_bit)
        step = self.unit_interval / samples_per_bit
        freq = np.fft.rfftfreq(len(levels), step)
        spectrum = np.fft.rfft(levels) * np.sinc(freq * EDGE)
        transfer = (response or self.transimpedance)(freq)
        return np.fft.irfft(spectrum * transfer, len(levels))

    def unit_eye(self, bits, samples_per_bit=SAMPLES_PER_BIT, window=WINDOW_BITS):
        """Sign of each bit and the output in its window, row k holding the samples from the start of bit k on."""
        waveform = self.unit_waveform(bits, samples_per_bit)
        width = window * samples_per_bit
        wrapped = np.concatenate([waveform, np.resize(waveform, width)])
        # rows are views into the wrapped waveform, so PRBS15 costs no copy
        rows = np.lib.stride_tricks.sliding_window_view(wrapped, width)[::samples_per_bit][:len(bits)]
        signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
        return signs, rows

    def limited_waveform(self, bits, amplitude, samples_per_bit=SAMPLES_PER_BIT, periods=2):
        """Output for an NRZ of the given peak-to-peak amplitude, with every cell and the buffer limiting.

        The TIA, the level shift and the loop stay linear: the loop acts only below a few MHz, and the TIA and
        the shift carry a few tens of mV. The last of the periods is returned, with its time scale.
        """
        step = self.unit_interval / samples_per_bit
        fastest = max([cell.wn for cell in self.cells] + [2 * math.pi * self.buffer.f_B])
        if fastest * step > STEP_LIMIT:
            raise measure.MeasureError(f"a step of {step * 1e12:.2f} ps is too long for a pole at "
                                       f"{fastest / 2 / math.pi / 1e9:.3g} GHz in the limited waveform")
        front = lambda freq: amplitude * self.front(freq) * self.loop_factor(freq)
        signal = np.tile(self.unit_waveform(bits, samples_per_bit, front), periods)
        for cell in self.cells:
            signal = integrate_cell(cell, signal, step)
        signal = integrate_buffer(self.buffer, signal, step)
        length = len(bits) * samples_per_bit
        return np.arange(length) * step, signal[-length:]

    def summary(self):
        tia, shift, buffer, loop = self.tia, self.level_shift, self.buffer, self.loop
        parts = [f"TIA A {tia.A:.3g}, T_A {tia.T_A * 1e12:.1f} ps, R_F {tia.R_F:.0f} Ohm, C_T {tia.C_T * 1e15:.1f} fF, "
                 f"C_F {tia.C_F * 1e15:.2f} fF: R_T {tia.R_T:.0f} Ohm, fn {tia.wn / 2 / math.pi / 1e9:.3f} GHz, "
                 f"Q {tia.Q:.3f}",
                 f"level shift H0 {shift.H0:.4f}, H_inf {shift.H_inf:.4f}, tau_p {shift.tau_p * 1e9:.2f} ns"]
        for index, cell in enumerate(self.cells, 1):
            parts.append(f"cell {index} Gm1 {cell.Gm1 * 1e3:.3f} mS, Gm2 {cell.Gm2 * 1e3:.3f} mS, "
                         f"Gmf {cell.Gmf * 1e3:.4f} mS, R1 {cell.R1:.0f}, R2 {cell.R2:.0f} Ohm, "
                         f"C1 {cell.C1 * 1e15:.1f}, C2 {cell.C2 * 1e15:.1f} fF, V_L {cell.V_L:.3f} V, tails "
                         f"I_1 {cell.I_1 * 1e6:.0f}, I_2 {cell.I_2 * 1e6:.0f}, I_f {cell.I_f * 1e6:.0f} uA: "
                         f"A0 {cell.A0:.3f}, fn {cell.wn / 2 / math.pi / 1e9:.3f} GHz, zeta {cell.zeta:.3f}")
        parts.append(f"buffer A_B {buffer.A_B:.3f}, f_B {buffer.f_B / 1e9:.2f} GHz, V_L {buffer.V_L:.3f} V")
        parts.append(f"loop G0 {loop.G0 * 1e3:.4g} mS, f_i {loop.f_i:.4g} Hz, f_p1 {loop.f_p1 / 1e6:.3g} MHz, "
                     f"f_p2 {loop.f_p2 / 1e6:.3g} MHz, DC loop gain "
                     f"{self.loop_gain_dc():.4g}")
        return "; ".join(parts)


def runge_kutta(derivatives, state, inputs, step):
    # classic fourth order, the input taken linearly between samples
    output = np.empty((len(inputs), len(state)))
    state = np.array(state, dtype=float)
    for index in range(len(inputs)):
        now = inputs[index]
        after = inputs[index + 1] if index + 1 < len(inputs) else now
        middle = (now + after) / 2
        k1 = np.array(derivatives(now, *state))
        k2 = np.array(derivatives(middle, *(state + step / 2 * k1)))
        k3 = np.array(derivatives(middle, *(state + step / 2 * k2)))
        k4 = np.array(derivatives(after, *(state + step * k3)))
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        output[index] = state
    return output


def integrate_cell(cell, v_in, step):
    return runge_kutta(cell.derivatives, (0.0, 0.0), v_in, step)[:, 1]


def integrate_buffer(buffer, v_in, step):
    rate = 2 * math.pi * buffer.f_B

    def derivative(x, y):
        drive = buffer.V_L * math.tanh(buffer.A_B * x / buffer.V_L) if math.isfinite(buffer.V_L) else buffer.A_B * x
        return (rate * (drive - y),)

    return runge_kutta(derivative, (0.0,), v_in, step)[:, 0]


def jitter_ui(time, output, unit=UNIT_INTERVAL):
    crossings = measure.zero_crossings(time, output)
    if crossings.size < 2:
        raise measure.MeasureError("the output crosses zero fewer than twice, so it has no jitter to measure")
    phase = crossings / unit
    offsets = phase - measure.circular_mean(phase)
    offsets -= np.round(offsets)
    return float(offsets.max() - offsets.min())
