"""Fits of the blocks' equations to the decks' outputs."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from dowel.wrdata import DataError, read_lines, read_table
from model.blocks import Buffer, GainCell, LevelShift, OffsetLoop, Tia, laplace
from model.receiver import Receiver
from model.variants import RECEIVER

# A fit is refused when its magnitude leaves the data by more than this share of the data's peak, or its
# phase by more than this angle, anywhere in its band.
TOLERANCE = 0.05
LOOP_TOLERANCE = 0.10
PHASE_TOLERANCE_DEG = 10.0
# the level shift's whole shelf is about 6%
LEVEL_SHIFT_TOLERANCE = 0.01

# Bands of the fits. A cell departs from two poles above about 2 GHz, so its band stops at 1.5 GHz, above the
# receiver's -3 dB edge at every corner.
BAND = (10e6, 5e9)
CELL_BAND = (10e6, 1.5e9)
RESISTANCE_BAND = (10e6, 100e6)
CAPACITANCE_BAND = (100e6, 1.5e9)
LEVEL_SHIFT_BAND = (100e3, 5e9)
LOOP_BAND = (100.0, 3e6)


class FitError(Exception):
    pass


def read_print(path, name, count):
    # the table that ngspice's "print vector > file" writes: a header, then "index value" rows
    path, lines = read_lines(path)
    values = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            try:
                values[int(words[0])] = float(words[1])
            except ValueError:
                raise DataError(f"{path}: {words[1]!r} is not a number") from None
    if sorted(values) != list(range(count)):
        raise DataError(f"{path}: expected {count} values of {name}, found indices {sorted(values)}")
    result = [values[index] for index in range(count)]
    if not all(math.isfinite(value) for value in result):
        raise DataError(f"{path}: a value of {name} is not finite")
    return result


def band(freq, limits):
    inside = (freq >= limits[0]) & (freq <= limits[1])
    if np.count_nonzero(inside) < 5:
        raise FitError(f"fewer than five points of the sweep lie between {limits[0]:.3g} and {limits[1]:.3g} Hz")
    return inside


def solve_real(columns, target):
    # complex equations, real unknowns: real and imaginary parts stacked
    matrix = np.concatenate([np.real(np.stack(columns, axis=1)), np.imag(np.stack(columns, axis=1))])
    values = np.concatenate([np.real(target), np.imag(target)])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return solution


def check(name, fitted, measured, tolerance=TOLERANCE, phase_tolerance=PHASE_TOLERANCE_DEG):
    if not (np.all(np.isfinite(fitted)) and np.all(np.isfinite(measured))):
        raise FitError(f"{name}: the fit or the data is not finite")
    error = float(np.max(np.abs(np.abs(fitted) - np.abs(measured))) / np.max(np.abs(measured)))
    if error > tolerance:
        raise FitError(f"{name}: the fit's magnitude leaves the data by {error * 100:.1f}% of its peak, more than "
                       f"{tolerance * 100:.0f}%")
    phase = float(np.max(np.abs(np.degrees(np.angle(fitted / measured)))))
    if phase > phase_tolerance:
        raise FitError(f"{name}: the fit's phase leaves the data by {phase:.1f} deg, more than {phase_tolerance:.0f} deg")
    return error, phase


def positive(name, **values):
    for key, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name}: the fitted {key} is {value:.4g}, not a positive number")


# TIA: A(s) from v(tiam) / v(in), then A(s) / Z_T = s C_T + (1 - A(s)) (1 / R_F + s C_F)

def fit_tia(freq, v_in, v_out):
    inside = band(freq, BAND)
    f, gain, z = freq[inside], v_out[inside] / v_in[inside], v_out[inside]
    s = laplace(f)
    A, T_A = solve_real([np.ones_like(s), s * gain], -gain)
    C_T, G_F, C_F = solve_real([s, 1 - gain, s * (1 - gain)], gain / z)
    positive("TIA", A=A, T_A=T_A, R_F=1 / G_F if G_F else math.nan, C_T=C_T)
    tia = Tia(A=A, T_A=T_A, R_F=1 / G_F, C_T=C_T, C_F=max(C_F, 0.0))
    check("TIA amplifier", tia.amplifier(f), gain)
    check("TIA transimpedance", tia.response(f), z)
    return tia


# Level shift: a doublet, started from its phase dip at 1 / (2 pi sqrt(tau_p tau_z))

def fit_level_shift(freq, v_in, v_out):
    inside = band(freq, LEVEL_SHIFT_BAND)
    f, h = freq[inside], v_out[inside] / v_in[inside]

    def residual(logs):
        error = LevelShift(*np.exp(logs)).response(f) / h - 1
        return np.concatenate([error.real, error.imag])

    dip = f[int(np.argmin(np.angle(h)))]
    start = np.log([abs(h[0]), abs(h[-1]), 1 / (2 * math.pi * dip)])
    found = least_squares(residual, start, max_nfev=2000)
    if not found.success:
        raise FitError(f"level shift: the fit did not converge ({found.message})")
    shift = LevelShift(*np.exp(found.x))
    check("level shift", shift.response(f), h, LEVEL_SHIFT_TOLERANCE)
    return shift


# Gain cell, from three runs: the signal (a), a current into node 1 (b) and one into node 2 (c).
#   b: V1 = Z1 (I - Gmf V2), V2 = Gm2 Z2 V1       c: V2 = Z2 (I + Gm2 V1), V1 = -Gmf Z1 V2
# so L = Gm2 Gmf Z1 Z2 = (-V1/V2)c (V2/V1)b, Z1 = (V1/I)b (1 + L), Z2 = (V2/I)c (1 + L), and (V1/Vin)a gives Gm1.

def cell_elements(signal, node1, node2):
    v_in, v1_a = signal
    v1_b, v2_b = node1
    v1_c, v2_c = node2
    loop = (-v1_c / v2_c) * (v2_b / v1_b)
    z1 = v1_b * (1 + loop)
    z2 = v2_c * (1 + loop)
    return {"Z1": z1, "Z2": z2, "Gm1": (v1_a / v_in) * (1 + loop) / z1, "Gm2": (v2_b / v1_b) / z2,
            "Gmf": (-v1_c / v2_c) / z1}


def fit_rc(name, freq, z):
    # 1 / Z = 1 / R + s C, with R from the lowest decade and C from the decade and a half below the cell's wn
    admittance = 1 / z
    G = float(np.mean(admittance.real[band(freq, RESISTANCE_BAND)]))
    C = float(np.median((admittance.imag / (2 * math.pi * freq))[band(freq, CAPACITANCE_BAND)]))
    positive(name, R=1 / G if G else math.nan, C=C)
    return 1 / G, C


def fit_cell(index, freq, signal, node1, node2, response, swing):
    inside = band(freq, CELL_BAND)
    elements = cell_elements([x[inside] for x in signal], [x[inside] for x in node1], [x[inside] for x in node2])
    f = freq[inside]
    R1, C1 = fit_rc(f"cell {index} node 1", f, elements["Z1"])
    R2, C2 = fit_rc(f"cell {index} node 2", f, elements["Z2"])
    low = f <= 1e9
    gm = {name: float(np.median(elements[name][low].real)) for name in ("Gm1", "Gm2", "Gmf")}
    positive(f"cell {index}", **gm)
    cell = GainCell(R1=R1, R2=R2, C1=C1, C2=C2, V_L=swing, **gm)
    check(f"cell {index}", cell.response(f), response[inside])
    return cell


# Buffer: H (1 + s / w_B) = A_B

def fit_buffer(freq, v_in, v_out, swing):
    inside = band(freq, BAND)
    s, h = laplace(freq[inside]), v_out[inside] / v_in[inside]
    A_B, inverse = solve_real([np.ones_like(s), -s * h], h)
    positive("buffer", A_B=A_B, w_B=1 / inverse if inverse else math.nan)
    buffer = Buffer(A_B=A_B, f_B=1 / (2 * math.pi * inverse), V_L=swing)
    check("buffer", buffer.response(freq[inside]), h)
    return buffer


def fit_loop(freq, g):
    inside = band(freq, LOOP_BAND)
    f, data = freq[inside], g[inside]

    def residual(logs):
        model = OffsetLoop(*np.exp(logs)).response(f)
        error = np.log(model / data)
        return np.concatenate([error.real, error.imag])

    G0 = abs(data[0])
    start = np.log([G0, 3e3, 1e6, 10e6])
    found = least_squares(residual, start, max_nfev=2000)
    if not found.success:
        raise FitError(f"offset loop: the fit did not converge ({found.message})")
    loop = OffsetLoop(*np.exp(found.x))
    check("offset loop", loop.response(f) / np.abs(data), data / np.abs(data), LOOP_TOLERANCE)
    return loop


def limit_swings(folder, cells=RECEIVER.cells):
    # each cell's node 2, then the buffer's output
    plus = read_print(Path(folder) / "limit_plus.txt", "swing", cells + 1)
    minus = read_print(Path(folder) / "limit_minus.txt", "swing", cells + 1)
    swings = []
    for index, (high, low) in enumerate(zip(plus, minus)):
        if high * low >= 0:
            raise FitError(f"stage {index + 1} does not change sign between the limiting operating points "
                           f"({high:.3f} and {low:.3f} V)")
        swings.append((abs(high) + abs(low)) / 2)
    return swings


def tail(name, current, linear):
    """Tail I of a pair that passes `current` where a linear one would pass `linear`: I tanh(linear / I) = current."""
    if not (math.isfinite(current) and math.isfinite(linear) and current * linear > 0):
        raise FitError(f"{name}: the pair passes {current * 1e6:.4g} uA against {linear * 1e6:.4g} uA if linear, "
                       "not of the same sign")
    current, linear = abs(current), abs(linear)
    if current >= linear * (1 - 1e-6):
        raise FitError(f"{name}: the pair passes {current * 1e6:.4g} uA, no less than {linear * 1e6:.4g} uA if "
                       "linear, so it does not limit there")
    return brentq(lambda tail: tail * math.tanh(linear / tail) - current, current, 1e6 * linear, xtol=1e-15,
                  rtol=1e-12)


def tail_limits(folder, cells):
    """Gm1 and Gmf tails of each fitted cell, from the operating points of the chain deck.

    feedback_K.txt: node 2 of cell K driven hard, so Gmf passes Gm1 vin - v1 / R1 into node 1.
    nodes_plus.txt and nodes_minus.txt: the chain limiting, so Gm1 passes v1 / R1 plus Gmf's share.
    """
    folder = Path(folder)
    limited = [read_print(folder / f"nodes_{name}.txt", "nodes", 3 * len(cells)) for name in ("plus", "minus")]
    found = []
    for index, cell in enumerate(cells):
        number = index + 1
        v_in, v1, v2 = read_print(folder / f"feedback_{number}.txt", "feedback", 3)
        I_f = tail(f"cell {number} Gmf", cell.Gm1 * v_in - v1 / cell.R1, cell.Gmf * v2)
        steered = []
        for nodes in limited:
            v_in, v1, v2 = nodes[3 * index:3 * index + 3]
            feedback = I_f * math.tanh(cell.Gmf * v2 / I_f)
            steered.append(tail(f"cell {number} Gm1", v1 / cell.R1 + feedback, cell.Gm1 * v_in))
        found.append(replace(cell, I_1=sum(steered) / len(steered), I_f=I_f))
    return found


def receiver(folder, variant=RECEIVER):
    folder = Path(folder)
    signal = read_table(folder / "signal.dat", "frequency")
    freq = signal.scale
    swings = limit_swings(folder, variant.cells)
    tia = fit_tia(freq, signal.complex("v_in"), signal.complex("v_tia"))
    shift = fit_level_shift(freq, signal.complex("v_tia"), signal.complex("v_ls"))
    cells = []
    for index in variant.cell_numbers:
        node1 = read_table(folder / f"inject_n1_{index}.dat", "frequency")
        node2 = read_table(folder / f"inject_n2_{index}.dat", "frequency")
        for table in (node1, node2):
            if not np.array_equal(table.scale, freq):
                raise DataError(f"{table.path}: its frequencies differ from the signal run's")
        v_in, v1, v2 = (signal.complex(f"{name}{index}") for name in ("vin", "v1_", "v2_"))
        cells.append(fit_cell(index, freq, (v_in, v1), (node1.complex("v1"), node1.complex("v2")),
                              (node2.complex("v1"), node2.complex("v2")), v2 / v_in, swings[index - 1]))
    cells = tail_limits(folder, cells)
    buffer = fit_buffer(freq, signal.complex(f"v2_{variant.cells}"), signal.complex("v_out"), swings[-1])
    loop_table = read_table(folder / "loop.dat", "frequency")
    loop = fit_loop(loop_table.scale, loop_table.complex("g"))
    return Receiver(tia=tia, level_shift=shift, cells=tuple(cells), buffer=buffer, loop=loop,
                    unit_interval=variant.unit_interval)


def input_noise_density(noise_freq, onoise, ac_freq, z):
    if np.any(onoise < 0) or not np.all(np.isfinite(onoise)):
        raise FitError("the output noise density is negative or not finite")
    if noise_freq[0] < ac_freq[0] or noise_freq[-1] > ac_freq[-1]:
        raise FitError("the noise sweep reaches beyond the ac sweep, so it can't be referred to the input")
    magnitude = np.exp(np.interp(np.log(noise_freq), np.log(ac_freq), np.log(np.abs(z))))
    return onoise / magnitude
