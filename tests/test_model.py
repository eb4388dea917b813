import math

import numpy as np
import pytest

from dowel.measure import MeasureError
from model import ber, bench
from model.blocks import Buffer, GainCell, LevelShift, OffsetLoop, Tia, laplace
from model.receiver import Receiver, integrate_cell, jitter_ui

FLAT_SHIFT = LevelShift(H0=1.0, H_inf=1.0, tau_p=1e-9)
# loop cutoff near 100 kHz for a forward gain of 1e4 Ohm: 100 Hz times (1 + 1e4 x 0.1 S)
SLOW_LOOP = OffsetLoop(G0=0.1, f_i=100.0, f_p1=1e15, f_p2=1e15)
# a loop far too weak to act, for responses without a lower cutoff
NO_LOOP = OffsetLoop(G0=1e-15, f_i=1.0, f_p1=1e15, f_p2=1e15)


def single_pole_tia(f_pole, R_F=1e4, A=1e4):
    # T_A far below R_F C_T / (A + 1) leaves one real pole at (A + 1) / (2 pi R_F C_T)
    return Tia(A=A, T_A=1e-18, R_F=R_F, C_T=(A + 1) / (2 * math.pi * f_pole * R_F))


def double_pole_cell(f_pole, R=1e3):
    # no feedback and equal time constants: zeta = 1, two real poles at 1 / (2 pi R C)
    C = 1 / (2 * math.pi * f_pole * R)
    return GainCell(Gm1=1e-3, Gm2=1e-3, Gmf=0.0, R1=R, R2=R, C1=C, C2=C)


def test_cell_at_a_hand_computed_point():
    cell = GainCell(Gm1=2e-3, Gm2=1.5e-3, Gmf=0.3e-3, R1=1250, R2=1250, C1=50e-15, C2=80e-15)
    # Gm2 Gmf R1 R2 = 0.703125, A0 = 4.6875 / 1.703125, wn^2 = 1.703125 / 6.25e-21, zeta = 162.5 ps / 206.35 ps
    assert cell.loop == pytest.approx(0.703125, rel=1e-12)
    assert cell.A0 == pytest.approx(2.752294, rel=1e-6)
    assert cell.wn == pytest.approx(1.650757e10, rel=1e-6)
    assert cell.zeta == pytest.approx(0.787517, rel=1e-6)
    assert cell.response(np.array([0.0]))[0] == pytest.approx(cell.A0)


def test_cell_matches_its_node_equations():
    cell = GainCell(Gm1=2e-3, Gm2=1.5e-3, Gmf=0.3e-3, R1=1250, R2=1100, C1=50e-15, C2=80e-15)
    freq = np.logspace(7, 10, 7)
    s = laplace(freq)
    y1, y2 = 1 / cell.R1 + s * cell.C1, 1 / cell.R2 + s * cell.C2
    # node 1: y1 V1 = Gm1 Vin - Gmf V2; node 2: y2 V2 = Gm2 V1
    v2 = cell.Gm1 * cell.Gm2 / (y1 * y2 + cell.Gm2 * cell.Gmf)
    assert cell.response(freq) == pytest.approx(v2, rel=1e-9)


def test_butterworth_cell_is_3db_down_at_wn_without_peaking():
    R, C = 1e3, 60e-15
    cell = GainCell(Gm1=3e-3, Gm2=1e-3, Gmf=1e-3, R1=R, R2=R, C1=C, C2=C)
    assert cell.zeta == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    fn = cell.wn / (2 * math.pi)
    assert abs(cell.response(np.array([fn]))[0]) == pytest.approx(cell.A0 / math.sqrt(2), rel=1e-9)
    freq = np.logspace(6, 12, 2001)
    assert np.max(np.abs(cell.response(freq))) <= cell.A0 * (1 + 1e-12)


def test_underdamped_cell_peaks():
    cell = GainCell(Gm1=3e-3, Gm2=2e-3, Gmf=2e-3, R1=1e3, R2=1e3, C1=60e-15, C2=60e-15)
    assert cell.zeta < 0.5
    assert np.max(np.abs(cell.response(np.logspace(8, 11, 601)))) > 1.1 * cell.A0


def test_tia_at_a_hand_computed_point():
    tia = Tia(A=8, T_A=100e-12, R_F=2500, C_T=300e-15)
    assert tia.R_T == pytest.approx(2222.222, rel=1e-6)
    assert tia.wn == pytest.approx(1.095445e10, rel=1e-6)
    assert tia.Q == pytest.approx(0.966569, rel=1e-6)
    assert tia.response(np.array([0.0]))[0] == pytest.approx(-tia.R_T)


