import argparse
import math
import os
import sys
from pathlib import Path

from dowel import measure
from dowel.measure import MeasureError
from dowel.wrdata import DataError, read_lines, read_number, read_table

PROBE_VECTORS = ("vloop1", "iloop1", "vloop2", "iloop2")

# held-loop run of the acquisition benches: 1 uA more from the second pattern period
DATA_STEP_TIME = 128e-9
DATA_PERIOD = 127e-9
DATA_STEP_A = 1e-6
# held-loop run of the benches offset_under_data, loop_under_data and loop_range: 30 ns to settle from
# the operating point, one period at the DC balance, then 1 uA more for one period
HELD_STEP_TIME = 157e-9
# the same at 2 Gb/s: 1 uA more from the second pattern period, 63.5 ns long
DATA_STEP_TIME_2G = 64e-9
DATA_PERIOD_2G = 63.5e-9
# an acquisition has settled when the mean output is within this much input of its final value
SETTLED_OFFSET_A = 0.1e-6


def read_loop(folder, name):
    table = read_table(folder / name, "frequency")
    vectors = [table.complex(vector) for vector in PROBE_VECTORS]
    return table.scale, measure.tian_return_ratio(*vectors)


def post_eye(folder, unit=measure.UNIT_INTERVAL):
    table = read_table(folder / "eye.dat", "time")
    found = measure.eye_figures(table.scale, table.real("vdiff"), unit=unit)
    notes = [f"latency {found['latency'] * 1e9:.3f} ns, eye centre {found['centre_phase']:.3f} UI after it "
             f"(half a UI after the mean zero-crossing phase), {found['crossings']} zero crossings in the decided window"]
    figures = [("bits_correct", found["bits_correct"]), ("dj_ui", found["dj_ui"]),
               ("centre_margin_v", found["centre_margin"])]
    return figures, notes


def post_ac(folder):
    table = read_table(folder / "ac.dat", "frequency")
    found = measure.ac_figures(table.scale, table.complex("z"))
    names = ("transimpedance_dbohm", "bandwidth_mhz", "lf_cutoff_mhz")
    return [(name, found[name]) for name in names], []


def post_noise(folder, high=measure.NOISE_HIGH):
    noise = read_table(folder / "noise.dat", "frequency")
    ac = read_table(folder / "ac.dat", "frequency")
    value = measure.input_noise_ua(noise.scale, noise.real("onoise_spectrum"), ac.scale, ac.complex("z"), high)
    return [("input_noise_ua", value)], []


def post_eye_2g(folder):
    return post_eye(folder, measure.UNIT_INTERVAL_2G)


def post_noise_2g(folder):
    return post_noise(folder, measure.NOISE_HIGH_2G)


def post_stability_2g(folder):
    return post_stability(folder, ("h1", "h2", "h3", "h4"))


def post_stability(folder, cell_names=("h1", "h2", "h3")):
    loops = {name: read_loop(folder, f"{name}.dat") for name in ("tia_main", "tia_dummy")}
    cells = read_table(folder / "cells.dat", "frequency")
    responses = {name: cells.complex(name) for name in cell_names}
    loop_freq, loop_ratio = read_loop(folder, "loop.dat")
    settle = read_table(folder / "settle.dat", "time")
    settle_error = settle.real("v(error)")
    reference = read_number(folder / "settle_ref.txt")

    tia_margin, tia_worst = measure.worst_tia_margin_deg(loops)
    peaking, cell_worst = measure.worst_peaking_db(cells.scale, responses)
    loop_margin, problems = measure.offset_loop_margin(loop_freq, loop_ratio, settle.scale, settle_error, reference)

    figures = [("tia_phase_margin_deg", tia_margin), ("gain_cell_peaking_db", peaking)]
    notes = [f"worst TIA loop {tia_worst}, worst gain cell {cell_worst}"]
    if loop_margin is None:
        notes += [f"offset_loop_phase_margin_deg not printed: {problem}" for problem in problems]
    else:
        figures.append(("offset_loop_phase_margin_deg", loop_margin))
    return figures, notes


