import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.limiter_figures import capacitance, limiting, read_values, response, worst_margin
from dowel.measure import MeasureError
from dowel.wrdata import DataError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FREQUENCY = np.logspace(7, math.log10(3e10), 176)


def second_order(gain, natural, zeta, frequency=FREQUENCY):
    s = 2j * np.pi * frequency / (2 * np.pi * natural)
    return gain / (1 + 2 * zeta * s + s * s)


def square(time, delay=0.0, bit=1e-9, start=1e-9, edge=30e-12):
    """1010 pattern between -1 and +1 with linear edges, low before `start`."""
    corners_time = [0.0]
    corners_level = [-1.0]
    moment = start
    level = -1.0
    while moment < time[-1] + bit:
        corners_time += [moment + delay, moment + delay + edge]
        corners_level += [level, -level]
        level = -level
        moment += bit
    return np.interp(time, corners_time, corners_level)


# Small-signal figures

def test_butterworth_section():
    figures = response(FREQUENCY, second_order(10 ** (10 / 20), 3e9, 1 / math.sqrt(2)), damping=True)
    assert figures["gain_db"] == pytest.approx(10, abs=0.01)
    assert figures["f3db_hz"] == pytest.approx(3e9, rel=0.01)
    assert figures["natural_hz"] == pytest.approx(3e9, rel=0.01)
    assert figures["peaking_db"] < 0.01
    assert figures["zeta"] == pytest.approx(0.707, rel=0.02)
    assert figures["polarity"] == 1


def test_underdamped_section():
    zeta = 0.4
    figures = response(FREQUENCY, second_order(2.0, 2e9, zeta), damping=True)
    peak = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta**2)))
    ratio = math.sqrt(1 - 2 * zeta**2 + math.sqrt((1 - 2 * zeta**2) ** 2 + 1))
    assert figures["peaking_db"] == pytest.approx(peak, abs=0.05)
    assert figures["f3db_hz"] == pytest.approx(2e9 * ratio, rel=0.01)
    assert figures["zeta"] == pytest.approx(zeta, rel=0.02)


def test_inverting_section_keeps_magnitudes_and_flags_polarity():
    upright = response(FREQUENCY, second_order(3.0, 3e9, 0.7), damping=True)
    inverted = response(FREQUENCY, -second_order(3.0, 3e9, 0.7), damping=True)
    assert inverted["polarity"] == -1
    for key in ("gain_db", "f3db_hz", "zeta"):
        assert inverted[key] == pytest.approx(upright[key], rel=1e-6)


def test_first_order_section_has_no_damping():
    first_order = 2.0 / (1 + 1j * FREQUENCY / 5e9)
    figures = response(FREQUENCY, first_order)
    assert figures["f3db_hz"] == pytest.approx(5e9, rel=0.01)
    assert "zeta" not in figures
    with pytest.raises(MeasureError):
        response(FREQUENCY, first_order, damping=True)


def test_flat_response_fails():
    with pytest.raises(MeasureError):
        response(FREQUENCY, np.full(FREQUENCY.size, 3.0 + 0j))


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        response(FREQUENCY[::-1], second_order(3.0, 3e9, 0.7))


# Input capacitance

def test_capacitance_of_a_parallel_rc():
    admittance = 1 / 20e3 + 2j * np.pi * FREQUENCY * 51e-15
    assert capacitance(FREQUENCY, admittance) == pytest.approx(51e-15, rel=0.01)


def test_capacitance_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        capacitance(FREQUENCY, 2j * np.pi * FREQUENCY * 51e-15, at=1e6)


# Worst device

def test_worst_margin_in_both_orders():
    margins = {"xt1": (0.33, 0.15), "xm1p": (1.18, 0.10)}
    assert worst_margin(margins) == ("xt1", pytest.approx(0.18))
    assert worst_margin(dict(reversed(list(margins.items())))) == ("xt1", pytest.approx(0.18))


def test_worst_margin_is_negative_when_a_device_is_in_triode():
    assert worst_margin({"xt1": (0.10, 0.15), "xm1p": (1.18, 0.10)})[1] == pytest.approx(-0.05)


def test_no_devices_fail():
    with pytest.raises(MeasureError):
        worst_margin({})


# Limiting

TIME = np.arange(0, 13e-9, 2e-12)


def test_full_and_half_limiting():
    wave_in = 0.01 * square(TIME)
    for amplitude, share in ((0.2, 1.0), (0.1, 0.5)):
        wave_out = amplitude * square(TIME, delay=250e-12)
        figures = limiting(TIME, wave_out, wave_in, 1.6 + wave_out / 2, full_swing=0.2)
        assert figures["limited"] == pytest.approx(share, rel=0.01)
        assert figures["swing_v"] == pytest.approx(amplitude, rel=0.01)
        assert figures["delay_s"] == pytest.approx(250e-12, abs=3e-12)


