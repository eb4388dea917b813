import numpy as np
import pytest

from dowel import measure, post
from dowel.measure import MeasureError
from dowel.prbs import prbs7

PERIOD = 127e-9


def record(end=6e-6, bad_until=1.5e-6, tail=0.005, tau=0.5e-6, latency=0.6e-9, sign=1.0, step=50e-12,
           burst=None):
    # limited PRBS7 after the latency, held 1 V low until bad_until, then an offset decaying from tail
    time = np.arange(0, end + step / 2, step)
    count = int(end / 1e-9) + 2
    bits = np.array(prbs7(count), dtype=float)
    level = np.interp(time - latency, (np.arange(count) + 0.5) * 1e-9, 2 * bits - 1)
    offset = np.where(time < bad_until, -1.0, tail * np.exp(-(time - bad_until) / tau))
    if burst is not None:
        offset = np.where((time > burst) & (time < burst + 20e-9), -1.0, offset)
    return time, sign * 0.4 * np.tanh(3 * level) + offset


def test_known_answer():
    time, vdiff = record()
    found = measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    assert found["bits_s"] == pytest.approx(1.5e-6, abs=2e-9)
    # the decay is within 1 mV after 0.5 us ln 5, and the answer is the end of the first period that is
    assert 2.305e-6 <= found["offset_s"] <= 2.305e-6 + 2 * PERIOD
    assert found["latency"] == pytest.approx(0.6e-9, abs=5e-12)
    assert found["final_mean"] == pytest.approx(0.4 * np.tanh(3) / 127, abs=2e-4)


def test_twice_the_time_constant():
    time, vdiff = record(tau=1e-6, end=8e-6)
    found = measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    assert 3.11e-6 <= found["offset_s"] <= 3.11e-6 + 2 * PERIOD


def test_times_count_from_the_start():
    time, vdiff = record()
    found = measure.acquisition_times(time, vdiff, 0.2e-6, 1e-3)
    assert found["bits_s"] == pytest.approx(1.3e-6, abs=2e-9)
    assert 2.105e-6 <= found["offset_s"] <= 2.105e-6 + 2 * PERIOD


def test_a_late_error_counts_over_an_early_one():
    time, vdiff = record(burst=4.0e-6, end=8e-6)
    found = measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    assert found["bits_s"] == pytest.approx(4.02e-6, abs=2e-9)
    assert 4.02e-6 <= found["offset_s"] <= 4.02e-6 + 2 * PERIOD
    time, vdiff = record(bad_until=0.5e-6, burst=3.0e-6, end=7e-6)
    found = measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    assert found["bits_s"] == pytest.approx(3.02e-6, abs=2e-9)
    assert 3.02e-6 <= found["offset_s"] <= 3.02e-6 + 2 * PERIOD


def test_a_record_that_stops_too_soon_after_settling_fails():
    time, vdiff = record(burst=4.0e-6)
    with pytest.raises(MeasureError, match="settles for certain"):
        measure.acquisition_times(time, vdiff, 0.0, 1e-3)


def test_settled_from_the_start():
    time, vdiff = record(bad_until=0.0, tail=0.0)
    found = measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    assert found["bits_s"] == 0 and found["offset_s"] == 0 and found["wrong_bits"] == 0


def test_inverted_output_fails():
    time, vdiff = record(sign=-1.0)
    with pytest.raises(MeasureError, match="never settle"):
        measure.acquisition_times(time, vdiff, 0.0, 1e-3)


def test_offset_still_moving_fails():
    time, vdiff = record(tau=3e-6)
    with pytest.raises(MeasureError, match="before the offset settles"):
        measure.acquisition_times(time, vdiff, 0.0, 1e-3)


