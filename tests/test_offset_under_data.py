import numpy as np
import pytest

from dowel import measure, post
from dowel.measure import MeasureError
from dowel.prbs import prbs7


def limited_output(shift_after, step_time=157e-9):
    time = np.arange(0, 284e-9, 5e-12)
    bits = np.array(prbs7(300), dtype=float)
    level = 0.4 * (2 * bits[(time // 1e-9).astype(int)] - 1)
    return time, level + np.where(time >= step_time, shift_after, 0.0)


def flat(gain=80e3):
    freq = np.logspace(3, 10, 141)
    return freq, gain * np.ones_like(freq, dtype=complex)


# mean of a limited plus and minus 0.4 V PRBS7 over one period, 64 ones to 63 zeros
PATTERN_MEAN = 0.4 / 127


def residual(offset, shift):
    time, data = limited_output(shift)
    freq, z = flat()
    return measure.offset_under_data_ua(offset, time, data, 157e-9, 127e-9, 1e-6, freq, z)


def expected(offset, gain, before=PATTERN_MEAN):
    return offset / 80e3 * 1e6 + (offset - before) / gain * 1e6


def test_known_answer():
    value, under_data, before = residual(0.005, 0.0075)
    assert under_data == pytest.approx(7.5e3, rel=1e-3)
    assert before == pytest.approx(PATTERN_MEAN, rel=1e-3)
    assert value == pytest.approx(expected(0.005, 7.5e3), rel=1e-3)
    assert value == pytest.approx(0.3092, rel=1e-3)


def test_pattern_mean_alone_reads_negative():
    # no offset at all: the loop pulls the pattern's own mean out, which moves the threshold down
    value = residual(0.0, 0.0075)[0]
    assert value == pytest.approx(-PATTERN_MEAN / 7.5e3 * 1e6, rel=1e-3)
    assert value == pytest.approx(-0.4199, rel=1e-3)


def test_sign_follows_the_offset():
    assert residual(-0.005, 0.0075)[0] == pytest.approx(expected(-0.005, 7.5e3), rel=1e-3)
    assert residual(-0.005, 0.0075)[0] == pytest.approx(-1.1491, rel=1e-3)


def test_half_the_gain_doubles_the_term_under_data():
    assert residual(0.005, 0.00375)[0] == pytest.approx(expected(0.005, 3.75e3), rel=1e-3)
    assert residual(0.005, 0.00375)[0] - 0.0625 == pytest.approx(2 * (residual(0.005, 0.0075)[0] - 0.0625), rel=1e-3)


def test_mean_under_data_is_taken_before_the_step():
    # an inverted pattern has 63 ones to 64 zeros, and its own mean changes sign
    time, data = limited_output(0.0075)
    freq, z = flat()
    inverted = -data + np.where(time >= 157e-9, 2 * 0.0075, 0.0)
    value, _, before = measure.offset_under_data_ua(0.0, time, inverted, 157e-9, 127e-9, 1e-6, freq, z)
    assert before == pytest.approx(-PATTERN_MEAN, rel=1e-3)
    assert value == pytest.approx(0.4199, rel=1e-3)


def test_gain_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        residual(0.005, -0.0075)
    with pytest.raises(MeasureError, match="not positive"):
        residual(0.005, 0.0)


def test_clipped_offset_fails():
    with pytest.raises(MeasureError, match="clipped"):
        residual(0.3, 0.0075)


def test_unbalanced_mean_under_data_fails():
    time, data = limited_output(0.0075)
    freq, z = flat()
    with pytest.raises(MeasureError, match="not balanced"):
        measure.offset_under_data_ua(0.0, time, data + 0.25, 157e-9, 127e-9, 1e-6, freq, z)


def test_nan_and_short_run_fail():
    with pytest.raises(MeasureError):
        residual(float("nan"), 0.0075)
    time, data = limited_output(0.0075)
    freq, z = flat()
    keep = time < 250e-9
    with pytest.raises(MeasureError, match="does not hold"):
        measure.offset_under_data_ua(0.005, time[keep], data[keep], 157e-9, 127e-9, 1e-6, freq, z)
    data[10] = np.nan
    with pytest.raises(MeasureError):
        measure.offset_under_data_ua(0.005, time, data, 157e-9, 127e-9, 1e-6, freq, z)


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
    assert float(figures["residual_ua"]) == pytest.approx(expected(-0.005, 7.5e3), rel=1e-3)
    assert float(figures["output_offset_mv"]) == pytest.approx(-5.0)
    assert float(figures["data_mean_mv"]) == pytest.approx(PATTERN_MEAN * 1e3, rel=1e-3)
    assert float(figures["data_transimpedance_kohm"]) == pytest.approx(7.5, rel=1e-3)


@pytest.mark.parametrize("offset", [None, "v(outp) = oops"])
def test_post_fails_without_a_readable_offset(tmp_path, capsys, offset):
    write_run(tmp_path, offset=offset)
    assert post.main(["offset_under_data", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
