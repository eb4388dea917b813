import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dowel.wrdata import DataError
from model import ber, bench, decks, fit
from model.blocks import Buffer, GainCell, LevelShift, OffsetLoop, Tia, laplace
from model.decks import SimulationError
from model.fit import FitError
from model.variants import RECEIVER

FREQ = np.logspace(5, np.log10(20e9), 107)
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def tia_runs(tia, freq=FREQ):
    z = tia.response(freq)
    return z / tia.amplifier(freq), z


def cell_runs(cell, freq=FREQ):
    # node 1: y1 V1 + Gmf V2 = Gm1 Vin + I1, node 2: -Gm2 V1 + y2 V2 = I2
    s = laplace(freq)
    y1, y2 = 1 / cell.R1 + s * cell.C1, 1 / cell.R2 + s * cell.C2
    det = y1 * y2 + cell.Gm2 * cell.Gmf

    def solve(rhs1, rhs2):
        return (y2 * rhs1 - cell.Gmf * rhs2) / det, (cell.Gm2 * rhs1 + y1 * rhs2) / det

    v_in = np.full(len(freq), 0.3 + 0.1j)
    v1_a, v2_a = solve(cell.Gm1 * v_in, 0)
    return (v_in, v1_a), solve(1.0, 0), solve(0, 1.0), v2_a / v_in


def test_tia_fit_returns_its_parameters():
    tia = Tia(A=8.2, T_A=85e-12, R_F=2580, C_T=338e-15, C_F=13e-15)
    found = fit.fit_tia(FREQ, *tia_runs(tia))
    for name in ("A", "T_A", "R_F", "C_T", "C_F"):
        assert getattr(found, name) == pytest.approx(getattr(tia, name), rel=1e-6)


def test_tia_fit_refuses_a_non_inverting_amplifier():
    tia = Tia(A=8.2, T_A=85e-12, R_F=2580, C_T=338e-15)
    v_in, z = tia_runs(tia)
    with pytest.raises(FitError, match="TIA"):
        fit.fit_tia(FREQ, -v_in, z)


def test_cell_fit_returns_its_poles():
    cell = GainCell(Gm1=2.3e-3, Gm2=1.5e-3, Gmf=0.33e-3, R1=1270, R2=1260, C1=55e-15, C2=80e-15, V_L=0.41)
    found = fit.fit_cell(1, FREQ, *cell_runs(cell), swing=0.41)
    for name in ("Gm1", "Gm2", "Gmf", "R1", "R2", "C1", "C2"):
        assert getattr(found, name) == pytest.approx(getattr(cell, name), rel=1e-6)
    assert found.wn == pytest.approx(cell.wn, rel=1e-6) and found.zeta == pytest.approx(cell.zeta, rel=1e-6)


def test_cell_fit_with_swapped_nodes_fails():
    cell = GainCell(Gm1=2.3e-3, Gm2=1.5e-3, Gmf=0.33e-3, R1=1270, R2=1260, C1=55e-15, C2=80e-15)
    signal, node1, node2, response = cell_runs(cell)
    with pytest.raises(FitError):
        fit.fit_cell(1, FREQ, signal, node2, node1, response, 0.4)


def test_cell_off_its_two_poles_fails():
    cell = GainCell(Gm1=2.3e-3, Gm2=1.5e-3, Gmf=0.33e-3, R1=1270, R2=1260, C1=55e-15, C2=80e-15)
    signal, node1, node2, response = cell_runs(cell)
    slow = response / (1 + laplace(FREQ) / (2 * np.pi * 1e9))
    with pytest.raises(FitError, match="cell 2"):
        fit.fit_cell(2, FREQ, signal, node1, node2, slow, 0.4)


def test_level_shift_fit_returns_its_doublet():
    shift = LevelShift(H0=0.993, H_inf=0.935, tau_p=24e-9)
    v_in = np.full(len(FREQ), 1.0 + 0j)
    found = fit.fit_level_shift(FREQ, v_in, shift.response(FREQ))
    assert found.H0 == pytest.approx(0.993, rel=1e-5)
    assert found.H_inf == pytest.approx(0.935, rel=1e-5)
    assert found.tau_p == pytest.approx(24e-9, rel=1e-4)