def test_tia_matches_its_loop_with_feedback_capacitance():
    tia = Tia(A=8, T_A=100e-12, R_F=2500, C_T=300e-15, C_F=15e-15)
    freq = np.logspace(7, 10.3, 9)
    s = laplace(freq)
    gain = tia.amplifier(freq)
    # KCL at the input: i = s C_T v + (v - A v) (1 / R_F + s C_F), and v_out = A v
    direct = gain / (s * tia.C_T + (1 - gain) * (1 / tia.R_F + s * tia.C_F))
    assert tia.response(freq) == pytest.approx(direct, rel=1e-9)


def test_level_shift_ends():
    shift = LevelShift(H0=0.99, H_inf=0.93, tau_p=20e-9)
    assert shift.tau_z == pytest.approx(20e-9 * 0.93 / 0.99)
    assert abs(shift.response(np.array([1.0]))[0]) == pytest.approx(0.99, rel=1e-6)
    assert abs(shift.response(np.array([1e11]))[0]) == pytest.approx(0.93, rel=1e-5)


def test_loop_response():
    loop = OffsetLoop(G0=2e-3, f_i=2e3, f_p1=1e12, f_p2=1e12)
    assert abs(loop.response(np.array([2e3]))[0]) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("cells, buffer_pole, count", [(0, 1e15, 1), (0, 10e9, 2), (1, 1e15, 3), (1, 10e9, 4),
                                                       (2, 10e9, 6), (3, 10e9, 8)])
def test_equal_real_poles_shrink_the_bandwidth(cells, buffer_pole, count):
    # poles far above the 30 MHz midband, so that the midband is the DC gain
    f0 = 10e9
    receiver = Receiver(tia=single_pole_tia(f0), level_shift=FLAT_SHIFT,
                        cells=tuple(double_pole_cell(f0) for _ in range(cells)),
                        buffer=Buffer(A_B=1.0, f_B=buffer_pole), loop=SLOW_LOOP)
    expected = f0 * math.sqrt(2 ** (1 / count) - 1) / 1e6
    assert receiver.bandwidth_mhz() == pytest.approx(expected, rel=1e-3)


def test_receiver_sign_and_loop():
    receiver = Receiver(tia=single_pole_tia(1e9), level_shift=FLAT_SHIFT, cells=(double_pole_cell(5e9),),
                        buffer=Buffer(A_B=2.0, f_B=1e12), loop=SLOW_LOOP)
    middle = receiver.transimpedance(np.array([30e6]))[0]
    # the inverting TIA into INN makes the whole chain non-inverting
    assert middle.real > 0 and abs(middle.imag) < 0.05 * middle.real
    assert receiver.loop_gain_dc() == pytest.approx(abs(middle) * 0.1, rel=1e-3)
    assert receiver.figures()["lf_cutoff_mhz"] == pytest.approx(100 * (1 + abs(middle) * 0.1) / 1e6, rel=0.02)


def test_output_noise_of_white_noise_through_one_pole():
    # i^2 R^2 over one pole integrates to i^2 R^2 f_p (atan(f_high / f_p) - atan(f_low / f_p)), near (pi / 2) f_p
    f_pole, density = 1e9, 1e-12
    receiver = Receiver(tia=single_pole_tia(f_pole), level_shift=FLAT_SHIFT, cells=(),
                        buffer=Buffer(A_B=1.0, f_B=1e15), loop=NO_LOOP)
    freq = np.logspace(3, 12, 181)
    expected = density * receiver.tia.R_T * math.sqrt(math.pi / 2 * f_pole)
    assert receiver.output_noise(freq, np.full(len(freq), density)) == pytest.approx(expected, rel=2e-3)
    # from 10 MHz to 100 MHz the pole is still far, so the band is flat
    flat = density * receiver.tia.R_T * math.sqrt(90e6)
    assert receiver.output_noise(freq, np.full(len(freq), density), 10e6, 100e6) == pytest.approx(flat, rel=2e-3)


def test_midband_of_the_receiver():
    receiver = Receiver(tia=single_pole_tia(10e9), level_shift=FLAT_SHIFT, cells=(double_pole_cell(50e9),),
                        buffer=Buffer(A_B=2.0, f_B=1e15), loop=NO_LOOP)
    assert receiver.midband() == pytest.approx(receiver.tia.R_T * 1.0 * 2.0, rel=1e-4)


def test_flat_receiver_waveform_follows_the_bits():
    receiver = Receiver(tia=single_pole_tia(1e9), level_shift=FLAT_SHIFT, cells=(), buffer=Buffer(A_B=1.0, f_B=1e12),
                        loop=SLOW_LOOP)
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    flat = receiver.unit_waveform(bits, 64, response=lambda freq: np.full(len(freq), 1e3))
    centres = flat[32::64]
    assert centres == pytest.approx(np.where(np.array(bits) == 1, 500.0, -500.0), rel=1e-3)
    # bit k fills samples 64 k to 64 k + 63, so the 30 ps edge is centred between samples 127 and 128
    assert (flat[127] + flat[128]) / 2 == pytest.approx(0.0, abs=5.0)
    assert flat[127] > 200 and flat[128] < -200


