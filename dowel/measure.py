import math

import numpy as np

from dowel.prbs import prbs7

UNIT_INTERVAL = 1e-9
DECIDED_BITS = 254
LAG_LIMIT = 3e-9
LAG_STEP = 1e-12

MIDBAND_FREQUENCY = 30e6
NOISE_LOW = 1e6
NOISE_HIGH = 2e9
# the 2 Gb/s variant: half the unit interval, noise to twice the frequency
UNIT_INTERVAL_2G = 0.5e-9
NOISE_HIGH_2G = 4e9

SIGN_CHECK_FREQUENCY = 1e3
SIGN_CHECK_LIMIT_DEG = 45.0
SETTLE_TIME = 2e-6
SETTLE_LIMIT = 10e-3


class MeasureError(Exception):
    pass


def check_arrays(scale, *values):
    scale = np.asarray(scale)
    if scale.ndim != 1 or len(scale) < 2:
        raise MeasureError("fewer than two points to measure")
    for value in values:
        value = np.asarray(value)
        if value.shape != scale.shape:
            raise MeasureError(f"{value.shape[0] if value.ndim else 0} values against {len(scale)} points of the scale")
        if not np.all(np.isfinite(value)):
            raise MeasureError("a value is NaN or infinite")
    if not np.all(np.isfinite(scale)):
        raise MeasureError("the scale holds NaN or infinity")


# Eye

def nrz_levels(count):
    return 2.0 * np.array(prbs7(count), dtype=float) - 1.0


def cumulative_integral(time, value):
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def find_latency(time, vdiff, lag_limit=LAG_LIMIT, lag_step=LAG_STEP, unit=UNIT_INTERVAL):
    count = int(math.floor((time[-1] - lag_limit) / unit + 1e-6))
    if count < 127:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.3f} ns, too short to correlate one pattern period")

    # The ideal NRZ is constant over each bit, so its correlation with vdiff is a signed sum of
    # the areas of vdiff over the shifted bit intervals. The signed maximum is taken, so an
    # inverted output aligns badly and fails its bits.
    levels = nrz_levels(count)
    area = cumulative_integral(time, vdiff)
    lags = np.arange(int(round(lag_limit / lag_step)) + 1) * lag_step
    edges = lags[:, None] + np.arange(count + 1)[None, :] * unit
    per_bit = np.diff(np.interp(edges, time, area), axis=1)
    score = per_bit @ levels
    return float(lags[int(np.argmax(score))])


def zero_crossings(time, value):
    positive = value > 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def circular_mean(phase):
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase)))
    return float(angle / (2 * np.pi))


def eye_figures(time, vdiff, bits=DECIDED_BITS, unit=UNIT_INTERVAL):
    check_arrays(time, vdiff)
    if time[0] > 0:
        raise MeasureError(f"the transient starts at {time[0]:.3e} s, not at 0")
    latency = find_latency(time, vdiff, unit=unit)

    # Eye centre half a UI after the mean zero-crossing phase
    crossings = zero_crossings(time, vdiff)
    rough = crossings[(crossings >= latency + 0.5 * unit) & (crossings <= latency + (bits - 0.5) * unit)]
    if rough.size == 0:
        raise MeasureError("vdiff never crosses zero after the latency, so no eye centre can be found")
    phase = circular_mean((rough - latency) / unit)
    centres = latency + (np.arange(bits) + 0.5 + phase) * unit
    if centres[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the centre of bit {bits - 1} "
                           f"at {centres[-1] * 1e9:.3f} ns")

    samples = np.interp(centres, time, vdiff)
    expected = np.array(prbs7(bits)) == 1
    correct = int(np.sum(np.where(expected, samples > 0, samples < 0)))
    # least eye-centre sample on its own bit's side; negative where a bit is wrong
    margin = float(np.min(np.where(expected, samples, -samples)))

    window = crossings[(crossings >= centres[0]) & (crossings <= centres[-1])]
    if window.size == 0:
        raise MeasureError("vdiff never crosses zero between the first and last eye centre")
    offsets = (window - latency) / unit - phase
    offsets -= np.round(offsets)
    jitter = float(offsets.max() - offsets.min())
    return {"bits_correct": correct, "dj_ui": jitter, "latency": latency, "centre_phase": phase + 0.5,
            "crossings": int(window.size), "centre_margin": margin}


# Transimpedance