def post_offset(folder):
    vdiff = read_number(folder / "offset.txt")
    ac = read_table(folder / "ac.dat", "frequency")
    return [("residual_ua", measure.residual_offset_ua(vdiff, ac.scale, ac.complex("z")))], []


def post_test_mode(folder):
    sweep = read_table(folder / "sweep.dat", "i-sweep")
    bits = read_bits(folder / "code.txt")
    done = read_number(folder / "done.txt")
    if done < 0.8:
        raise MeasureError(f"DONE is at {done:.2f} of the supply after the last bit, so the search did not finish")
    error, offset = measure.code_error_ua(bits, sweep.scale, sweep.real("vdiff"))

    codes, searched, settled = read_decisions(folder / "decisions.txt")
    gain = measure.gain_near_trip(sweep.scale, sweep.real("vdiff"), sweep.real("vshift"))
    final = measure.signed_code(bits) + 32
    errors = measure.settling_errors_ua(codes, searched, settled, final, gain)
    settling, worst = measure.worst_settling_error_ua(errors)

    notes = [f"code {measure.signed_code(bits)} read as {measure.code_reading_ua(bits):.2f} uA",
             f"DAC codes {' '.join(str(code) for code in codes)} at decisions 1 to 6, settling errors "
             f"{' '.join(f'{value:+.4f}' for value in errors)} uA through {gain * 1e-3:.4g} mV/uA at the first "
             f"cell's input, worst at decision {worst + 1}"]
    return [("code_error_ua", error), ("open_loop_offset_ua", offset), ("settling_error_ua", settling)], notes


def post_open_loop(folder):
    sweep = read_table(folder / "sweep.dat", "i-sweep")
    offset = measure.trip_point(sweep.scale, sweep.real("vdiff")) * 1e6
    shift = read_number(folder / "level_shift.txt")
    return [("open_loop_offset_ua", offset), ("level_shift_mismatch_mv", shift)], []


def read_data_gain(folder, name):
    data = read_table(folder / name, "time")
    ac = read_table(folder / "ac.dat", "frequency")
    return data, ac


def post_loop_under_data(folder):
    data, ac = read_data_gain(folder, "data.dat")
    under_data, linear, ratio = measure.data_gain_ratio(data.scale, data.real("vdiff"), HELD_STEP_TIME, DATA_PERIOD,
                                                        DATA_STEP_A, ac.scale, ac.complex("z"))
    return [("data_transimpedance_kohm", under_data / 1e3), ("linear_transimpedance_kohm", linear / 1e3),
            ("data_gain_ratio", ratio)], []


def post_offset_under_data(folder):
    vdiff = read_number(folder / "offset.txt")
    data, ac = read_data_gain(folder, "data.dat")
    residual, under_data, before = measure.offset_under_data_ua(vdiff, data.scale, data.real("vdiff"), HELD_STEP_TIME,
                                                                DATA_PERIOD, DATA_STEP_A, ac.scale, ac.complex("z"))
    return [("residual_ua", residual), ("output_offset_mv", vdiff * 1e3), ("data_mean_mv", before * 1e3),
            ("data_transimpedance_kohm", under_data / 1e3)], []


def post_acquisition(folder, step_time=DATA_STEP_TIME, period=DATA_PERIOD, unit=measure.UNIT_INTERVAL):
    vdiff = read_number(folder / "offset.txt")
    start = read_number(folder / "start.txt")
    data, ac = read_data_gain(folder, "gain.dat")
    under_data = measure.data_transimpedance(data.scale, data.real("vdiff"), step_time, period,
                                             DATA_STEP_A, ac.scale, ac.complex("z"))
    run = read_table(folder / "acquire.dat", "time")
    found = measure.acquisition_times(run.scale, run.real("vdiff"), start, SETTLED_OFFSET_A * under_data, unit)
    notes = [f"{found['wrong_bits']} wrong bits in all, latency {found['latency'] * 1e9:.3f} ns"]
    return [("bits_us", found["bits_s"] * 1e6), ("offset_us", found["offset_s"] * 1e6),
            ("settled_mean_mv", found["final_mean"] * 1e3), ("dc_offset_mv", vdiff * 1e3),
            ("data_transimpedance_kohm", under_data / 1e3)], notes