def test_q_at_1e_12():
    assert ber.q_for_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert ber.q_function(7.034) == pytest.approx(1e-12, rel=1e-3)
    assert ber.q_function(0.0) == pytest.approx(0.5)


def test_bathtub_of_a_known_eye():
    signs = np.array([1.0, -1.0, 1.0, -1.0])
    samples = np.array([[0.2, 1.0], [-0.2, -1.0], [0.4, 1.0], [-0.4, -1.0]])
    curve = ber.log_bathtub(ber.margins((signs, samples)), 0.1)
    expected = [(2 * ber.q_function(2.0) + 2 * ber.q_function(4.0)) / 4, ber.q_function(10.0)]
    assert np.exp(curve) == pytest.approx(expected, rel=1e-9)


def test_wrong_sign_samples_count_as_errors():
    signs = np.array([1.0, -1.0])
    samples = np.array([[1.0], [1.0]])
    assert math.exp(ber.log_bathtub(ber.margins((signs, samples)), 0.01)[0]) == pytest.approx(0.5, rel=1e-9)


def test_sensitivity_of_an_open_eye():
    # every sample at 0.5 Z0 per ampere of peak-to-peak input: A = 2 Q sigma / Z0
    Z0, sigma = 1e5, 20e-3
    signs = np.array([1.0, -1.0, -1.0, 1.0])
    samples = 0.5 * Z0 * np.stack([signs, 0.5 * signs], axis=1)
    found = ber.sensitivity((signs, samples), sigma)
    assert found == pytest.approx(2 * ber.q_for_ber(1e-12) * sigma / Z0, rel=1e-6)


def flat_eye(signs, Z0):
    # every sample at 0.5 Z0 per ampere of peak-to-peak input
    signs = np.array(signs, dtype=float)
    return signs, 0.5 * Z0 * np.stack([signs, 0.9 * signs], axis=1)


def test_sensitivity_with_the_threshold_off_the_middle():
    # Three bits of one sign lose margin V and one gains it, far beyond the noise: 3/4 Q((0.5 A Z0 - V) / sigma)
    # meets the target, so A = 2 (q(4e-12 / 3) sigma + V) / Z0. The other sign leaves one bit of four.
    Z0, sigma, threshold = 1e5, 20e-3, 0.2
    eye = flat_eye([1, 1, -1, 1], Z0)
    above = 2 * (ber.q_for_ber(4e-12 / 3) * sigma + threshold) / Z0
    below = 2 * (ber.q_for_ber(4e-12) * sigma + threshold) / Z0
    assert ber.sensitivity(eye, sigma, threshold) == pytest.approx(above, rel=1e-6)
    assert ber.sensitivity(eye, sigma, -threshold) == pytest.approx(below, rel=1e-6)
    assert above > below * 1.005


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_worst_sensitivity_takes_the_worse_eye_and_sign(order):
    Z0, sigma, threshold = 1e5, 20e-3, 0.2
    eyes = {"wide": flat_eye([1, 1, -1, 1], Z0), "narrow": flat_eye([-1, -1, 1, -1], 0.8 * Z0)}
    (value, name, sign), cases = ber.worst_sensitivity({key: eyes[key] for key in order}, sigma, threshold)
    # the narrow eye has three bits of minus sign, which a threshold below the middle hurts
    assert (name, sign) == ("narrow", -1.0)
    assert value == pytest.approx(2 * (ber.q_for_ber(4e-12 / 3) * sigma + threshold) / (0.8 * Z0), rel=1e-6)
    assert len(cases) == 4 and value == max(cases.values())


def test_sensitivity_sums_every_bit_that_matters():
    # 4000 bits at one margin and 4000 at a margin 2% higher: the second half adds almost as much as the first,
    # so the kept bits must grow past the first 256 of each sign
    count, Z0, sigma = 4000, 1e5, 20e-3
    signs = np.tile([1.0, -1.0], count)
    scale = np.repeat([1.0, 1.02], count)
    eye = (signs, (0.5 * Z0 * signs * scale)[:, None])
    found = ber.sensitivity(eye, sigma)
    everything = ber.log_bathtub(ber.margins(eye, found), sigma)[0]
    assert everything == pytest.approx(math.log(1e-12), abs=2e-3)