def test_buffer_fit_returns_its_pole():
    buffer = Buffer(A_B=1.39, f_B=5.9e9, V_L=0.39)
    v_in = np.full(len(FREQ), 0.2 + 0j)
    found = fit.fit_buffer(FREQ, v_in, v_in * buffer.response(FREQ), 0.39)
    assert found.A_B == pytest.approx(1.39, rel=1e-9) and found.f_B == pytest.approx(5.9e9, rel=1e-9)


def test_loop_fit_returns_its_poles():
    freq = np.logspace(2, 8, 121)
    loop = OffsetLoop(G0=2.1e-3, f_i=2.4e3, f_p1=2.1e6, f_p2=19e6)
    found = fit.fit_loop(freq, loop.response(freq))
    assert found.G0 == pytest.approx(2.1e-3, rel=1e-4)
    assert found.f_i == pytest.approx(2.4e3, rel=1e-4)
    assert found.f_p1 == pytest.approx(2.1e6, rel=1e-3)


def test_loop_fit_off_its_data_fails():
    freq = np.logspace(2, 8, 121)
    loop = OffsetLoop(G0=2.1e-3, f_i=2.4e3, f_p1=2.1e6, f_p2=19e6)
    # a notch the three poles can't follow
    notch = 1 - 0.5 * np.exp(-np.log(freq / 3e4) ** 2)
    with pytest.raises(FitError, match="offset loop"):
        fit.fit_loop(freq, loop.response(freq) * notch)


def test_read_print(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("title\n-----\nIndex   levels\n-----\n0\t8.18e-01\t\n1\t8.19e-01\n2\t1.46\n3\t0.89\n")
    assert fit.read_print(path, "levels", 4) == [0.818, 0.819, 1.46, 0.89]
    path.write_text("Index   levels\n0\t8.18e-01\n1\t8.19e-01\n3\t0.89\n")
    with pytest.raises(DataError, match="indices"):
        fit.read_print(path, "levels", 4)
    path.write_text("Index   levels\n0\t8.18e-01\n1\tnan\n2\t1.46\n3\t0.89\n")
    with pytest.raises(DataError, match="not finite"):
        fit.read_print(path, "levels", 4)
    path.write_text("Index   levels\n0\t8.18e-01\n1\tvolts\n2\t1.46\n3\t0.89\n")
    with pytest.raises(DataError, match="not a number"):
        fit.read_print(path, "levels", 4)
    with pytest.raises(DataError, match="missing"):
        fit.read_print(tmp_path / "absent.txt", "levels", 4)


def test_limit_swings_need_both_signs(tmp_path):
    table = "Index   swing\n0\t{}\n1\t-0.47\n2\t-0.48\n3\t-0.49\n"
    (tmp_path / "limit_plus.txt").write_text(table.format(-0.46))
    (tmp_path / "limit_minus.txt").write_text(table.format(0.47).replace("-", ""))
    assert fit.limit_swings(tmp_path) == pytest.approx([0.465, 0.47, 0.48, 0.49])
    (tmp_path / "limit_minus.txt").write_text(table.format(-0.47))
    with pytest.raises(FitError, match="does not change sign"):
        fit.limit_swings(tmp_path)


def test_receiver_without_runs_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        fit.receiver(tmp_path)


def test_garbled_signal_run_fails(tmp_path):
    (tmp_path / "signal.dat").write_text(" frequency v_in v_in\n 1e6 3.2e2 2e-1\n 2e6 3.2e2 oops\n")
    (tmp_path / "limit_plus.txt").write_text("0\t0.4\n1\t0.4\n2\t0.4\n3\t0.4\n")
    (tmp_path / "limit_minus.txt").write_text("0\t-0.4\n1\t-0.4\n2\t-0.4\n3\t-0.4\n")
    with pytest.raises(DataError, match="not a number"):
        fit.receiver(tmp_path)


def test_noise_density_referred_to_the_input():
    ac_freq = np.logspace(3, 10, 71)
    z = 1e5 / (1 + 1j * ac_freq / 1e9)
    noise_freq = np.logspace(6, 10, 41)
    onoise = 1e-12 * np.abs(1e5 / (1 + 1j * noise_freq / 1e9))
    assert fit.input_noise_density(noise_freq, onoise, ac_freq, z) == pytest.approx(np.full(41, 1e-12), rel=1e-3)
    with pytest.raises(FitError, match="negative"):
        fit.input_noise_density(noise_freq, -onoise, ac_freq, z)


def schematic_netlist(tmp_path):
    # the leaf cells as signoff lists them, from their schematics
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("gain_cell", "la_bias")))
    return path


