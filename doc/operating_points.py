#!/usr/bin/env python3
"""Operating point of every transistor of the receiver, judged for saturation and tabled for the docs.

    python3 doc/operating_points.py bench     command of the bench "op": writes the deck for the netlist
                                              that signoff gives (schematic or extracted), runs it at the
                                              three mean inputs, and prints the count of devices and of
                                              those below saturation
    make operating-points                     runs tt and the slow-cold crossing on the schematic and
                                              writes doc/operating_points.rst
"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dowel.ngspice import PREAMBLE, SimulationError, run_deck, subcircuits  # noqa: E402

KIT = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}
PARAMETERS = ["vds", "vgs", "vdsat", "vth", "id", "gm"]
TOP = "receiver"
# Blocks whose devices switch or idle in normal operation; their region is listed, not judged.
SWITCHING = {"offset_dac", "strongarm_latch"}
# A device within this much of VDSAT is called marginal.
MARGIN_V = 0.05
# The loss pair and its mirror run on 4 to 20 nA and set the integrator's gain, so they are judged too.
CONDUCTING_A = 1e-9
# Mean photocurrents: the working point first, then both ends of the offset loop's range. The sinks and
# the loop's output stage move with the mean; every other block sees almost the same point.
MEANS = [("10ua", 10e-6), ("minus10ua", -10e-6), ("30ua", 30e-6)]


def read_subcircuits(texts):
    """Each subcircuit's instances as (instance, model or cell) pairs, over several netlists."""
    cells = {}
    for text in texts:
        for name, (_, instances) in subcircuits(text).items():
            cells.setdefault(name, []).extend((words[0], words[-1]) for words in instances)
    return cells


def circuit_texts():
    return [path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))]


def bench_cells(netlist):
    # The leaf cells come from signoff's netlist, extracted where a cell has a layout; the parents
    # (limiting amplifier, receiver top) and nothing else from circuits/.
    given = read_subcircuits([netlist])
    parents = {name: body for name, body in read_subcircuits(circuit_texts()).items() if name not in given}
    return given | parents


def devices(cells, cell=TOP, path=("xdut",), block=TOP):
    for instance, model in cells[cell]:
        if model in KIT:
            yield ".".join(path + (instance,)), KIT[model], block, instance
        elif model in cells:
            yield from devices(cells, model, path + (instance,), model)


def probe(name, kind):
    return f"@m.{name}.m{'sky130_fd_pr__nfet_01v8' if kind == 'nfet' else 'sky130_fd_pr__pfet_01v8'}"


def point_file(point, index):
    return f"op{index}.dat" if point == MEANS[0][0] else f"op_{point}_{index}.dat"


