import numpy as np
import pytest

from dowel import measure, post
from dowel.measure import MeasureError
from dowel.prbs import prbs7


def limited_output(shift_after, step_time=128e-9):
    time = np.arange(0, 256e-9, 5e-12)
    bits = np.array(prbs7(300), dtype=float)
    level = 0.4 * (2 * bits[(time // 1e-9).astype(int)] - 1)
    return time, level + np.where(time >= step_time, shift_after, 0.0)


def flat(gain=80e3):
    freq = np.logspace(3, 10, 141)
    return freq, gain * np.ones_like(freq, dtype=complex)


def residual(offset, shift):
    time, data = limited_output(shift)
    freq, z = flat()
    return measure.offset_under_data_ua(offset, time, data, 128e-9, 127e-9, 1e-6, freq, z)


def test_known_answer():
    value, under_data = residual(0.005, 0.0075)
    assert under_data == pytest.approx(7.5e3, rel=1e-3)
    assert value == pytest.approx(0.6667, rel=1e-3)


def test_sign_follows_the_offset():
    assert residual(-0.005, 0.0075)[0] == pytest.approx(-0.6667, rel=1e-3)


def test_half_the_gain_doubles_the_residual():
    assert residual(0.005, 0.00375)[0] == pytest.approx(1.3333, rel=1e-3)


def test_gain_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        residual(0.005, -0.0075)
    with pytest.raises(MeasureError, match="not positive"):
        residual(0.005, 0.0)


def test_clipped_offset_fails():
    with pytest.raises(MeasureError, match="clipped"):
        residual(0.3, 0.0075)


def test_nan_and_short_run_fail():
    with pytest.raises(MeasureError):
        residual(float("nan"), 0.0075)
    time, data = limited_output(0.0075)
    freq, z = flat()
    keep = time < 200e-9
    with pytest.raises(MeasureError, match="does not hold"):
        measure.offset_under_data_ua(0.005, time[keep], data[keep], 128e-9, 127e-9, 1e-6, freq, z)


def write_run(folder, offset="5.0e-03", shift=0.0075):
    time, data = limited_output(shift)
    lines = [" time vdiff"] + [f" {t:.7e} {v: .7e}" for t, v in zip(time, data)]
    (folder / "data.dat").write_text("\n".join(lines) + "\n")
    freq, z = flat()
    lines = [" frequency z z"] + [f" {f:.7e} {v.real:.7e} {v.imag:.7e}" for f, v in zip(freq, z)]
    (folder / "ac.dat").write_text("\n".join(lines) + "\n")
    if offset is not None:
        (folder / "offset.txt").write_text(offset + "\n")


def test_post_prints_the_signed_residual(tmp_path, capsys):
    write_run(tmp_path, offset="-5.0e-03")
    assert post.main(["offset_under_data", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["residual_ua"]) == pytest.approx(-0.6667, rel=1e-3)
    assert float(figures["output_offset_mv"]) == pytest.approx(-5.0)
    assert float(figures["data_transimpedance_kohm"]) == pytest.approx(7.5, rel=1e-3)


@pytest.mark.parametrize("offset", [None, "v(outp) = oops"])
def test_post_fails_without_a_readable_offset(tmp_path, capsys, offset):
    write_run(tmp_path, offset=offset)
    assert post.main(["offset_under_data", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
