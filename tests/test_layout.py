import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gain_cell.py"
PORTS = {"gain_cell": {"INP", "INN", "OUTP", "OUTN", "VTAIL", "VDD", "VSS"},
         "la_bias": {"IREF", "VTAIL", "VDD", "VSS"}}
LICON = (66, 44)


def draw(script, folder):
    subprocess.run([sys.executable, str(script), str(folder)], check=True, cwd=ROOT)
    return {name: gdstk.read_gds(folder / f"{name}.gds").top_level()[0] for name in PORTS}


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return draw(SCRIPT, tmp_path_factory.mktemp("gds"))


def test_rebuild_is_identical(tmp_path):
    for folder in ("first", "second"):
        draw(SCRIPT, tmp_path / folder)
    for name in PORTS:
        assert (tmp_path / "first" / f"{name}.gds").read_bytes() == (tmp_path / "second" / f"{name}.gds").read_bytes()


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_labelled_on_its_metal(cells, name):
    cell = cells[name]
    assert {label.text for label in cell.labels} == PORTS[name]
    for label in cell.labels:
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (label.layer, 20)]
        assert label.texttype == 5
        assert any(polygon.contain(label.origin) for polygon in shapes), f"{name}: {label.text} lies off its metal"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_shapes_lie_on_the_5_nm_grid(cells, name):
    for polygon in cells[name].polygons:
        steps = polygon.points / 0.005
        assert abs(steps - steps.round()).max() < 1e-6


def test_fault_patch_drops_one_gate_contact(tmp_path, cells):
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "layout")
    patch = ROOT / "tests" / "faults" / "gain_cell_contact.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], check=True, cwd=copy)
    broken = draw(copy / "layout" / "gain_cell.py", tmp_path / "gds")

    def contacts(cell):
        return sorted(tuple(map(tuple, polygon.points.round(3).tolist())) for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == LICON)

    assert contacts(broken["la_bias"]) == contacts(cells["la_bias"])
    missing = set(contacts(cells["gain_cell"])) - set(contacts(broken["gain_cell"]))
    assert len(missing) == 1 and len(contacts(broken["gain_cell"])) == len(contacts(cells["gain_cell"])) - 1
