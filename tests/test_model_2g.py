import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dowel.measure import MeasureError
from dowel.wrdata import DataError
from model import bathtubs, ber, bench, decks, fit
from model.blocks import Buffer, LevelShift, OffsetLoop, Tia
from model.receiver import Receiver
from model.variants import RECEIVER, RECEIVER_2G, VARIANTS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN_2G = CASES / "model_run_2g"
NOISE_DENSITY = 7.8e-12


def known_chain(freq):
    # the known run's blocks above a few MHz, over their level at 30 MHz: the TIA's pole at 2 GHz, four
    # Butterworth cells at 10 GHz and the buffer's pole at 20 GHz
    def chain(f):
        x = 1j * np.asarray(f, dtype=float)
        return 1 / (1 + x / 2e9) / (1 + math.sqrt(2) * x / 10e9 + (x / 10e9) ** 2) ** 4 / (1 + x / 20e9)
    return np.abs(chain(freq)) / abs(chain(30e6))


def known_noise(high):
    # input-referred rms of the white density through the known chain, from 1 MHz to `high`
    freq = np.linspace(1e6, high, 400001)
    power = NOISE_DENSITY ** 2 * known_chain(freq) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


SIGMA_2G = known_noise(4e9)


# Variants

def test_variants_known_answers():
    assert RECEIVER_2G.unit_interval == pytest.approx(0.5e-9, rel=1e-12)
    assert RECEIVER.unit_interval == pytest.approx(1e-9, rel=1e-12)
    assert RECEIVER_2G.noise_band == (1e6, 4e9) and RECEIVER.noise_band == (1e6, 10e9)
    assert RECEIVER_2G.cell_numbers == (1, 2, 3, 4) and RECEIVER.cell_numbers == (1, 2, 3)
    assert (RECEIVER_2G.tia, RECEIVER_2G.limiter, RECEIVER_2G.offset_loop, RECEIVER_2G.bias) == (
        "tia_2g", "limiting_amp_2g", "offset_loop_2g", "bias_2g")
    assert (RECEIVER.tia, RECEIVER.limiter, RECEIVER.offset_loop, RECEIVER.bias) == (
        "tia", "limiting_amp", "offset_loop", "bias")
    assert RECEIVER_2G.sense_cell == 2 and RECEIVER.sense_cell == 0
    assert RECEIVER_2G.limiter_nets == ("lad", "lsm", "lap", "lan", "sensep", "sensen", "ila", "vdd", "0")
    assert RECEIVER.limiter_nets == ("lad", "lsm", "lap", "lan", "ila", "vdd", "0")
    assert RECEIVER_2G.bias_outputs[-1] == "ilos" and "ilos" not in RECEIVER.bias_outputs
    assert RECEIVER_2G.fixture == "benches/receiver_2g_fixture.inc"
    assert set(VARIANTS) == {"receiver", "receiver_2g"}


@pytest.mark.parametrize("unit_interval", [0.5e-9, 1e-9])
def test_unit_interval_sets_the_bit_time(unit_interval):
    # one real pole at 1 GHz: a bit after a falling edge from a long run of ones the output is
    # R_T (exp(-T / tau) sinh(x) / x - 1/2), where the 30 ps edge adds sinh(x) / x with x = 15 ps / tau
    f_pole, R_F, A = 1e9, 1e4, 1e4
    tia = Tia(A=A, T_A=1e-18, R_F=R_F, C_T=(A + 1) / (2 * math.pi * f_pole * R_F))
    receiver = Receiver(tia=tia, level_shift=LevelShift(H0=1.0, H_inf=1.0, tau_p=1e-9), cells=(),
                        buffer=Buffer(A_B=1.0, f_B=1e15), loop=OffsetLoop(G0=1e-15, f_i=1.0, f_p1=1e15, f_p2=1e15),
                        unit_interval=unit_interval)
    waveform = receiver.unit_waveform([1] * 16 + [0] * 16, 64)
    tau, x = 1 / (2 * math.pi * f_pole), 15e-12 * 2 * math.pi * f_pole
    expected = tia.R_T * (math.exp(-unit_interval / tau) * math.sinh(x) / x - 0.5)
    assert waveform[17 * 64] == pytest.approx(expected, abs=2e-3 * tia.R_T)


# Decks of the variant

def schematic_netlist_2g(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("gain_cell", "la_bias_2g")))
    return path


def test_schematic_limiter_nets_of_the_variant(tmp_path):
    cells = decks.netlist_cells(schematic_netlist_2g(tmp_path), RECEIVER_2G)
    assert len(cells) == 4
    assert [cell.inputs for cell in cells] == [("lad", "lsm"), ("xla.stage1p", "xla.stage1n"),
                                               ("sensep", "sensen"), ("xla.stage3p", "xla.stage3n")]
    assert [cell.node1 for cell in cells] == [(f"xla.xcell{index}.n1p", f"xla.xcell{index}.n1m")
                                              for index in (1, 2, 3, 4)]
    assert cells[1].node2 == ("sensep", "sensen") and cells[-1].node2 == ("lap", "lan")


