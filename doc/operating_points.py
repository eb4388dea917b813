#!/usr/bin/env python3
"""Operating point of every transistor of the receiver, judged for saturation and tabled for the docs.

    python3 doc/operating_points.py bench     command of the bench "op": writes the deck for the netlist
                                              that signoff gives (schematic or extracted), runs it, and
                                              prints the count of devices and of those below saturation
    make operating-points                     runs tt and the slow-cold crossing on the schematic and
                                              writes doc/operating_points.rst
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dowel.ngspice import SimulationError, run_deck  # noqa: E402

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
CONDUCTING_A = 100e-9


def statements(text):
    # ngspice takes both '$' and ';' as the start of a comment after an element
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subcircuits(texts):
    cells = {}
    for text in texts:
        name = None
        for line in statements(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells.setdefault(name, [])
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0].lower().startswith("x"):
                positional = [w for w in words[1:] if "=" not in w]
                cells[name].append((words[0].lower(), positional[-1]))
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


def deck(found, header, netlist):
    lines = [
        "* Operating point of every transistor, written by doc/operating_points.py",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuits/limiting_amp.sp"',
        f'.include "{ROOT}/circuits/receiver.sp"',
        "ipd 0 pd dc 10u",
        f'.include "{ROOT}/benches/receiver_fixture.inc"',
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
    ]
    for index, (name, kind, _, _) in enumerate(found):
        vectors = " ".join(f"{probe(name, kind)}[{p}]" for p in PARAMETERS)
        lines.append(f"wrdata op{index}.dat {vectors}")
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


def read_point(folder):
    rows = []
    for index, (name, kind, block, instance) in enumerate(read_devices(folder)):
        path = Path(folder) / f"op{index}.dat"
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


def table(folder):
    rows = read_point(folder)
    analog = [r for r in rows if r[2] not in SWITCHING]
    short = [r for r in analog if conducting(r[4]) and region(r[4]) in ("triode", "marginal")]
    print(f"op_devices = {len(rows)}")
    print(f"op_analog_devices_below_saturation = {len(short)}")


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


def rst(folders):
    out = [
        ".. Generated by doc/operating_points.py from the op bench on the schematic; do not edit.",
        "",
        "Operating points",
        "================",
        "",
        "Every transistor of the receiver at its DC operating point, with 10 uA of mean photocurrent,",
        "TEST_EN low and the offset loop closed. Each table comes from `signoff sim` of the bench op on the",
        "schematic (``--schematic``). A device is in saturation when abs(VDS) exceeds VDSAT by 50 mV or more,",
        "marginal within that, and in triode below VDSAT. The DAC and the latch switch or idle in normal",
        "operation, so their regions are listed for reference only.",
        "",
    ]
    for title, folder in folders:
        rows = read_point(folder)
        out += [title, "-" * len(title), ""]
        below = [r for r in rows if r[2] not in SWITCHING and conducting(r[4])
                 and region(r[4]) in ("triode", "marginal")]
        if below:
            out.append("Analog devices below saturation here: " + ", ".join(r[0][5:] for r in below) + ".")
        else:
            out.append("Every analog device is in saturation here.")
        out += [
            "",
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
                f"     - {ident * 1e6:.2f}",
                f"     - {abs(v['vgs']):.3f}",
                f"     - {abs(v['vds']):.3f}",
                f"     - {abs(v['vdsat']):.3f}",
                f"     - {abs(v['vds']) - abs(v['vdsat']):.3f}",
                f"     - {gm_id:.1f}",
                f"     - {region(v)}",
            ]
        out.append("")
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