def test_short_or_broken_records_fail():
    time, vdiff = record(end=0.4e-6, bad_until=0.1e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    time, vdiff = record()
    vdiff[1000] = np.nan
    with pytest.raises(MeasureError):
        measure.acquisition_times(time, vdiff, 0.0, 1e-3)
    time, vdiff = record()
    with pytest.raises(MeasureError, match="not at 0"):
        measure.acquisition_times(time[1:], vdiff[1:], 0.0, 1e-3)
    with pytest.raises(MeasureError, match="positive finite"):
        measure.acquisition_times(time, vdiff, 0.0, 0.0)


def write_table(path, scale, names, columns):
    lines = [" " + " ".join([scale] + names)]
    lines += [" " + " ".join(f"{value: .7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_post(tmp_path, capsys):
    time = np.arange(0, 256e-9, 5e-12)
    bits = np.array(prbs7(300), dtype=float)
    held = 0.4 * (2 * bits[(time // 1e-9).astype(int)] - 1) + np.where(time >= 128e-9, 0.0075, 0.0)
    write_table(tmp_path / "gain.dat", "time", ["vdiff"], [time, held])
    freq = np.logspace(3, 10, 141)
    write_table(tmp_path / "ac.dat", "frequency", ["z", "z"], [freq, 80e3 * np.ones_like(freq), 0 * freq])
    # 0.1 uA under a data gain of 7.5 kOhm is 0.75 mV
    time, vdiff = record(tail=0.00075 * 5)
    write_table(tmp_path / "acquire.dat", "time", ["vdiff"], [time, vdiff])
    (tmp_path / "offset.txt").write_text("2.0e-03\n")
    (tmp_path / "start.txt").write_text("0\n")
    assert post.main(["acquisition", "--dir", str(tmp_path)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}
    assert figures["bits_us"] == pytest.approx(1.5, abs=0.002)
    assert 2.305 <= figures["offset_us"] <= 2.305 + 0.254
    assert figures["dc_offset_mv"] == pytest.approx(2.0)
    assert figures["data_transimpedance_kohm"] == pytest.approx(7.5, rel=1e-3)

    (tmp_path / "start.txt").unlink()
    assert post.main(["acquisition", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# LOS during the 2 Gb/s receiver's acquisition

def los_wave(falls, end=10e-6, supply=1.8):
    time = np.linspace(0, end, 10001)
    level = np.where(time < falls, supply, 0.0)
    return time, level


def test_los_low_from_its_last_fall():
    time, level = los_wave(3e-6)
    assert measure.low_from(time, level, 1e-6, 1.8) == pytest.approx(2e-6, abs=2e-9)
    assert measure.low_from(time, level, 0.0, 1.8) == pytest.approx(3e-6, abs=2e-9)


def test_los_low_from_a_late_glitch():
    time, level = los_wave(1e-6)
    level[(time > 6e-6) & (time < 6.5e-6)] = 1.8
    assert measure.low_from(time, level, 0.0, 1.8) == pytest.approx(6.5e-6, abs=2e-9)


def test_los_low_from_the_start():
    time, level = los_wave(0.0)
    assert measure.low_from(time, level, 2e-6, 1.8) == 0.0


def test_los_still_high_fails():
    time, level = los_wave(20e-6)
    with pytest.raises(MeasureError, match="still high"):
        measure.low_from(time, level, 0.0, 1.8)


def test_los_low_from_needs_a_supply():
    time, level = los_wave(1e-6)
    with pytest.raises(MeasureError):
        measure.low_from(time, level, 0.0, float("nan"))


def test_post_2g(tmp_path, capsys):
    # the 1 Gb/s case at twice the rate, with LOS falling 1.2 us after the start
    time = np.arange(0, 128e-9, 2.5e-12)
    bits = np.array(prbs7(300), dtype=float)
    held = 0.4 * (2 * bits[(time // 0.5e-9).astype(int)] - 1) + np.where(time >= 64e-9, 0.0075, 0.0)
    write_table(tmp_path / "gain.dat", "time", ["vdiff"], [time, held])
    freq = np.logspace(3, 10, 141)
    write_table(tmp_path / "ac.dat", "frequency", ["z", "z"], [freq, 80e3 * np.ones_like(freq), 0 * freq])
    time, vdiff = record(tail=0.00075 * 5)
    time = time / 2
    los = np.where(time < 1.2e-6, 1.8, 0.0)
    write_table(tmp_path / "acquire.dat", "time", ["vdiff", "v(los)"], [time, vdiff, los])
    (tmp_path / "offset.txt").write_text("2.0e-03\n")
    (tmp_path / "start.txt").write_text("0\n")
    (tmp_path / "supply.txt").write_text("1.8\n")
    assert post.main(["acquisition_2g", "--dir", str(tmp_path)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}
    assert figures["bits_us"] == pytest.approx(0.75, abs=0.002)
    assert figures["data_transimpedance_kohm"] == pytest.approx(7.5, rel=1e-3)
    assert figures["los_low_us"] == pytest.approx(1.2, abs=0.002)

    (tmp_path / "supply.txt").unlink()
    assert post.main(["acquisition_2g", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