def test_decks_of_the_variant(tmp_path):
    netlist = schematic_netlist_2g(tmp_path)
    cells = decks.netlist_cells(netlist, RECEIVER_2G)
    chain = decks.chain_deck("h", netlist, cells, RECEIVER_2G)
    loop = decks.loop_deck("h", netlist, 1.46, 0.82, 0.82, RECEIVER_2G)
    whole = decks.receiver_deck("h", netlist, RECEIVER_2G)
    for text in (chain, loop, whole):
        assert "set num_threads=1" in text and "optran 1 1 1 0 1n 0" in text
        assert not any("klu" in line.lower() for line in text.split("\n") if not line.startswith("*"))
        assert text.startswith("* ")
        assert text.count("circuits/limiting_amp_2g.sp") == 1 and "circuits/limiting_amp.sp" not in text
    for text in (chain, loop):
        assert "xbias ibias vbp vbpls ila icml idac iloop ilos vdd 0 bias_2g" in text
    assert "xtiam in in tiam vbp vdd 0 tia_2g" in chain
    assert "xla lad lsm lap lan sensep sensen ila vdd 0 limiting_amp_2g" in chain
    assert "xlos sensep sensen ilos low los vdd 0 los_detector" in chain and "cwsp sensep 0 8f" in chain
    for index in (1, 2, 3, 4):
        assert f"in1p{index} 0 xla.xcell{index}.n1p" in chain and f"inject_n2_{index}.dat" in chain
    assert "in1p5" not in chain
    assert "wrdata signal.dat v_in v_tia v_ls" in chain and "v2_4 v_out" in chain
    assert "rilos ilos 0 10k" in loop and "riloop" not in loop
    assert "xloop sensep sensen ten iloop main dummy vdd 0 offset_loop_2g" in loop
    assert f'{ROOT}/circuits/receiver_2g.sp"' in whole and f'{ROOT}/benches/receiver_2g_fixture.inc"' in whole
    assert "noise v(outp,outn) ipd dec 20 1meg 10g" in whole


def test_decks_of_the_1g_receiver_have_no_detector(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("gain_cell", "la_bias")))
    cells = decks.netlist_cells(path)
    text = decks.chain_deck("h", path, cells) + decks.loop_deck("h", path, 1.46, 0.82, 0.82)
    assert "los_detector" not in text and "ilos" not in text and "_2g" not in text
    assert "vdd 0 offset_loop\n" in text
    assert "in1p4" not in text and "in1p3" in text


def test_variant_limiter_with_its_sense_ports_on_another_cell_fails():
    schematic = (ROOT / "circuits" / "limiting_amp_2g.sp").read_text()
    moved = (schematic.replace("stage1p stage1n SENSEP SENSEN", "stage1p stage1n stage2p stage2n")
             .replace("SENSEP SENSEN stage3p stage3n", "stage2p stage2n SENSEP SENSEN")
             .replace("stage3p stage3n OUTP OUTN", "SENSEP SENSEN OUTP OUTN"))
    assert moved.count("stage2p") == 2
    cells = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("gain_cell", "la_bias_2g"))
    with pytest.raises(decks.NetlistError, match="cell 2 drives .*sense ports"):
        decks.limiter_cells(cells, moved, RECEIVER_2G)


def test_variant_limiter_missing_fails():
    with pytest.raises(decks.NetlistError, match="no subcircuit limiting_amp_2g"):
        decks.limiter_cells("* empty\n", "* empty\n", RECEIVER_2G)


# The bench's figures on a run folder of the variant's known blocks

def test_known_run_of_the_variant_is_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "model_run" / "generate.py"), str(tmp_path), "--receiver",
                    "receiver_2g"], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in RUN_2G.iterdir())
    for name in written:
        assert (tmp_path / name).read_text() == (RUN_2G / name).read_text(), name


def test_fitted_variant_has_four_cells_and_half_the_unit_interval():
    receiver = fit.receiver(RUN_2G, RECEIVER_2G)
    assert len(receiver.cells) == 4
    assert receiver.unit_interval == pytest.approx(0.5e-9, rel=1e-12)
    # TIA A R_F / (A + 1) = 9901 Ohm, level shift 0.98 above its pole, four cells of Gm1 Gm2 R^2 / 2 = 2 and
    # the buffer 1
    assert receiver.midband() == pytest.approx(100 / 101 * 10e3 * 0.98 * 2 ** 4, rel=2e-3)