def test_decks_hold_the_project_rules(tmp_path):
    netlist = schematic_netlist(tmp_path)
    cells = decks.netlist_cells(netlist)
    chain = decks.chain_deck("header.spice", netlist, cells)
    for text in (chain, decks.loop_deck("h", netlist, 1.46, 0.82, 0.82), decks.receiver_deck("h", netlist)):
        assert "set num_threads=1" in text and "optran 1 1 1 0 1n 0" in text
        assert not any("klu" in line.lower() for line in text.split("\n") if not line.startswith("*"))
        assert text.startswith("* ")
        assert text.count("circuits/limiting_amp.sp") == 1
    assert '.include "header.spice"' in chain and f'.include "{netlist}"' in chain
    for index in RECEIVER.cell_numbers:
        assert f"in1p{index} 0 xla.xcell{index}.n1p" in chain
    assert 'let v1_2 = v("xla.xcell2.n1p") - v("xla.xcell2.n1m")' in chain
    assert "noise v(outp,outn) ipd" in decks.receiver_deck("h", netlist)


def test_schematic_limiter_nets(tmp_path):
    cells = decks.netlist_cells(schematic_netlist(tmp_path))
    assert [cell.inputs for cell in cells] == [("lad", "lsm"), ("xla.stage1p", "xla.stage1n"),
                                               ("xla.stage2p", "xla.stage2n")]
    assert [cell.node1 for cell in cells] == [(f"xla.xcell{index}.n1p", f"xla.xcell{index}.n1m") for index in (1, 2, 3)]
    assert cells[-1].node2 == ("lap", "lan")


def test_flat_extracted_limiter_nets(tmp_path):
    # one extracted block: names of its own, fingers with drain and source either way round, dummies
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_limiter_flat.spice").read_text())
    cells = decks.netlist_cells(netlist)
    assert [cell.node1 for cell in cells] == [(f"xla.gain_cell_{index}/n1p", f"xla.gain_cell_{index}/a_52_33#")
                                              for index in (0, 1, 2)]
    assert [cell.node2 for cell in cells] == [("xla.a_410_120#", "xla.a_410_180#"), ("xla.stage2p", "xla.stage2n"),
                                              ("lap", "lan")]
    chain = decks.chain_deck("h", netlist, cells)
    assert "circuits/limiting_amp.sp" not in chain
    assert 'let vin2 = v("xla.a_410_120#") - v("xla.a_410_180#")' in chain


def test_limiter_with_an_unknown_device_on_its_input_fails():
    text = (CASES / "model_limiter_flat.spice").read_text().replace(
        ".ends", "X99 extra INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(decks.NetlistError, match="gated by lad"):
        decks.limiter_cells(text, "")


def test_limiter_missing_fails():
    with pytest.raises(decks.NetlistError, match="no subcircuit limiting_amp"):
        decks.limiter_cells("* empty\n", "* empty\n")


# Tails of the pairs

def test_tail_of_a_pair():
    # a 100 uA tail at a linear current of 150 uA passes 100 tanh(1.5) = 90.51 uA
    assert fit.tail("pair", 100e-6 * math.tanh(1.5), 150e-6) == pytest.approx(100e-6, rel=1e-9)
    assert fit.tail("pair", -100e-6 * math.tanh(1.5), -150e-6) == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(FitError, match="same sign"):
        fit.tail("pair", 90e-6, -150e-6)
    with pytest.raises(FitError, match="does not limit"):
        fit.tail("pair", 150e-6, 150e-6)


def write_print(path, name, values):
    path.write_text(f"Index   {name}\n" + "".join(f"{index}\t{value:.10e}\n" for index, value in enumerate(values)))


def test_tails_from_the_operating_points(tmp_path):
    cell = GainCell(Gm1=2e-3, Gm2=2e-3, Gmf=0.5e-3, R1=1e3, R2=1e3, C1=5e-15, C2=5e-15, V_L=0.4)
    # hand-computed: Gmf at 0.6 V passes 100 uA tanh(3) = 99.505 uA, so V1 = -0.099505 V; with 0.3 V in and
    # 0.4 V out, Gm1 passes 300 uA tanh(2) = 289.208 uA and Gmf 100 uA tanh(2) = 96.403 uA, so V1 = 0.192806 V
    for index in (1, 2, 3):
        write_print(tmp_path / f"feedback_{index}.txt", "feedback", [0.0, -0.0995055, 0.6])
    write_print(tmp_path / "nodes_plus.txt", "nodes", [0.3, 0.1928055, 0.4] * 3)
    write_print(tmp_path / "nodes_minus.txt", "nodes", [-0.3, -0.1928055, -0.4] * 3)
    found = fit.tail_limits(tmp_path, [cell] * 3)
    for fitted in found:
        assert fitted.I_f == pytest.approx(100e-6, rel=1e-5)
        assert fitted.I_1 == pytest.approx(300e-6, rel=1e-4)
        assert fitted.Gm1 == cell.Gm1 and fitted.V_L == cell.V_L
    write_print(tmp_path / "feedback_2.txt", "feedback", [0.0, 0.0995055, 0.6])
    with pytest.raises(FitError, match="cell 2 Gmf"):
        fit.tail_limits(tmp_path, [cell] * 3)
    (tmp_path / "nodes_minus.txt").unlink()
    with pytest.raises(DataError, match="missing"):
        fit.tail_limits(tmp_path, [cell] * 3)


# The bench's figures on a run folder of known blocks (tests/cases/model_run/generate.py)

def test_agreement_in_both_orders():
    assert bench.agreement_pct(1100.0, 1000.0) == pytest.approx(10.0, rel=1e-12)
    assert bench.agreement_pct(1000.0, 1100.0) == pytest.approx(100 / 11, rel=1e-12)
    assert bench.agreement_pct(1000.0, 1000.0) == 0.0


def test_known_run_is_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "model_run" / "generate.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in (CASES / "model_run").iterdir() if path.suffix != ".py")
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / "model_run" / name).read_text(), name