def log_interpolate(freq, magnitude, at):
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(magnitude))))


def positive_magnitude(freq, response, what):
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        bad = freq[np.argmax(magnitude <= 0)]
        raise MeasureError(f"{what} is exactly zero at {bad:.4g} Hz")
    return magnitude


def midband(freq, z, at=MIDBAND_FREQUENCY):
    check_arrays(freq, z)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not include {at:.4g} Hz")
    return log_interpolate(freq, positive_magnitude(freq, z, "the transimpedance"), at)


def level_crossing(f1, m1, f2, m2, level):
    fraction = math.log(m1 / level) / math.log(m1 / m2)
    return math.exp(math.log(f1) + fraction * math.log(f2 / f1))


def ac_figures(freq, z, at=MIDBAND_FREQUENCY):
    check_arrays(freq, z)
    middle = midband(freq, z, at)
    magnitude = np.abs(z)
    level = middle / math.sqrt(2)

    upper = np.nonzero((freq > at) & (magnitude < level))[0]
    if upper.size == 0:
        raise MeasureError(f"|z| stays above midband/sqrt(2) up to {freq[-1]:.4g} Hz, so the sweep holds no upper -3 dB edge")
    first = upper[0]
    left = (freq[first - 1], magnitude[first - 1]) if freq[first - 1] > at else (at, middle)
    bandwidth = level_crossing(*left, freq[first], magnitude[first], level)

    lower = np.nonzero((freq < at) & (magnitude < level))[0]
    if lower.size == 0:
        raise MeasureError(f"|z| stays above midband/sqrt(2) down to {freq[0]:.4g} Hz, so the sweep holds no lower -3 dB edge")
    last = lower[-1]
    right = (freq[last + 1], magnitude[last + 1]) if freq[last + 1] < at else (at, middle)
    cutoff = level_crossing(freq[last], magnitude[last], *right, level)

    return {"midband": middle, "transimpedance_dbohm": 20 * math.log10(middle),
            "bandwidth_mhz": bandwidth / 1e6, "lf_cutoff_mhz": cutoff / 1e6}


# Noise

def power_law_segment(f1, s1, f2, s2):
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def density_at(freq, density, at):
    index = int(np.searchsorted(freq, at))
    if freq[index] == at:
        return float(density[index])
    f1, f2, s1, s2 = freq[index - 1], freq[index], density[index - 1], density[index]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (at - f1) / (f2 - f1))
    return float(s1 * (s2 / s1) ** (math.log(at / f1) / math.log(f2 / f1)))


def integrate_density(freq, density, low=NOISE_LOW, high=NOISE_HIGH):
    check_arrays(freq, density)
    # Each segment is integrated as a power law, which is exact for white and for 1/f^n
    # densities, so a log-spaced sweep of a few points a decade is enough.
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"the noise sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([density_at(freq, density, low)], density[inside], [density_at(freq, density, high)]))
    return sum(power_law_segment(grid[k], values[k], grid[k + 1], values[k + 1]) for k in range(len(grid) - 1))


def input_noise_ua(noise_freq, onoise, ac_freq, z, high=NOISE_HIGH):
    check_arrays(noise_freq, onoise)
    if np.any(onoise < 0):
        raise MeasureError("negative output noise density")
    output_rms = math.sqrt(integrate_density(noise_freq, onoise ** 2, high=high))
    return output_rms / midband(ac_freq, z) * 1e6


# Stability

def tian_return_ratio(v1, i1, v2, i2):
    # Probe: vloop from loopb (+) to loopa (-), iloop from 0 into loopa. Run 1 has vloop ac 1,
    # run 2 iloop ac 1; v is v(loopa) and i is i(vloop). With y the admittances of the rest of the
    # circuit at loopa and loopb, 1 + v1 + i2 + 2 (v1 i2 - i1 v2) = (y11 + y22) / (y11 + y12 + y21 + y22),
    # so T = (y12 + y21) / (y11 + y22), positive for negative feedback.
    return 1 / (1 + v1 + i2 + 2 * (v1 * i2 - i1 * v2)) - 1


def unwrapped_phase_deg(ratio):
    return np.degrees(np.unwrap(np.angle(ratio)))


def phase_at_deg(freq, ratio, at):
    check_arrays(freq, ratio)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not include {at:.4g} Hz")
    phase = float(np.interp(math.log(at), np.log(freq), unwrapped_phase_deg(ratio)))
    return (phase + 180) % 360 - 180