def test_bench_sensitivity_takes_prbs15_where_the_loop_moves_the_baseline():
    # a loop with its lower cutoff near 1 MHz droops over PRBS15's long runs far more than over PRBS7
    receiver = Receiver(tia=single_pole_tia(1e9), level_shift=FLAT_SHIFT, cells=(),
                        buffer=Buffer(A_B=1.0, f_B=1e15), loop=OffsetLoop(G0=1e-2, f_i=1e4, f_p1=1e15, f_p2=1e15))
    (value, name, sign), cases = bench.sensitivities(receiver, 20e-3)
    assert name == "PRBS15"
    assert set(cases) == {(pattern, side) for pattern in ("PRBS7", "PRBS15") for side in (1.0, -1.0)}
    assert value > 1.1 * max(cases["PRBS7", 1.0], cases["PRBS7", -1.0])


def test_closed_eye_has_no_sensitivity():
    signs = np.array([1.0, -1.0])
    samples = np.array([[1.0, -1.0], [1.0, -1.0]])
    with pytest.raises(MeasureError, match="closed"):
        ber.sensitivity((signs, samples), 0.01)


def test_opening_of_a_v_shaped_bathtub():
    samples_per_bit = 10
    delay = np.arange(40)
    curve = np.log(1e-12) + 2.0 * np.abs(delay - 20)
    # at or below the target within 0 of the centre only, so the opening is zero width
    assert ber.opening_ui(curve, samples_per_bit) == pytest.approx(0.0)
    curve = np.log(1e-12) + 2.0 * (np.abs(delay - 20) - 5)
    assert ber.opening_ui(curve, samples_per_bit) == pytest.approx(1.0)


def test_best_delay_is_the_eye_centre():
    # the ratio is equally negligible at delays 1 and 2; the worst bit has more margin at delay 2
    signs = np.array([1.0, -1.0])
    samples = np.array([[0.0, 1.0, 2.0, 0.5], [0.0, -2.0, -1.5, -0.5]])
    best, curve = ber.best_delay((signs, samples), 1e-3, 1.0)
    assert best == 2
    assert curve[1] < np.log(1e-100) and curve[2] < np.log(1e-100)


def test_opening_refuses_a_bathtub_without_walls():
    with pytest.raises(MeasureError, match="end of the window"):
        ber.opening_ui(np.full(20, np.log(1e-20)), 10)


def test_noise_density_must_be_positive():
    with pytest.raises(MeasureError, match="not positive"):
        ber.log_bathtub(np.ones((2, 2)), 0.0)
    with pytest.raises(MeasureError, match="not positive"):
        ber.sensitivity(flat_eye([1, -1], 1e5), 0.0)


def test_limited_cell_settles_at_its_swing():
    cell = GainCell(Gm1=2e-3, Gm2=1.5e-3, Gmf=0.3e-3, R1=1250, R2=1250, C1=50e-15, C2=80e-15, V_L=0.4)
    step = 1e-12
    for sign in (1, -1):
        output = integrate_cell(cell, np.full(3000, sign * 1.0), step)
        assert output[-1] == pytest.approx(sign * 0.4, rel=0.01)
    small = integrate_cell(cell, np.full(3000, 1e-4), step)
    assert small[-1] == pytest.approx(1e-4 * cell.A0, rel=1e-3)


def test_gm1_limits_at_its_own_tail():
    # Gmf and Gm2 linear: V1 settles at R1 I_1 for a large input, and V2 at Gm2 R2 V1 / (1 + loop)
    cell = GainCell(Gm1=2e-3, Gm2=1.5e-3, Gmf=0.3e-3, R1=1250, R2=1250, C1=50e-15, C2=80e-15, I_1=200e-6)
    output = integrate_cell(cell, np.full(3000, 1.0), 1e-12)
    assert output[-1] == pytest.approx(1250 * 200e-6 * 1.5e-3 * 1250 / (1 + cell.loop), rel=1e-3)
    small = integrate_cell(cell, np.full(3000, 1e-4), 1e-12)
    assert small[-1] == pytest.approx(1e-4 * cell.A0, rel=1e-3)


def test_gmf_limits_at_its_own_tail():
    # Gm1 and Gm2 linear and the feedback steered fully: V1 = R1 (Gm1 v - I_f), V2 = Gm2 R2 V1
    cell = GainCell(Gm1=2e-3, Gm2=1.5e-3, Gmf=0.3e-3, R1=1250, R2=1250, C1=50e-15, C2=80e-15, I_f=10e-6)
    drive = 0.5
    output = integrate_cell(cell, np.full(3000, drive), 1e-12)
    assert output[-1] == pytest.approx(1.5e-3 * 1250 * 1250 * (2e-3 * drive - 10e-6), rel=1e-3)


def test_jitter_of_shifted_crossings():
    time = np.arange(0, 8e-9, 1e-12)
    square = np.sin(math.pi * time / 1e-9)
    assert jitter_ui(time, square) == pytest.approx(0.0, abs=1e-3)
    shifted = np.where(time < 4e-9, square, np.sin(math.pi * (time - 0.1e-9) / 1e-9))
    assert jitter_ui(time, shifted) == pytest.approx(0.1, abs=2e-3)