def test_bench_figures_of_a_known_run():
    found, notes = bench.figures(CASES / "model_run")
    # one pole at 1 GHz against 900 MHz, each read against its level at 30 MHz
    edge = math.sqrt(1 + 2 * (30e6 / 1e9) ** 2)
    assert found["bandwidth_mhz"] == pytest.approx(1000 * edge, rel=1e-3)
    assert found["bandwidth_error_pct"] == pytest.approx(100 / 9, abs=0.1)
    # white 7.8 pA/rtHz through one pole at 1 GHz from 1 MHz to 10 GHz, and 2 uA at the threshold: half the bits
    # lose that margin, so A = 2 (q(2e-12) sigma + 2 uA); PRBS7's extra one and the ISI add about 1%
    sigma = 7.8e-12 * math.sqrt(1e9 * (math.atan(10) - math.atan(1e-3)))
    expected = 2 * (ber.q_for_ber(2e-12) * sigma + 2e-6) * 1e6
    assert found["sensitivity_uapp"] == pytest.approx(expected, rel=0.015)
    for case in ("PRBS7 +2 uA", "PRBS7 -2 uA", "PRBS15 +2 uA", "PRBS15 -2 uA"):
        assert case in notes[1]


def test_output_noise_of_a_known_run():
    receiver = fit.receiver(CASES / "model_run")
    _, freq, density = bench.transistors(CASES / "model_run")
    assert density == pytest.approx(np.full(len(freq), 7.8e-12), rel=1e-6)
    sigma = 7.8e-12 * math.sqrt(1e9 * (math.atan(10) - math.atan(1e-3)))
    assert receiver.output_noise(freq, density) == pytest.approx(sigma * receiver.midband(), rel=2e-3)


def test_tails_of_a_known_run():
    for cell in fit.receiver(CASES / "model_run").cells:
        assert cell.I_1 == pytest.approx(300e-6, rel=1e-6) and cell.I_f == pytest.approx(100e-6, rel=1e-6)
        assert cell.I_2 == pytest.approx(400e-6, rel=1e-6)


def test_bench_figures_with_a_garbled_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "model_run", run)
    text = (run / "noise.dat").read_text().split("\n")
    text[5] = text[5].replace("e-", "x-", 1)
    (run / "noise.dat").write_text("\n".join(text))
    with pytest.raises(DataError, match="not a number"):
        bench.figures(run)
    (run / "noise.dat").unlink()
    with pytest.raises(DataError, match="missing"):
        bench.figures(run)


@pytest.mark.parametrize("body", [".include nofile.inc\n", "r1 a 0 1k\n.control\nop\nwrdata out.dat v(nothere)\n.endc\n"])
def test_failed_simulation_raises(tmp_path, body):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    with pytest.raises(SimulationError, match="ngspice failed"):
        decks.run(tmp_path, "broken", "* broken deck\n" + body + ".end\n")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2