def test_inverted_output_shows_in_the_delay():
    wave_in = 0.01 * square(TIME)
    wave_out = -0.2 * square(TIME, delay=250e-12)
    figures = limiting(TIME, wave_out, wave_in, 1.6 + wave_out / 2, full_swing=0.2)
    assert figures["delay_s"] == pytest.approx(1.25e-9, abs=3e-12)


def test_short_run_fails():
    time = TIME[TIME < 6e-9]
    wave = square(time)
    with pytest.raises(MeasureError):
        limiting(time, 0.2 * wave, 0.01 * wave, 1.6 + 0.1 * wave, full_swing=0.2)


def test_missing_full_swing_fails():
    wave = square(TIME)
    with pytest.raises(MeasureError):
        limiting(TIME, 0.2 * wave, 0.01 * wave, 1.6 + 0.1 * wave, full_swing=0.0)


# Files

def test_table_is_read():
    table = read_table(CASES / "limiter_ac_good.txt", "frequency")
    assert table.scale[1] == pytest.approx(2e7)
    assert table.complex("response")[2] == pytest.approx(3.28 - 0.04j)


@pytest.mark.parametrize("name", ["limiter_ac_short_row.txt", "limiter_ac_nan.txt", "no_such_file.txt"])
def test_bad_table_fails(name):
    with pytest.raises(DataError):
        read_table(CASES / name, "frequency")


def test_values_are_read():
    values = read_values(CASES / "limiter_op_good.txt")
    assert values["low.xm1p"] == pytest.approx([1.18534, 0.10024])
    assert values["out_cm"][0] == pytest.approx(1.57035)


@pytest.mark.parametrize(
    "name", ["limiter_op_twice.txt", "limiter_op_empty_value.txt", "limiter_op_garbled.txt", "no_such_file.txt"]
)
def test_bad_values_fail(name):
    with pytest.raises(DataError):
        read_values(CASES / name)


# Post scripts on a synthetic run folder

def write_cell_run(folder, out_diff=0.0033):
    levels = ["own_in_cm 1.57", "out_cm 1.57", f"out_diff {out_diff}"]
    (folder / "cell_levels.txt").write_text("\n".join(levels) + "\n")
    transfer = second_order(10 ** (10 / 20), 3e9, 1 / math.sqrt(2))
    admittance = 2j * np.pi * FREQUENCY * 40e-15
    rows = [" frequency      response       response       admittance     admittance"]
    rows += [f" {f:.7e} {h.real:.7e} {h.imag:.7e} {y.real:.7e} {y.imag:.7e}"
             for f, h, y in zip(FREQUENCY, transfer, admittance)]
    (folder / "cell_ac.txt").write_text("\n".join(rows) + "\n")


def write_cell_op_run(folder, worst="low"):
    devices = ["xm1p", "xm1n", "xt1", "xm2p", "xm2n", "xt2", "xmfp", "xmfn", "xtf"]
    other = "own" if worst == "low" else "low"
    lines = ["low_in_cm 1.15", "own_in_cm 1.57"]
    lines += [f"{worst}.{device} {0.33 if device == 'xt1' else 0.9} 0.15" for device in devices]
    lines += [f"{other}.{device} 0.8 0.15" for device in devices]
    lines += ["tail 0.0008"]
    (folder / "cell_op.txt").write_text("\n".join(lines) + "\n")


def run_post(module, folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, "-m", f"benches.{module}", *arguments], cwd=ROOT, capture_output=True, text=True,
        env=environment,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            figures[name] = float(number)
    return result.returncode, figures


def test_cell_post_on_known_run(tmp_path):
    write_cell_run(tmp_path)
    code, figures = run_post("cell", tmp_path)
    assert code == 0
    assert figures["cell_gain_db"] == pytest.approx(10, abs=0.01)
    assert figures["cell_f3db_ghz"] == pytest.approx(3.0, rel=0.01)
    assert figures["cell_zeta"] == pytest.approx(0.707, abs=0.01)
    assert figures["cell_offset_mv"] == pytest.approx(3.3 / 10 ** (10 / 20), rel=0.01)
    assert figures["cell_input_ff"] == pytest.approx(40, rel=0.01)
    assert figures["cell_out_cm_v"] == pytest.approx(1.57)
    assert not any(name.startswith("cell_margin") for name in figures)


def test_cell_post_offset_keeps_its_sign(tmp_path):
    write_cell_run(tmp_path, out_diff=-0.0033)
    code, figures = run_post("cell", tmp_path)
    assert code == 0
    assert figures["cell_offset_mv"] == pytest.approx(-3.3 / 10 ** (10 / 20), rel=0.01)


def test_cell_post_fails_without_levels(tmp_path):
    write_cell_run(tmp_path)
    (tmp_path / "cell_levels.txt").unlink()
    code, _ = run_post("cell", tmp_path)
    assert code != 0


