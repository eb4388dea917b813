"""Bit error ratio of a sampled eye with Gaussian noise, the bathtub and the sensitivity."""

import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp

from dowel.measure import MeasureError
from dowel.prbs import prbs7, prbs15

TARGET = 1e-12
PRBS7_BITS = prbs7(127)
PATTERNS = {"PRBS7": PRBS7_BITS, "PRBS15": prbs15(2 ** 15 - 1)}
LOG_TARGET = math.log(TARGET)
BRACKET_STEPS = 8
KEPT_BITS = 256
# The bits left out of a sensitivity may raise its ratio by at most this much, in natural log. Near 1e-12 the
# log ratio moves about 50 times as fast as the log amplitude, so the sensitivity moves by 2e-5 of itself.
LEFT_OUT_SHARE = 1e-3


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


def sensitivity(eye, sigma, threshold=0.0, low=1e-9, high=1e-3, kept=KEPT_BITS):
    """Peak-to-peak input for which the best sampling delay reaches the target ratio.

    The decision threshold sits at `threshold` volts at the output, so each bit's margin is its sign times the
    output less the threshold.
    """
    if not sigma > 0:
        raise MeasureError(f"the output noise is {sigma:.4g}, not positive")
    signs = eye[0]
    unit = margins(eye)
    worst = unit.min(axis=0)
    if worst.max() <= 0:
        raise MeasureError("the model's eye is closed at every sampling delay, so no amplitude reaches the target")
    # with the eye open the ratio falls as the amplitude grows
    unit = unit[:, worst > 0]
    groups = [(unit[signs == sign], -sign * threshold) for sign in (1.0, -1.0) if np.any(signs == sign)]
    count = len(signs)

    # Bits far from the worst one add nothing at 1e-12, so only the `kept` lowest margins of each sign at each
    # delay are summed. The delay found is then summed over every bit, and more are kept while that differs.
    # Leaving bits out can only lower a delay's ratio, so a match there makes it the true best delay.
    while True:
        nearest = [lowest(rows, kept) for rows, _ in groups]
        shifts = [shift for _, shift in groups]

        def log_ratio(amplitude, sets=nearest):
            terms = np.concatenate([log_ndtr(-(amplitude * rows + shift) / sigma) for rows, shift in zip(sets, shifts)])
            top = terms.max(axis=0)
            return top + np.log(np.exp(terms - top).sum(axis=0)) - math.log(count)

        excess = lambda amplitude: log_ratio(amplitude).min() - LOG_TARGET
        found = brentq(excess, *bracket(excess, unit, sigma, threshold, low, high), xtol=1e-12, rtol=1e-9)
        pruned = log_ratio(found)
        best = int(np.argmin(pruned))
        whole = log_ratio(found, [rows[:, best:best + 1] for rows, _ in groups])[0]
        if whole - pruned[best] < LEFT_OUT_SHARE or all(len(rows) <= kept for rows, _ in groups):
            return found
        kept *= 4


def bracket(excess, unit, sigma, threshold, low, high):
    # a first guess from the worst bit alone, widened until it brackets the answer, at most to low and high
    guess = (q_for_ber(TARGET) * sigma + abs(threshold)) / unit.min(axis=0).max()
    for _ in range(BRACKET_STEPS):
        lower, upper = max(low, guess / 2), min(high, guess * 2)
        if excess(lower) > 0 > excess(upper):
            return lower, upper
        guess = guess * 4 if excess(upper) > 0 else guess / 4
    if excess(high) > 0:
        raise MeasureError(f"even {high * 1e6:.0f} uApp stays above a ratio of {TARGET:g}")
    if excess(low) < 0:
        raise MeasureError(f"already {low * 1e6:.3g} uApp reaches a ratio of {TARGET:g}")
    return low, high


def lowest(rows, kept):
    # the `kept` lowest values of each column
    return rows if kept >= len(rows) else np.partition(rows, kept - 1, axis=0)[:kept]


def worst_sensitivity(eyes, sigma, threshold=0.0):
    """Largest sensitivity over the named eyes and both signs of the threshold, as (value, name, sign), and
    every case by (name, sign)."""
    cases = {(name, sign): sensitivity(eye, sigma, sign * threshold)
             for name, eye in eyes.items() for sign in (1.0, -1.0)}
    (name, sign), value = max(cases.items(), key=lambda item: item[1])
    return (value, name, sign), cases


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
