import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "limiting_amp.py"
SCRIPT_2G = ROOT / "layout" / "limiting_amp_2g.py"
PORTS = {"gain_cell": {"INP", "INN", "OUTP", "OUTN", "VTAIL", "VDD", "VSS"},
         "la_bias": {"IREF", "VTAIL", "VDD", "VSS"},
         "limiting_amp": {"INP", "INN", "OUTP", "OUTN", "IREF", "VDD", "VSS"}}
PORTS_2G = {"la_bias_2g": {"IREF", "VTAIL", "VDD", "VSS"},
            "limiting_amp_2g": {"INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "IREF", "VDD", "VSS"}}
POLY = (66, 20)
LICON = (66, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)


def load_script(path=SCRIPT):
    spec = importlib.util.spec_from_file_location("layout_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAYOUT = load_script()
LAYOUT_2G = load_script(SCRIPT_2G)


def draw(script, folder, names=PORTS):
    subprocess.run([sys.executable, str(script), str(folder)], check=True, cwd=ROOT)
    return {name: gdstk.read_gds(folder / f"{name}.gds").top_level()[0] for name in names}


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    drawn = draw(SCRIPT, tmp_path_factory.mktemp("gds"))
    drawn.update(draw(SCRIPT_2G, tmp_path_factory.mktemp("gds_2g"), PORTS_2G))
    return drawn


@pytest.mark.parametrize("script, names", [(SCRIPT, PORTS), (SCRIPT_2G, PORTS_2G)], ids=["1g", "2g"])
def test_rebuild_is_identical(tmp_path, script, names):
    for folder in ("first", "second"):
        draw(script, tmp_path / folder, names)
    for name in names:
        assert (tmp_path / "first" / f"{name}.gds").read_bytes() == (tmp_path / "second" / f"{name}.gds").read_bytes()


@pytest.mark.parametrize("name", sorted({**PORTS, **PORTS_2G}))
def test_every_port_is_labelled_on_its_metal(cells, name):
    cell = cells[name]
    assert {label.text for label in cell.labels} == {**PORTS, **PORTS_2G}[name]
    for label in cell.labels:
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (label.layer, 20)]
        assert label.texttype == 5
        assert any(polygon.contain(label.origin) for polygon in shapes), f"{name}: {label.text} lies off its metal"


@pytest.mark.parametrize("name", sorted({**PORTS, **PORTS_2G}))
def test_shapes_lie_on_the_5_nm_grid(cells, name):
    for polygon in cells[name].copy(f"{name}_flat").flatten().polygons:
        steps = polygon.points / 0.005
        assert abs(steps - steps.round()).max() < 1e-6


@pytest.mark.parametrize("name, bias, count", [("limiting_amp", "la_bias", 3), ("limiting_amp_2g", "la_bias_2g", 4)])
def test_limiter_places_its_gain_cells_and_the_bias(cells, name, bias, count):
    placed = [reference.cell.name for reference in cells[name].references]
    assert sorted(placed) == ["gain_cell"] * count + [bias]
    origins = sorted(reference.origin[0] for reference in cells[name].references
                     if reference.cell.name == "gain_cell")
    assert len({round(right - left, 3) for left, right in zip(origins, origins[1:])}) == 1


@pytest.mark.parametrize("name, count", [("limiting_amp", 3), ("limiting_amp_2g", 4)])
def test_stage_routes_are_equal_on_both_sides(cells, name, count):
    cell, plan = LAYOUT.gain_cell()
    # each input track leaves the cell at the height where the previous cell's output track arrives
    for net, y in (("INP", plan.track_p), ("OUTP", plan.track_p), ("INN", plan.track_n), ("OUTN", plan.track_n)):
        assert any(label.text == net and label.origin[1] == pytest.approx(y) for label in cell.labels)
    assert plan.track_p != plan.track_n
    # the links between cells: one met2 box a side in each gap, of one length
    gaps = []
    for polygon in cells[name].polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for y in (plan.track_p, plan.track_n):
            if (polygon.layer, polygon.datatype) == MET2 and y0 < y < y1 and x0 > 0 and x1 - x0 == pytest.approx(LAYOUT.GAP):
                gaps.append((round(x0, 3), round(y, 3), round(x1 - x0, 3)))
    assert len(gaps) == 2 * (count - 1)
    assert len({length for _, _, length in gaps}) == 1
    assert sorted({x for x, _, _ in gaps}) == sorted({round(plan.width + index * (plan.width + LAYOUT.GAP), 3)
                                                      for index in range(count - 1)})


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_sense_tracks_leave_the_second_cell_alike(cells):
    top = cells["limiting_amp_2g"]
    _, plan = LAYOUT.gain_cell()
    gap = 2 * plan.width + LAYOUT.GAP, 2 * (plan.width + LAYOUT.GAP)
    tracks = {label.text: label.origin for label in top.labels if label.text in ("SENSEP", "SENSEN")}
    metal = shapes(top, MET3)
    vias = shapes(top, VIA2)
    assert len(metal) == 2 and len(vias) == 2
    # one track for each label, in the gap after the second cell, both of the same size and span
    spans = {}
    for net, (x, y) in tracks.items():
        (box,) = [box for box in metal if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        assert gap[0] < box[0][0] and box[1][0] < gap[1]
        assert box[1][1] == pytest.approx(plan.height)
        spans[net] = box
    widths = {net: tuple(round(b - a, 3) for a, b in zip(*box)) for net, box in spans.items()}
    assert widths["SENSEP"] == widths["SENSEN"]
    assert spans["SENSEP"][0][1] == spans["SENSEN"][0][1]
    # the two tracks stand symmetrically about the middle of the gap
    middle = (gap[0] + gap[1]) / 2
    assert tracks["SENSEP"][0] - middle == pytest.approx(middle - tracks["SENSEN"][0])
    # each via drops onto its own stage route: SENSEP onto the lower, SENSEN onto the upper
    for net, route in (("SENSEP", plan.track_p), ("SENSEN", plan.track_n)):
        (via,) = [box for box in vias if spans[net][0][0] <= box[0][0] and box[1][0] <= spans[net][1][0]]
        assert (via[0][1] + via[1][1]) / 2 == pytest.approx(route)


def schematic_devices(cell):
    """Width, length and fingers of every transistor, and width and length of every resistor, of a schematic."""
    devices = {}
    for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x") and any(word.startswith("sky130_fd_pr__") for word in words):
            values = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = (float(values["w"]), float(values["l"]), int(values.get("nf", 1)))
    return devices


def test_device_table_matches_the_schematic():
    devices = schematic_devices("gain_cell")
    for name, prefix in (("Gm1", "xm1"), ("Gm2", "xm2"), ("Gmf", "xmf")):
        pair = LAYOUT.PAIRS[name]
        for side in "pn":
            assert devices[prefix + side] == pytest.approx((pair["finger"] * pair["fingers"], pair["length"], pair["fingers"]))
    width, length = LAYOUT.TAIL_UNIT
    for tail, device in (("tail1", "xt1"), ("tail2", "xt2"), ("tailf", "xtf")):
        units = LAYOUT.TAIL_UNITS[tail]
        assert devices[device] == pytest.approx((width * units, length, units))
    references = [size for name, size in devices.items() if name.startswith("xd")]
    assert sum(size[0] for size in references) == pytest.approx(width * LAYOUT.REFERENCE_UNITS)
    assert sum(size[2] for size in references) == LAYOUT.REFERENCE_UNITS
    assert {size[1] for size in references} == {length}
    r1, r2 = LAYOUT.LOADS["R1"], LAYOUT.LOADS["R2"]
    assert devices["xr1p"][:2] == devices["xr1n"][:2] == pytest.approx(r1)
    assert devices["xr2p"][:2] == devices["xr2n"][:2] == pytest.approx(r2)


def test_bias_table_matches_the_schematic():
    devices = schematic_devices("la_bias")
    for name, (finger, length, fingers) in LAYOUT.BIAS_NFETS.items():
        assert devices["x" + name] == pytest.approx((finger * fingers, length, fingers))
    finger, length = LAYOUT.BIAS_PFET
    for device, net in (("xmp2", "pb"), ("xmp1", "IREF"), ("xmpo", "VTAIL")):
        fingers = LAYOUT.BIAS_PFET_UNITS[net]
        assert devices[device] == pytest.approx((finger * fingers, length, fingers))
    assert devices["xrs"][:2] == pytest.approx(LAYOUT.BIAS_RESISTOR)


def test_bias_2g_table_matches_its_schematic():
    devices = schematic_devices("la_bias_2g")
    finger, length = LAYOUT.BIAS_PFET
    for device, net in (("xmp2", "pb"), ("xmp1", "IREF"), ("xmpo", "VTAIL")):
        fingers = LAYOUT_2G.PFET_UNITS[net]
        assert devices[device] == pytest.approx((finger * fingers, length, fingers))
    # the rest is la_bias, device for device
    devices.pop("xmpo")
    reference = schematic_devices("la_bias")
    reference.pop("xmpo")
    assert devices == reference


def test_bias_2g_adds_only_output_fingers(cells):
    def poly_shapes(cell):
        return len([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == POLY])

    # each finger is a gate stripe and its contact head
    added = LAYOUT_2G.PFET_UNITS["VTAIL"] - LAYOUT.BIAS_PFET_UNITS["VTAIL"]
    assert poly_shapes(cells["la_bias_2g"]) - poly_shapes(cells["la_bias"]) == 2 * added


def test_tail_order_centres_each_tail_on_the_reference():
    order = LAYOUT.tail_order({"tail1": 8, "tail2": 9, "tailf": 3}, "ref")
    assert len(order) == 21 and order[10] == "ref" and order.count("ref") == 1
    assert [order.count(net) for net in ("tail1", "tail2", "tailf")] == [8, 9, 3]
    # the odd strips of tail2 and tailf stand next to the reference, one each side
    assert order[9] == "tail2" and order[11] == "tailf"
    assert order[:9] == order[12:][::-1]
    assert LAYOUT.centroid(order, "tail1") == pytest.approx(0)
    assert LAYOUT.centroid(order, "tail2") == pytest.approx(-1 / 9)
    assert LAYOUT.centroid(order, "tailf") == pytest.approx(1 / 3)
    # tails spread over the distances: no tail holds both ends of a side's run
    assert order[12] != order[20]


def test_tail_order_swaps_with_the_counts():
    order = LAYOUT.tail_order({"a": 3, "b": 6, "c": 1}, "ref")
    assert order[4] == "a" and order[6] == "c"
    assert LAYOUT.centroid(order, "a") == pytest.approx(-1 / 3)
    assert LAYOUT.centroid(order, "c") == pytest.approx(1)
    assert LAYOUT.centroid(order, "b") == pytest.approx(0)
    with pytest.raises(AssertionError, match="mirror"):
        LAYOUT.tail_order({"a": 3, "b": 4}, "ref")


def test_pair_gates_put_the_dummies_at_both_ends():
    drains = ["x", "y", "y", "x"]
    gates = LAYOUT.pair_gates(drains, {"x": "gx", "y": "gy"}, {"x": "bottom", "y": "top"}, 2)
    assert gates[:2] == [("bottom", 0), ("bottom", 1)]
    assert gates[-2:] == [("top", 11), ("top", 12)]
    assert gates[2:-2] == [("bottom", "gx")] * 2 + [("top", "gy")] * 4 + [("bottom", "gx")] * 2
    strips = LAYOUT.pair_strips(drains, "s", 2)
    assert len(strips) == len(gates) + 1
    assert strips[:3] == ["s"] * 3 and strips[3] == "x" and strips[-3:] == ["s"] * 3


@pytest.mark.parametrize("name", ["Gm1", "Gm2"])
def test_long_patterns_balance_both_sides_about_the_middle(name):
    pattern = LAYOUT.PAIRS[name]["pattern"]
    middle = (len(pattern) - 1) / 2
    distances = {letter: sorted(abs(index - middle) for index, found in enumerate(pattern) if found == letter)
                 for letter in "AB"}
    assert distances["A"] == distances["B"]
    assert pattern[0] != pattern[-1]


def test_fault_patch_drops_one_gate_contact(tmp_path, cells):
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "layout")
    patch = ROOT / "tests" / "faults" / "gain_cell_contact.patch"
    text = patch.read_text()
    assert text.startswith("This is a deliberate test bug")
    assert re.search(r"^\+\+\+ b/layout/limiting_amp\.py", text, re.M)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], check=True, cwd=copy)
    broken = draw(copy / "layout" / "limiting_amp.py", tmp_path / "gds")

    def contacts(cell):
        return sorted(tuple(map(tuple, polygon.points.round(3).tolist())) for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == LICON)

    assert contacts(broken["la_bias"]) == contacts(cells["la_bias"])
    missing = set(contacts(cells["gain_cell"])) - set(contacts(broken["gain_cell"]))
    assert len(missing) == 1 and len(contacts(broken["gain_cell"])) == len(contacts(cells["gain_cell"])) - 1
    # the contact is one of the input pair's upper (INN) gate heads
    (corner, *_), = missing
    cell, _ = LAYOUT.gain_cell()
    inn = next(label for label in cell.labels if label.text == "INN")
    assert corner[1] < inn.origin[1] < corner[1] + 0.5


def test_fault_patch_ties_sensen_to_the_sensep_route(tmp_path, cells):
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "layout")
    shutil.copy(SCRIPT_2G, copy / "layout")
    patch = ROOT / "tests" / "faults" / "sense_via_shorted.patch"
    text = patch.read_text()
    assert text.startswith("This is a deliberate test bug")
    assert re.search(r"^\+\+\+ b/layout/limiting_amp_2g\.py", text, re.M)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], check=True, cwd=copy)
    broken = draw(copy / "layout" / "limiting_amp_2g.py", tmp_path / "gds", PORTS_2G)

    # only the SENSEN via moves, down to the lower route under its own track
    _, plan = LAYOUT.gain_cell()
    before = sorted(shapes(cells["limiting_amp_2g"], VIA2))
    after = sorted(shapes(broken["limiting_amp_2g"], VIA2))
    assert shapes(broken["limiting_amp_2g"], MET3) == shapes(cells["limiting_amp_2g"], MET3)
    assert [(via[1][1] + via[0][1]) / 2 for via in before] == pytest.approx([plan.track_p, plan.track_n])
    assert [(via[1][1] + via[0][1]) / 2 for via in after] == pytest.approx([plan.track_p, plan.track_p])