def phase_margins(freq, ratio):
    check_arrays(freq, ratio)
    magnitude = positive_magnitude(freq, ratio, "the return ratio")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {freq[0]:.4g} Hz, not above 1 at the start of the sweep")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is still {magnitude[-1]:.3g} at {freq[-1]:.4g} Hz, the end of the sweep")
    position = np.log(freq)
    gain = np.log(magnitude)
    phase = unwrapped_phase_deg(ratio)
    above = gain > 0
    margins = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        # Cubics through the four nearest samples, so a sweep of 20 points a decade is good to 0.01 deg
        near = slice(max(index - 1, 0), min(index + 3, len(freq)))
        origin, step = position[index], position[index + 1] - position[index]
        local = (position[near] - origin) / step
        degree = len(local) - 1
        gain_curve = np.polynomial.Polynomial.fit(local, gain[near], degree, domain=[-1, 1], window=[-1, 1])
        phase_curve = np.polynomial.Polynomial.fit(local, phase[near], degree, domain=[-1, 1], window=[-1, 1])
        roots = [root.real for root in gain_curve.roots() if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        where = min(roots, key=lambda root: abs(root - 0.5)) if roots else gain[index] / (gain[index] - gain[index + 1])
        margins.append((math.exp(origin + where * step), 180 + float(phase_curve(where))))
    return margins


def phase_margin_deg(freq, ratio):
    return min(margin for _, margin in phase_margins(freq, ratio))


def feedback_sign_problem(freq, ratio, at):
    phase = phase_at_deg(freq, ratio, at)
    if abs(phase) > SIGN_CHECK_LIMIT_DEG:
        return (f"the return ratio at {at:.4g} Hz has a phase of {phase:.1f} deg, more than "
                f"{SIGN_CHECK_LIMIT_DEG:.0f} deg from 0, so the loop does not have negative feedback there")
    return None


def worst_tia_margin_deg(loops):
    margins = {}
    for name, (freq, ratio) in loops.items():
        problem = feedback_sign_problem(freq, ratio, freq[0])
        if problem:
            raise MeasureError(f"{name}: {problem}")
        margins[name] = phase_margin_deg(freq, ratio)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def peaking_db(freq, response):
    check_arrays(freq, response)
    gain = 20 * np.log10(positive_magnitude(freq, response, "the cell response"))
    top = int(np.argmax(gain))
    peak = gain[top]

    # Parabola through the highest sample and its neighbours, against log frequency
    if 0 < top < len(gain) - 1:
        curve = np.polyfit(np.log(freq[top - 1:top + 2]), gain[top - 1:top + 2], 2)
        if curve[0] < 0:
            peak = max(peak, curve[2] - curve[1] ** 2 / (4 * curve[0]))
    return float(peak - gain[0])


def worst_peaking_db(freq, responses):
    peaks = {name: peaking_db(freq, response) for name, response in responses.items()}
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def settle_problem(time, error, reference, at=SETTLE_TIME, limit=SETTLE_LIMIT):
    check_arrays(time, error)
    if not math.isfinite(reference):
        raise MeasureError("the balanced value is NaN or infinite")
    if time[-1] < at:
        raise MeasureError(f"the settling run ends at {time[-1] * 1e6:.4g} us, before {at * 1e6:.4g} us")
    offset = float(np.interp(at, time, error)) - reference
    if abs(offset) > limit:
        return (f"at {at * 1e6:.4g} us the loop is {offset * 1e3:.2f} mV from its balanced value, "
                f"more than {limit * 1e3:.0f} mV, so it has not settled")
    return None


def offset_loop_margin(freq, ratio, time, error, reference):
    problems = [problem for problem in (feedback_sign_problem(freq, ratio, SIGN_CHECK_FREQUENCY),
                                        settle_problem(time, error, reference)) if problem]
    if problems:
        return None, problems
    return phase_margin_deg(freq, ratio), []


# Residual offset

# Beyond this differential output the chain is no longer linear, so an output offset over the
# small-signal transimpedance would understate the input offset. Half the buffer's 0.4 V.
CLIP_LIMIT = 0.2


def residual_over(vdiff, transimpedance, clip=CLIP_LIMIT):
    if not math.isfinite(vdiff):
        raise MeasureError("the output offset is NaN or infinite")
    if abs(vdiff) > clip:
        raise MeasureError(f"the output is clipped: {vdiff * 1e3:.1f} mV differential, beyond "
                           f"{clip * 1e3:.0f} mV, so the loop has not cancelled the input")
    return vdiff / transimpedance * 1e6


def residual_offset_ua(vdiff, freq, z, clip=CLIP_LIMIT):
    return residual_over(vdiff, midband(freq, z), clip)


# Test mode

DAC_STEP_UA = 0.5


def trip_point(current, vdiff):
    check_arrays(current, vdiff)
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the swept current does not rise strictly")
    sign = np.sign(vdiff)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(changes) == 0:
        raise MeasureError("the output does not cross zero within the sweep")
    if len(changes) > 1 and not np.all(np.diff(changes) == 1):
        raise MeasureError("the output crosses zero more than once within the sweep")
    index = changes[0]
    if vdiff[index] >= vdiff[index + 1] and vdiff[index] != vdiff[index + 1]:
        raise MeasureError("the output falls as the photocurrent rises, so its sign is inverted")
    v1, v2 = vdiff[index], vdiff[index + 1]
    if v1 == v2:
        return float(current[index])
    return float(current[index] + (current[index + 1] - current[index]) * (-v1) / (v2 - v1))


def signed_code(bits):
    if len(bits) != 6 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"the shifted code is {bits}, not six bits")
    value = int("".join(str(bit) for bit in bits), 2)
    return value - 64 if bits[0] else value