@pytest.mark.parametrize("worst", ["low", "own"])
def test_cell_op_post_on_known_run(tmp_path, worst):
    write_cell_op_run(tmp_path, worst)
    code, figures = run_post("cell", tmp_path, "op")
    assert code == 0
    other = "own" if worst == "low" else "low"
    assert figures[f"cell_margin_{worst}_cm_v"] == pytest.approx(0.18)
    assert figures[f"cell_margin_{other}_cm_v"] == pytest.approx(0.65)
    assert figures["cell_margin_v"] == pytest.approx(0.18)
    assert figures["cell_tail_ma"] == pytest.approx(0.8)


def test_cell_op_post_fails_on_a_missing_device(tmp_path):
    write_cell_op_run(tmp_path)
    text = (tmp_path / "cell_op.txt").read_text().replace("own.xtf 0.8 0.15\n", "")
    (tmp_path / "cell_op.txt").write_text(text)
    code, _ = run_post("cell", tmp_path, "op")
    assert code != 0


def test_cell_post_refuses_an_unknown_argument(tmp_path):
    write_cell_run(tmp_path)
    code, figures = run_post("cell", tmp_path, "ops")
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("module", ["cell", "limiter"])
def test_post_fails_outside_signoff(module):
    code, figures = run_post(module, None)
    assert code != 0
    assert figures == {}


def test_limiter_post_fails_on_an_empty_folder(tmp_path):
    code, _ = run_post("limiter", tmp_path)
    assert code != 0


def write_limiter_run(folder):
    cell_devices = ["xm1p", "xm1n", "xt1", "xm2p", "xm2n", "xt2", "xmfp", "xmfn", "xtf"]
    lines = ["full_swing 0.4", "out_cm 1.6", "supply 0.0044"]
    for index in (1, 2, 3):
        for device in cell_devices:
            drain = 0.31 if (index, device) == (2, "xt2") else 0.9
            lines.append(f"xla.xcell{index}.{device} {drain} 0.15")
    lines += ["xbuf.xmp 0.9 0.15", "xbuf.xmn 0.9 0.15", "xbuf.xt 0.6 0.2"]
    (folder / "limiter_op.txt").write_text("\n".join(lines) + "\n")

    def table(name, responses):
        rows = [" frequency" + "".join(f"  {vector}  {vector}" for vector in responses)]
        for row, f in enumerate(FREQUENCY):
            rows.append(f" {f:.7e}" + "".join(f" {h[row].real:.7e} {h[row].imag:.7e}" for h in responses.values()))
        (folder / name).write_text("\n".join(rows) + "\n")

    table("limiter_ac.txt", {"path": second_order(50, 2e9, 0.7), "amplifier": second_order(36, 2.2e9, 0.7),
                             "buffer": second_order(1.4, 6e9, 0.7)})
    table("limiter_cells.txt", {"first": second_order(3.3, 3e9, 0.7), "second": second_order(3.3, 3.2e9, 0.4),
                                "third": second_order(3.3, 2.9e9, 0.7)})

    wave_in = square(TIME)
    for amplitude, out_amplitude in ((20, 0.36), (40, 0.4)):
        wave_out = out_amplitude * square(TIME, delay=260e-12)
        rows = [" time  out_diff  in_diff  v(outp)"]
        for t, out, into in zip(TIME, wave_out, amplitude / 2000 * wave_in):
            rows.append(f" {t:.7e} {out:.7e} {into:.7e} {1.6 + out / 2:.7e}")
        (folder / f"limiter_tran_{amplitude}.txt").write_text("\n".join(rows) + "\n")


def test_limiter_post_on_known_run(tmp_path):
    write_limiter_run(tmp_path)
    code, figures = run_post("limiter", tmp_path)
    assert code == 0
    assert figures["lim_gain_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert figures["la_gain_db"] == pytest.approx(20 * math.log10(36), abs=0.01)
    assert figures["buf_gain_db"] == pytest.approx(20 * math.log10(1.4), abs=0.01)
    assert figures["buf_f3db_ghz"] > figures["la_f3db_ghz"] > figures["lim_f3db_ghz"]
    assert figures["lim_cell_peaking_db"] == pytest.approx(2.70, abs=0.05)
    assert figures["lim_limited_20mvpp"] == pytest.approx(0.9, rel=0.01)
    assert figures["lim_limited_40mvpp"] == pytest.approx(1.0, rel=0.01)
    assert figures["lim_swing_40mvpp_v"] == pytest.approx(0.4, rel=0.01)
    assert figures["lim_delay_ps"] == pytest.approx(260, abs=3)
    assert figures["lim_margin_v"] == pytest.approx(0.16)
    assert figures["lim_supply_ma"] == pytest.approx(4.4)