def test_bench_figures_of_the_variant_known_run():
    found, notes = bench.figures(RUN_2G, RECEIVER_2G)
    # the known chain against one pole at 1.8 GHz, each read against its level at 30 MHz
    model = brentq(lambda f: known_chain(f) - 1 / math.sqrt(2), 1e9, 4e9, xtol=1e3)
    transistors = 1.8e9 * math.sqrt(1 + 2 * (30e6 / 1.8e9) ** 2)
    assert found["bandwidth_mhz"] == pytest.approx(model / 1e6, rel=1e-3)
    assert found["bandwidth_error_pct"] == pytest.approx((model - transistors) / transistors * 100, abs=0.1)
    # the white 7.8 pA/rtHz from 1 MHz to 4 GHz (to 2 or 8 GHz would move this by 8% and 3%), and 2 uA at the
    # threshold: half the bits lose that margin, so A = 2 (q(2e-12) sigma + 2 uA)
    expected = 2 * (ber.q_for_ber(2e-12) * SIGMA_2G + 2e-6) * 1e6
    assert found["sensitivity_uapp"] == pytest.approx(expected, rel=0.015)
    assert "from 1 MHz to 4 GHz at 2 Gb/s" in notes[0]
    cases = [float(word) for word in notes[1].split("(")[1].split(" uApp)")[0].replace(",", "").split()
             if word.replace(".", "").isdigit()]
    assert len(cases) == 4 and found["sensitivity_uapp"] == pytest.approx(max(cases), abs=1e-3)


def test_output_noise_of_the_variant_stops_at_4_ghz():
    receiver = fit.receiver(RUN_2G, RECEIVER_2G)
    _, freq, density = bench.transistors(RUN_2G)
    assert freq[-1] == pytest.approx(10e9)
    sigma = receiver.output_noise(freq, density, *RECEIVER_2G.noise_band)
    assert sigma == pytest.approx(SIGMA_2G * receiver.midband(), rel=2e-3)
    for high in (2e9, 8e9):
        assert receiver.output_noise(freq, density, 1e6, high) == pytest.approx(
            known_noise(high) * receiver.midband(), rel=2e-3)
    assert known_noise(2e9) < 0.95 * SIGMA_2G


def test_limited_waveform_of_the_variant_spans_its_bits():
    receiver = fit.receiver(RUN_2G, RECEIVER_2G)
    time, output = receiver.limited_waveform(ber.PRBS7_BITS, 20e-6)
    assert time[-1] + time[1] == pytest.approx(127 * 0.5e-9, rel=1e-9)
    assert np.all(np.isfinite(output)) and np.max(np.abs(output)) < 0.35


def test_limited_waveform_refuses_a_step_too_long_for_its_poles():
    # the 1 Gb/s known run has its buffer's pole at 100 GHz, and 1 ns / 64 times 2 pi 100 GHz is 9.8
    receiver = fit.receiver(CASES / "model_run")
    with pytest.raises(MeasureError, match="too long for a pole at 100 GHz"):
        receiver.limited_waveform(ber.PRBS7_BITS, 20e-6)


def test_variant_run_read_as_the_1g_receiver_fails():
    with pytest.raises(DataError, match="expected 4 values of swing"):
        fit.receiver(RUN_2G, RECEIVER)


def test_1g_run_read_as_the_variant_fails():
    with pytest.raises(DataError, match="expected 5 values of swing"):
        fit.receiver(CASES / "model_run", RECEIVER_2G)


def test_variant_run_without_its_fourth_cell_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN_2G, run)
    (run / "inject_n2_4.dat").unlink()
    with pytest.raises(DataError, match="missing"):
        bench.figures(run, RECEIVER_2G)


def test_variant_swings_and_tails_of_four_cells():
    assert fit.limit_swings(RUN_2G, 4) == pytest.approx([0.4, 0.4, 0.4, 0.4, 0.35])
    for cell in fit.receiver(RUN_2G, RECEIVER_2G).cells:
        assert cell.I_1 == pytest.approx(300e-6, rel=1e-6) and cell.I_f == pytest.approx(100e-6, rel=1e-6)


def test_bench_of_the_variant_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["receiver_2g"]) == 2


def test_bench_refuses_an_unknown_receiver():
    with pytest.raises(SystemExit) as stopped:
        bench.main(["receiver_3g"])
    assert stopped.value.code == 2


# Bathtubs of the variant

def test_bathtubs_of_the_variant(tmp_path):
    png, text = tmp_path / "bathtubs_2g.png", tmp_path / "figures.txt"
    assert bathtubs.main(["--receiver", "receiver_2g", "--run", "the known run", str(png), str(text),
                          f"tt={RUN_2G}"]) == 0
    assert png.stat().st_size > 10000
    lines = text.read_text().split("\n")
    assert "runs of receiver_2g, the known run" in lines[0]
    figures = dict(line.split(" = ") for line in lines[1:] if line)
    assert float(figures["tt input_noise_ua"]) == pytest.approx(SIGMA_2G * 1e6, rel=2e-3)
    found, _ = bench.figures(RUN_2G, RECEIVER_2G)
    worst = max(float(figures[f"tt {name}_sensitivity_offset_uapp"]) for name in ("PRBS7", "PRBS15"))
    assert worst == pytest.approx(found["sensitivity_uapp"], rel=1e-3)


@pytest.mark.parametrize("run", ["tt", f"tt={CASES / 'absent'}"])
def test_bathtubs_with_a_bad_run_fail(tmp_path, run):
    assert bathtubs.main(["--receiver", "receiver_2g", str(tmp_path / "a.png"), str(tmp_path / "a.txt"), run]) == 1
    assert not (tmp_path / "a.png").exists()