def code_reading_ua(bits):
    return DAC_STEP_UA * (signed_code(bits) + 0.5)


def code_error_ua(bits, current, vdiff):
    offset = trip_point(current, vdiff) * 1e6
    return abs(code_reading_ua(bits) - offset), offset


# Settling of the chain at the search's decisions

DAC_BITS = 6
GAIN_FIT_UA = 2.0


def gain_near_trip(current, vdiff, vshift, half_width_ua=GAIN_FIT_UA):
    check_arrays(current, vshift)
    trip = trip_point(current, vdiff)
    near = np.abs(current - trip) <= half_width_ua * 1e-6
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three sweep points lie within {half_width_ua} uA of the trip point "
                           f"at {trip * 1e6:.3f} uA")
    slope = float(np.polyfit(current[near], vshift[near], 1)[0])
    if slope <= 0:
        raise MeasureError("the first cell's input falls as the photocurrent rises, so its sign is inverted")
    return slope


def trial_code_problem(decision, code, final):
    # Decision d tries bit 5 - d on the bits already kept, which the final code still holds.
    trial = DAC_BITS - 1 - decision
    kept = final >> (trial + 1)
    if code >> (trial + 1) != kept or code & ((2 << trial) - 1) != 1 << trial:
        return (f"the DAC code at decision {decision + 1} is {code}, not the trial code "
                f"{(kept << (trial + 1)) | (1 << trial)} of a search that ends on {final}")
    return None


def settling_errors_ua(codes, searched, settled, final, gain):
    if len(codes) != DAC_BITS or len(searched) != DAC_BITS or len(settled) != DAC_BITS:
        raise MeasureError(f"{len(codes)} decisions, not {DAC_BITS}")
    if not 0 <= final < 2 ** DAC_BITS:
        raise MeasureError(f"the final DAC code {final} is out of range")
    for decision, code in enumerate(codes):
        problem = trial_code_problem(decision, code, final)
        if problem:
            raise MeasureError(problem)
    errors = (np.asarray(searched, dtype=float) - np.asarray(settled, dtype=float)) / gain * 1e6
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a settling error is NaN or infinite")
    return errors


def worst_settling_error_ua(errors):
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), worst


# Slow tail of the largest DAC step

STEP_TIME = 20e-9
STEP_UA = 16.0
TAIL_START = 10e-9
TAIL_END = 80e-9
FIT_FALL = math.exp(-3)
SETTLED_FRACTION = 1e-4
# falling edge of TCK after edge 1 at 50 MHz and at 5 MHz
DECISION_DELAYS = {"error_50mhz_ua": 10e-9, "error_5mhz_ua": 100e-9}


