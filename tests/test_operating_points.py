import importlib.util
import re
from pathlib import Path

import pytest

from dowel.ngspice import statements

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "op_netlist"
MOS_LINE = re.compile(r"^\s*(x\S+)\s.*?\b(sky130_fd_pr__[np]fet_01v8)\b", re.IGNORECASE)


def load_script():
    spec = importlib.util.spec_from_file_location("operating_points", ROOT / "doc" / "operating_points.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SCRIPT = load_script()


def transistor_lines(text):
    # every line that names a transistor model, found without the script's own comment handling
    found = {}
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        match = MOS_LINE.match(raw)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def circuit_lines():
    return {path.stem: transistor_lines(path.read_text()) for path in (ROOT / "circuits").glob("*.sp")}


def test_every_transistor_yields_its_kit_model():
    cells = SCRIPT.read_subcircuits(SCRIPT.circuit_texts())
    for name, lines in circuit_lines().items():
        parsed = {instance: model for instance, model in cells.get(name, []) if "fet" in model}
        assert parsed == lines, name


def flattened_count(cells, lines, cell):
    own = len(lines.get(cell, {}))
    return own + sum(flattened_count(cells, lines, model) for _, model in cells[cell] if model in cells)


def test_every_transistor_of_the_schematic_is_probed():
    cells = SCRIPT.read_subcircuits(SCRIPT.circuit_texts())
    found = list(SCRIPT.devices(cells))
    deck = SCRIPT.deck(found, "header.spice", "cells.spice")
    probes = [line for line in deck.splitlines() if line.startswith("wrdata op")]
    assert len(probes) == 3 * len(found)
    assert len(found) == flattened_count(cells, circuit_lines(), SCRIPT.TOP)
    assert f"wrdata op0.dat {SCRIPT.probe(found[0][0], found[0][1])}[vds]" in deck
    assert f"wrdata op_30ua_0.dat {SCRIPT.probe(found[0][0], found[0][1])}[vds]" in deck


def test_deck_solves_both_ends_of_the_loop_range():
    deck = SCRIPT.deck([("xdut.xtiam.xmn", "nfet", "tia", "xmn")], "header.spice", "cells.spice")
    control = deck.split(".control")[1].splitlines()
    solved = [line for line in control if line.startswith("alter ipd") or line == "op"]
    assert solved == ["alter ipd dc=1e-05", "op", "alter ipd dc=-1e-05", "op", "alter ipd dc=3e-05", "op"]
    # each point's files are written after its own op
    assert control.index("wrdata op_minus10ua_0.dat " + SCRIPT.probe("xdut.xtiam.xmn", "nfet") + "[vds] "
                         + " ".join(f"{SCRIPT.probe('xdut.xtiam.xmn', 'nfet')}[{p}]" for p in SCRIPT.PARAMETERS[1:])) \
        > control.index("alter ipd dc=-1e-05")


def test_extracted_cell_replaces_its_schematic():
    text = (CASES / "extracted_gain_cell.spice").read_text()
    cells = SCRIPT.bench_cells(text)
    names = [name for name, _, block, _ in SCRIPT.devices(cells) if block == "gain_cell"]
    # three cells of three extracted transistors each, the dummy included; none of the schematic's names
    assert len(names) == 9
    assert "xdut.xla.xcell2.x1" in names
    assert not any(name.endswith(".xm1p") for name in names)
    # the other blocks still come from circuits/
    assert any(block == "tia" for _, _, block, _ in SCRIPT.devices(cells))


def test_dollar_comment_is_not_a_model():
    text = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ 15.5 uA, VDSAT\n"
    assert statements(text) == ["xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    text = "xm1 d g s b sky130_fd_pr__pfet_01v8 w=1 ; 20 uA\n+ l=0.5\n"
    assert statements(text) == ["xm1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5"]


def write_run(folder, rows, ends=None):
    # ends: rows at the two ends of the loop's range, by point; the working point's rows by default
    SCRIPT.write_devices(folder, [(name, kind, block, name.split(".")[-1]) for name, kind, block, _ in rows])
    for point, _ in SCRIPT.MEANS:
        for index, (name, kind, _, values) in enumerate((ends or {}).get(point, rows)):
            header = "op " + " ".join(f"{SCRIPT.probe(name, kind)}[{p}]" for p in SCRIPT.PARAMETERS)
            numbers = "0 " + " ".join(str(values[p]) for p in SCRIPT.PARAMETERS)
            (Path(folder) / SCRIPT.point_file(point, index)).write_text(header + "\n" + numbers + "\n")


def figures(text):
    return dict(line.split(" = ") for line in text.split("\n") if line)


SATURATED = {"vds": 0.6, "vgs": 0.8, "vdsat": 0.2, "vth": 0.6, "id": 1e-4, "gm": 1e-3}
TRIODE = {"vds": 0.1, "vgs": 0.9, "vdsat": 0.2, "vth": 0.6, "id": 1e-4, "gm": 1e-3}
MARGINAL = {"vds": 0.23, "vgs": 0.8, "vdsat": 0.2, "vth": 0.6, "id": 1e-4, "gm": 1e-3}
OFF = {"vds": 0.0, "vgs": 0.0, "vdsat": 0.05, "vth": 0.6, "id": 1e-15, "gm": 0.0}


def test_table_counts_devices_below_saturation(tmp_path, capsys):
    write_run(tmp_path, [("xdut.xtiam.xmn", "nfet", "tia", SATURATED),
                         ("xdut.xla.xcell1.x4", "nfet", "gain_cell", TRIODE),
                         ("xdut.xla.xcell1.x5", "nfet", "gain_cell", MARGINAL),
                         ("xdut.xla.xcell1.x6", "nfet", "gain_cell", OFF),
                         ("xdut.xlatch.xm1", "nfet", "strongarm_latch", TRIODE)])
    SCRIPT.table(tmp_path)
    assert capsys.readouterr().out.split("\n")[:2] == ["op_devices = 5", "op_analog_devices_below_saturation = 2"]


NANOAMPS = dict(SATURATED, vds=0.3, vdsat=0.1, id=5e-9)
NANOAMPS_TRIODE = dict(NANOAMPS, vds=0.12)


def test_devices_of_a_few_nanoamps_are_judged(tmp_path, capsys):
    write_run(tmp_path, [("xdut.xloop.xm3", "nfet", "offset_loop", NANOAMPS_TRIODE),
                         ("xdut.xloop.xm4", "nfet", "offset_loop", NANOAMPS),
                         ("xdut.xloop.xmk1", "nfet", "offset_loop", dict(NANOAMPS_TRIODE, id=0.5e-9))])
    SCRIPT.table(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["op_analog_devices_below_saturation"] == "1"
    assert found["op_below_saturation_at_10ua"] == "1"


@pytest.mark.parametrize("point", ["minus10ua", "30ua"])
def test_an_end_of_the_range_alone_counts(tmp_path, capsys, point):
    rows = [("xdut.xloop.xmc2", "pfet", "offset_loop", SATURATED), ("xdut.xloop.xmn2", "nfet", "offset_loop", SATURATED)]
    failing = [("xdut.xloop.xmc2", "pfet", "offset_loop", MARGINAL), rows[1]]
    write_run(tmp_path, rows, ends={point: failing})
    SCRIPT.table(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["op_analog_devices_below_saturation"] == "1"
    assert found[f"op_below_saturation_at_{point}"] == "1"
    assert found["op_below_saturation_at_10ua"] == "0"


def test_a_device_below_at_several_points_counts_once(tmp_path, capsys):
    rows = [("xdut.xloop.xmc2", "pfet", "offset_loop", TRIODE), ("xdut.xloop.xmn2", "nfet", "offset_loop", SATURATED)]
    write_run(tmp_path, rows, ends={"30ua": [rows[0], (rows[1][0], "nfet", "offset_loop", TRIODE)]})
    SCRIPT.table(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["op_analog_devices_below_saturation"] == "2"
    assert [found[f"op_below_saturation_at_{point}"] for point, _ in SCRIPT.MEANS] == ["1", "1", "2"]


def test_missing_end_of_the_range_fails(tmp_path):
    write_run(tmp_path, [("xdut.xtiam.xmn", "nfet", "tia", SATURATED)])
    (tmp_path / SCRIPT.point_file("30ua", 0)).unlink()
    with pytest.raises(SystemExit, match="missing"):
        SCRIPT.table(tmp_path)


def test_missing_or_garbled_run_fails(tmp_path):
    write_run(tmp_path, [("xdut.xtiam.xmn", "nfet", "tia", SATURATED), ("xdut.xtiam.xmp", "pfet", "tia", SATURATED)])
    (tmp_path / "op1.dat").unlink()
    with pytest.raises(SystemExit, match="missing"):
        SCRIPT.table(tmp_path)
    write_run(tmp_path, [("xdut.xtiam.xmn", "nfet", "tia", SATURATED)])
    (tmp_path / "op0.dat").write_text((tmp_path / "op0.dat").read_text().replace("0.6", "nan?", 1))
    with pytest.raises(SystemExit, match="not a number"):
        SCRIPT.table(tmp_path)
    write_run(tmp_path, [("xdut.xtiam.xmn", "nfet", "tia", dict(SATURATED, vdsat=float("nan")))])
    with pytest.raises(SystemExit, match="finite"):
        SCRIPT.table(tmp_path)
    (tmp_path / "devices.txt").write_text("xdut.xtiam.xmn nfet\n")
    with pytest.raises(SystemExit, match="garbled"):
        SCRIPT.table(tmp_path)


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="unset"):
        SCRIPT.bench()
