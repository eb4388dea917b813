import numpy as np
import pytest

from benches.startup import settling
from dowel.measure import MeasureError


def ramp_then_settle(tau, overshoot=0.2, end=6e-6):
    # current that follows a 1 us ramp and then settles on 2.5 mA from 20% high with time constant tau
    time = np.linspace(0, end, 6001)
    target = 2.5e-3
    current = np.where(time < 1e-6, target * time / 1e-6,
                       target * (1 + overshoot * np.exp(-(time - 1e-6) / tau)))
    return time, current, target


@pytest.mark.parametrize("tau", [0.1e-6, 0.4e-6])
def test_exponential_settling(tau):
    time, current, target = ramp_then_settle(tau)
    settle, final = settling(time, current, target, 1e-6)
    # 20% falls to 1% after tau ln 20
    assert settle == pytest.approx(tau * np.log(20), abs=2e-9)
    assert final < 1e-6


def test_settling_from_below():
    time, current, target = ramp_then_settle(0.3e-6, overshoot=-0.5)
    settle, _ = settling(time, current, target, 1e-6)
    assert settle == pytest.approx(0.3e-6 * np.log(50), abs=2e-9)


def test_settled_by_the_end_of_the_ramp_reads_zero():
    time = np.linspace(0, 3e-6, 301)
    current = np.full_like(time, 1e-3)
    current[:50] = 0
    assert settling(time, current, 1e-3, 1e-6)[0] == 0


def test_stuck_start_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError, match="never settled"):
        settling(time, np.full_like(time, 1e-9), 1e-3, 1e-6)


def test_wrong_state_fails():
    time, current, target = ramp_then_settle(0.1e-6)
    with pytest.raises(MeasureError, match="never settled"):
        settling(time, 0.9 * current, target, 1e-6)


def test_short_run_and_bad_target_fail():
    time, current, target = ramp_then_settle(0.1e-6, end=0.9e-6)
    with pytest.raises(MeasureError, match="before the ramp ends"):
        settling(time, current, target, 1e-6)
    time, current, target = ramp_then_settle(0.1e-6)
    with pytest.raises(MeasureError, match="not a positive current"):
        settling(time, current, 0.0, 1e-6)


def test_garbled_arrays_fail():
    time, current, target = ramp_then_settle(0.1e-6)
    with pytest.raises(MeasureError):
        settling(time, current[:-3], target, 1e-6)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        settling(time, current, target, 1e-6)