def step_tail(time, vshift, step_time=STEP_TIME, step_ua=STEP_UA):
    check_arrays(time, vshift)
    if time[0] > step_time - 1e-9 or time[-1] < step_time + 2 * TAIL_END:
        raise MeasureError(f"the run from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns does not hold the "
                           f"step at {step_time * 1e9:.4g} ns and {2 * TAIL_END * 1e9:.4g} ns after it")
    before = float(np.interp(step_time - 1e-9, time, vshift))
    final = float(vshift[-1])
    swing = final - before
    if swing <= 0:
        raise MeasureError("the first cell's input falls as the DAC code rises, so its sign is inverted")
    late = np.interp(time[-1] - 20e-9, time, vshift) - final
    if abs(late) > SETTLED_FRACTION * swing:
        raise MeasureError(f"the input is still {late * 1e6:.3g} uV from its final value 20 ns before the end")

    # The fit runs over the first three time constants after the fast poles have died, and the
    # tail must then stay small, so that ringing or a second slow pole is refused rather than fitted.
    window = (time >= step_time + TAIL_START) & (time <= step_time + TAIL_END)
    moments = time[window] - step_time
    tail = vshift[window] - final
    first = abs(tail[0])
    if first == 0:
        raise MeasureError(f"the input has no tail {TAIL_START * 1e9:.3g} ns after the step")
    small = np.nonzero(np.abs(tail) < FIT_FALL * first)[0]
    stop = small[0] if small.size else len(tail)
    if stop < 5:
        raise MeasureError("fewer than five points in the tail's fit window")
    if not (np.all(tail[:stop] < 0) or np.all(tail[:stop] > 0)):
        raise MeasureError("the tail crosses its final value in the fit window, so it is not one slow pole")
    if np.any(np.abs(tail[stop:]) > math.exp(-2) * first):
        raise MeasureError("the tail rises again after its fit window, so it is not one slow pole")
    slope, intercept = np.polyfit(moments[:stop], np.log(np.abs(tail[:stop])), 1)
    if slope >= 0:
        raise MeasureError("the tail grows after the step")

    figures = {"doublet_share": float(np.exp(intercept) / swing), "doublet_tau_ns": float(-1e9 / slope)}
    for name, delay in DECISION_DELAYS.items():
        error = float(np.interp(step_time + delay, time, vshift)) - final
        figures[name] = abs(error) / swing * step_ua
    return figures


# Offset loop under data

def period_mean(time, value, start, period):
    check_arrays(time, value)
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the run from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns does not hold "
                           f"the period from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / period)


def data_means(time, vdiff, step_time, period):
    before = period_mean(time, vdiff, step_time - period, period)
    after = period_mean(time, vdiff, step_time, period)
    return before, after


def data_gain_ratio(time, vdiff, step_time, period, step_a, freq, z):
    before, after = data_means(time, vdiff, step_time, period)
    under_data = (after - before) / step_a
    linear = midband(freq, z)
    return under_data, linear, under_data / linear


# Below this share of the linear transimpedance the mean output has not followed the step at all.
MIN_DATA_GAIN_RATIO = 1e-3


def data_transimpedance(time, vdiff, step_time, period, step_a, freq, z):
    under_data, _, ratio = data_gain_ratio(time, vdiff, step_time, period, step_a, freq, z)
    if not ratio > MIN_DATA_GAIN_RATIO:
        raise MeasureError(f"the mean output moved by {under_data * step_a * 1e3:.4g} mV for {step_a * 1e6:.3g} uA "
                           f"more input under data, so the gain under data is not positive")
    return under_data


def settled_residual_ua(vdiff, working, before, under_data, linear, clip=CLIP_LIMIT):
    # The loop holds the filtered mean output where the DC balance put the output (vdiff). Under data,
    # held at the balance of the working point, the mean output is `before`, which holds the pattern's
    # own mean, so the loop moves the input by (vdiff - before) over the gain under data from the
    # working point's own DC residual.
    if not math.isfinite(before):
        raise MeasureError("the mean output under data is NaN or infinite")
    if abs(before) > clip:
        raise MeasureError(f"the mean output under data is {before * 1e3:.1f} mV, beyond {clip * 1e3:.0f} mV, "
                           f"so the loop was not balanced when it was held")
    residual_over(vdiff, linear, clip)
    return residual_over(working, linear, clip) + (vdiff - before) / under_data * 1e6


def held_data_figures(time, data, step_time, period, step_a, freq, z):
    under_data = data_transimpedance(time, data, step_time, period, step_a, freq, z)
    before, _ = data_means(time, data, step_time, period)
    return before, under_data, midband(freq, z)


