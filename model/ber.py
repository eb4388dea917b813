"""Bit error ratio of a sampled eye with Gaussian noise, the bathtub and the sensitivity."""

import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp

from dowel.measure import MeasureError
from dowel.prbs import prbs7

TARGET = 1e-12
PRBS7_BITS = prbs7(127)
LOG_TARGET = math.log(TARGET)


def q_function(x):
    return math.exp(log_ndtr(-x))


def q_for_ber(ber):
    return brentq(lambda q: log_ndtr(-q) - math.log(ber), 0.0, 40.0, xtol=1e-12)


def log_bathtub(margins, sigma):
    """Natural log of the bit error ratio at each sampling delay.

    margins[k, j] is the noise-free output at delay j times the sign of bit k, so bit k is wrong with
    probability Q(margins[k, j] / sigma), and the ratio is the mean over the bits.
    """
    if not sigma > 0:
        raise MeasureError(f"the output noise is {sigma:.4g}, not positive")
    return logsumexp(log_ndtr(-margins / sigma), axis=0) - math.log(margins.shape[0])


def margins(eye, amplitude=1.0):
    signs, samples = eye
    return amplitude * signs[:, None] * samples


def best_delay(eye, sigma, amplitude):
    # The eye centre is where the worst bit has the most margin. Far above the sensitivity the ratio is
    # below any float over most of the eye, so its own minimum would not mark the centre.
    found = margins(eye, amplitude)
    return int(np.argmax(found.min(axis=0))), log_bathtub(found, sigma)


def sensitivity(eye, sigma, low=1e-9, high=1e-3):
    """Peak-to-peak input for which the best sampling delay reaches the target ratio."""
    unit = margins(eye)
    worst = unit.min(axis=0)
    if worst.max() <= 0:
        raise MeasureError("the model's eye is closed at every sampling delay, so no amplitude reaches the target")
    # with the eye open the ratio falls as the amplitude grows
    excess = lambda amplitude: log_bathtub(amplitude * unit[:, worst > 0], sigma).min() - LOG_TARGET
    if excess(high) > 0:
        raise MeasureError(f"even {high * 1e6:.0f} uApp stays above a ratio of {TARGET:g}")
    if excess(low) < 0:
        raise MeasureError(f"already {low * 1e6:.3g} uApp reaches a ratio of {TARGET:g}")
    return brentq(excess, low, high, xtol=1e-12, rtol=1e-9)


def opening_edges(curve, best, target=TARGET):
    """Delays, in samples and interpolated in log ratio, where the bathtub around best crosses the target."""
    limit = math.log(target)
    if curve[best] > limit:
        return None
    edges = []
    for direction in (-1, 1):
        index = best
        while 0 <= index + direction < len(curve) and curve[index + direction] <= limit:
            index += direction
        if not 0 <= index + direction < len(curve):
            raise MeasureError("the bathtub stays below the target to the end of the window")
        outside = index + direction
        fraction = (limit - curve[index]) / (curve[outside] - curve[index])
        edges.append(index + direction * fraction)
    return tuple(edges)


def opening_ui(curve, samples_per_bit, best=None, target=TARGET):
    """Width, in UI, of the stretch around the best delay where the ratio stays at or below the target."""
    edges = opening_edges(curve, int(np.argmin(curve)) if best is None else best, target)
    return 0.0 if edges is None else (edges[1] - edges[0]) / samples_per_bit