def post_acquisition_2g(folder):
    figures, notes = post_acquisition(folder, DATA_STEP_TIME_2G, DATA_PERIOD_2G, measure.UNIT_INTERVAL_2G)
    run = read_table(folder / "acquire.dat", "time")
    los = measure.low_from(run.scale, run.real("v(los)"), read_number(folder / "start.txt"),
                           read_number(folder / "supply.txt"))
    return figures + [("los_low_us", los * 1e6)], notes


def post_loop_range(folder):
    working = read_number(folder / "offset.txt")
    sweep = read_table(folder / "sweep.dat", "i-sweep")
    data, ac = read_data_gain(folder, "data.dat")
    before, under_data, linear = measure.held_data_figures(data.scale, data.real("vdiff"), HELD_STEP_TIME, DATA_PERIOD,
                                                           DATA_STEP_A, ac.scale, ac.complex("z"))
    worst, where = measure.worst_residual_ua(sweep.scale, sweep.real("vdiff"), working, before, under_data, linear)
    return [("worst_residual_ua", worst), ("data_mean_mv", before * 1e3), ("data_transimpedance_kohm", under_data / 1e3)], \
        [f"worst at {where * 1e6:.3g} uA of mean input"]


def post_dac_step(folder):
    table = read_table(folder / "step.dat", "time")
    found = measure.step_tail(table.scale, table.real("vshift"))
    names = ("doublet_share", "doublet_tau_ns", "error_50mhz_ua", "error_5mhz_ua")
    return [(name, found[name]) for name in names], []


def read_bits(path):
    path, lines = read_lines(path)
    words = " ".join(lines).split()
    try:
        levels = [float(word) for word in words]
    except ValueError:
        raise DataError(f"{path} holds something other than six levels: {words}")
    if len(levels) != 6:
        raise DataError(f"{path} holds {len(levels)} levels, not six")
    if any(0.2 < level < 0.8 for level in levels):
        raise DataError(f"{path} holds a level between 0.2 and 0.8 of the supply: {levels}")
    return [1 if level >= 0.8 else 0 for level in levels]


def read_decisions(path):
    path, lines = read_lines(path)
    if len(lines) != 6:
        raise DataError(f"{path} holds {len(lines)} decisions, not six")
    times, codes, searched, settled = [], [], [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 9:
            raise DataError(f"{path}, line {number}: {len(words)} fields, expected time, six DAC lines and two inputs")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}, line {number}: something other than numbers: {words}")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}, line {number}: a value is not finite")
        levels = values[1:7]
        if any(0.2 < level < 0.8 for level in levels):
            raise DataError(f"{path}, line {number}: a DAC line between 0.2 and 0.8 of the supply: {levels}")
        times.append(values[0])
        codes.append(int("".join("1" if level >= 0.8 else "0" for level in levels), 2))
        searched.append(values[7])
        settled.append(values[8])
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DataError(f"{path}: the decision times do not rise")
    return codes, searched, settled


BENCHES = {"eye": post_eye, "dac_step": post_dac_step, "ac": post_ac, "noise": post_noise, "stability": post_stability,
           "offset": post_offset, "test_mode": post_test_mode, "open_loop": post_open_loop,
           "loop_under_data": post_loop_under_data, "offset_under_data": post_offset_under_data,
           "acquisition": post_acquisition, "loop_range": post_loop_range, "eye_2g": post_eye_2g,
           "noise_2g": post_noise_2g, "stability_2g": post_stability_2g,
           "acquisition_2g": post_acquisition_2g}


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dowel.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print(f"Error: dowel.post {arguments.bench}: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        figures, notes = BENCHES[arguments.bench](folder)
    except (DataError, MeasureError) as error:
        print(f"Error: dowel.post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"Note: dowel.post {arguments.bench}: {note}", file=sys.stderr)
    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