def offset_under_data_ua(vdiff, time, data, step_time, period, step_a, freq, z, clip=CLIP_LIMIT):
    before, under_data, linear = held_data_figures(time, data, step_time, period, step_a, freq, z)
    return settled_residual_ua(vdiff, vdiff, before, under_data, linear, clip), under_data, before


def worst_residual_ua(current, vdiff, working, before, under_data, linear, clip=CLIP_LIMIT):
    check_arrays(current, vdiff)
    residuals = [settled_residual_ua(value, working, before, under_data, linear, clip) for value in vdiff]
    worst = int(np.argmax(np.abs(residuals)))
    return abs(residuals[worst]), float(current[worst])


# Acquisition

PATTERN_BITS = 127
SETTLED_PERIODS = 3


def low_from(time, level, start, supply):
    """Time after start from which a logic output stays below half the supply."""
    check_arrays(time, level)
    if not (math.isfinite(supply) and supply > 0):
        raise MeasureError("the supply is not a positive finite number")
    high = level > supply / 2
    if high[-1]:
        raise MeasureError(f"the output is still high at the end of the run, {time[-1] * 1e6:.4g} us")
    index = np.nonzero(high)[0]
    if index.size == 0:
        return 0.0
    last = index[-1]
    fraction = (level[last] - supply / 2) / (level[last] - level[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, float(crossing) - start)


def acquisition_times(time, vdiff, start, tolerance, unit=UNIT_INTERVAL):
    check_arrays(time, vdiff)
    if time[0] != 0:
        raise MeasureError(f"the run starts at {time[0]:.3e} s, not at 0, so the pattern is not aligned")
    if not (math.isfinite(start) and math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError("the start time or the offset tolerance is not a positive finite number")
    period = PATTERN_BITS * unit
    periods = int(math.floor(time[-1] / period + 1e-9))
    if periods * period - start < (SETTLED_PERIODS + 1) * period:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.4g} us, too short to show the loop settled after "
                           f"{start * 1e6:.4g} us")

    # Latency and eye centre from the last periods, where the loop has settled. They start on a
    # whole period, so the pattern there is aligned as at time zero.
    tail_start = (periods - SETTLED_PERIODS) * period
    inside = time > tail_start
    tail_time = np.concatenate(([0.0], time[inside] - tail_start))
    tail_vdiff = np.concatenate(([np.interp(tail_start, time, vdiff)], vdiff[inside]))
    found = eye_figures(tail_time, tail_vdiff, unit=unit)
    if found["bits_correct"] != DECIDED_BITS:
        raise MeasureError(f"only {found['bits_correct']} of {DECIDED_BITS} bits are right at the end of the run, "
                           f"so the bits never settle")

    count = int(math.floor((time[-1] - found["latency"]) / unit - found["centre_phase"])) + 1
    centres = found["latency"] + (np.arange(count) + found["centre_phase"]) * unit
    samples = np.interp(centres, time, vdiff)
    expected = np.array(prbs7(count)) == 1
    wrong = np.nonzero(np.where(expected, samples <= 0, samples >= 0))[0]
    bits_time = max(0.0, centres[wrong[-1] + 1] - start) if wrong.size else 0.0

    # mean output over each whole pattern period; settled from the end of the first period after
    # which every mean stays within the tolerance of the last
    first = found["latency"]
    windows = int(math.floor((time[-1] - first) / period + 1e-9))
    means = np.array([period_mean(time, vdiff, first + index * period, period) for index in range(windows)])
    final = means[-1]
    if np.any(np.abs(means[-SETTLED_PERIODS:] - final) > tolerance):
        raise MeasureError(f"the mean output still moves by more than {tolerance * 1e3:.3g} mV over the last "
                           f"{SETTLED_PERIODS} pattern periods, so the run ends before the offset settles")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    offset_time = max(0.0, first + (outside[-1] + 2) * period - start) if outside.size else 0.0
    # The last mean stands for the final value only if the record runs on for at least half the
    # settling time after the offset settled; a slow exponential is then well inside the tolerance.
    remaining = first + windows * period - start - offset_time
    if remaining < offset_time / 2:
        raise MeasureError(f"the offset settles {offset_time * 1e6:.4g} us after the start and the run ends "
                           f"{remaining * 1e6:.4g} us later, so the run ends before the offset settles for certain")
    return {"bits_s": bits_time, "offset_s": offset_time, "final_mean": float(final), "wrong_bits": int(wrong.size),
            "latency": found["latency"]}