def deck(found, header, netlist):
    lines = [
        "* Operating point of every transistor, written by doc/operating_points.py",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuits/limiting_amp.sp"',
        f'.include "{ROOT}/circuits/receiver.sp"',
        f"ipd 0 pd dc {MEANS[0][1]:g}",
        f'.include "{ROOT}/benches/receiver_fixture.inc"',
        ".control",
        *PREAMBLE,
    ]
    for point, current in MEANS:
        lines += [f"alter ipd dc={current:g}", "op"]
        for index, (name, kind, _, _) in enumerate(found):
            vectors = " ".join(f"{probe(name, kind)}[{p}]" for p in PARAMETERS)
            lines.append(f"wrdata {point_file(point, index)} {vectors}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_devices(folder, found):
    text = "".join(f"{name} {kind} {block} {instance}\n" for name, kind, block, instance in found)
    (Path(folder) / "devices.txt").write_text(text)


def read_devices(folder):
    path = Path(folder) / "devices.txt"
    if not path.exists():
        raise SystemExit(f"operating points: {path} is missing")
    found = [tuple(line.split()) for line in path.read_text().splitlines()]
    if not found or any(len(entry) != 4 for entry in found):
        raise SystemExit(f"operating points: {path} is empty or garbled")
    return found


def read_point(folder, point=MEANS[0][0]):
    rows = []
    for index, (name, kind, block, instance) in enumerate(read_devices(folder)):
        path = Path(folder) / point_file(point, index)
        if not path.exists():
            raise SystemExit(f"operating points: {path} is missing")
        lines = path.read_text().split("\n")
        if len(lines) < 2:
            raise SystemExit(f"operating points: {path} holds no values")
        header, numbers = lines[:2]
        # the first column is the op plot's scale, then one per parameter
        names = header.split()[1:]
        expected = [f"{probe(name, kind)}[{p}]" for p in PARAMETERS]
        if names != expected:
            raise SystemExit(f"operating points: {path} holds {names}, not {expected}")
        try:
            values = [float(x) for x in numbers.split()[1:]]
        except ValueError:
            raise SystemExit(f"operating points: {path} holds a value that is not a number: {numbers}")
        if len(values) != len(PARAMETERS) or not all(map(math.isfinite, values)):
            raise SystemExit(f"operating points: {path} holds {numbers.split()[1:]}, not {len(PARAMETERS)} finite values")
        rows.append((name, kind, block, instance, dict(zip(PARAMETERS, values))))
    return rows


def bench():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        raise SystemExit("operating points: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is unset; run the bench op through signoff")
    found = list(devices(bench_cells(Path(netlist).read_text())))
    write_devices(folder, found)
    try:
        run_deck(folder, "op", deck(found, header, netlist))
    except SimulationError as error:
        raise SystemExit(f"operating points: {error}") from None
    table(folder)


def below_saturation(rows):
    return [r for r in rows if r[2] not in SWITCHING and conducting(r[4]) and region(r[4]) in ("triode", "marginal")]


def table(folder):
    points = {point: read_point(folder, point) for point, _ in MEANS}
    short = {point: below_saturation(rows) for point, rows in points.items()}
    names = sorted({r[0] for rows in short.values() for r in rows})
    for point, rows in short.items():
        if rows:
            listed = ", ".join(f"{r[0][5:]} ({abs(r[4]['vds']) - abs(r[4]['vdsat']):+.3f} V)" for r in rows)
            print(f"Note: operating points at {label(point)}: below saturation {listed}", file=sys.stderr)
    print(f"op_devices = {len(points[MEANS[0][0]])}")
    print(f"op_analog_devices_below_saturation = {len(names)}")
    for point, rows in short.items():
        print(f"op_below_saturation_at_{point} = {len(rows)}")


def label(point):
    current = dict(MEANS)[point]
    return f"a mean input of {current * 1e6:g} uA"


def region(values):
    vds, vgs, vdsat, vth = (abs(values[p]) for p in ("vds", "vgs", "vdsat", "vth"))
    if vgs < vth - 0.1 and abs(values["id"]) < 1e-9:
        return "off"
    if vds >= vdsat + MARGIN_V:
        return "saturation"
    if vds >= vdsat:
        return "marginal"
    return "triode"


def conducting(values):
    # switches and logic that carry no current are not bias points
    return abs(values["id"]) > CONDUCTING_A


def microamps(ident):
    return f"{ident * 1e6:.4f}" if ident < 1e-6 else f"{ident * 1e6:.2f}"


def device_table(rows):
    out = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Kind",
        "     - ID (uA)",
        "     - VGS (V)",
        "     - VDS (V)",
        "     - VDSAT (V)",
        "     - VDS - VDSAT (V)",
        "     - gm/ID (1/V)",
        "     - Region",
    ]
    for name, kind, block, instance, v in rows:
        ident = abs(v["id"])
        gm_id = v["gm"] / ident if ident > 1e-12 else 0.0
        out += [
            f"   * - {name[5:]}",
            f"     - {kind}",
            f"     - {microamps(ident)}",
            f"     - {abs(v['vgs']):.3f}",
            f"     - {abs(v['vds']):.3f}",
            f"     - {abs(v['vdsat']):.3f}",
            f"     - {abs(v['vds']) - abs(v['vdsat']):.3f}",
            f"     - {gm_id:.1f}",
            f"     - {region(v)}",
        ]
    return out + [""]


def below_sentence(rows, where):
    below = below_saturation(rows)
    if below:
        return f"Analog devices below saturation {where}: " + ", ".join(r[0][5:] for r in below) + "."
    return f"Every analog device is in saturation {where}."


def rst(folders):
    ends = [point for point, _ in MEANS[1:]]
    out = [
        ".. Generated by doc/operating_points.py from the op bench on the schematic; do not edit.",
        "",
        "Operating points",
        "================",
        "",
        "Every transistor of the receiver at its DC operating point, with 10 uA of mean photocurrent,",
        "TEST_EN low and the offset loop closed. Each table comes from `signoff sim` of the bench op on the",
        "schematic (``--schematic``). A device is in saturation when abs(VDS) exceeds VDSAT by 50 mV or more,",
        "marginal within that, and in triode below VDSAT. Devices that carry 1 nA or less are not judged.",
        "The DAC and the latch switch or idle in normal operation, so their regions are listed for reference",
        "only.",
        "",
        "The same bench also solves the receiver at both ends of the offset loop's range, with mean inputs of",
        " and ".join(f"{dict(MEANS)[point] * 1e6:g}" for point in ends) + " uA. Only the sinks and the loop's output stage move much there, so",
        "the second table of each corner gives the offset loop alone at those two points.",
        "",
    ]
    for title, folder in folders:
        rows = read_point(folder)
        out += [title, "-" * len(title), "", below_sentence(rows, "here"), ""]
        out += device_table(rows)
        heading = "Ends of the loop's range"
        out += [heading, "~" * len(heading), ""]
        for point in ends:
            end_rows = read_point(folder, point)
            out += [below_sentence(end_rows, f"at {label(point)}"), ""]
            out += [f"Offset loop at {label(point)}:", ""]
            out += device_table([r for r in end_rows if r[2] == "offset_loop"])
    (ROOT / "doc" / "operating_points.rst").write_text("\n".join(out))


if __name__ == "__main__":
    command = sys.argv[1] if len(sys.argv) > 1 else ""
    if command == "bench":
        bench()
    elif command == "rst":
        # pairs of title and run folder
        arguments = sys.argv[2:]
        rst(list(zip(arguments[0::2], arguments[1::2])))
    else:
        raise SystemExit(__doc__)
