import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po",
       "sky130_fd_pr__cap_mim_m3_1"}
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
PARENTS = {"limiting_amp", "receiver"}
# blocks drawn in layout/, whose wiring capacitance comes from extraction
DRAWN = {"gain_cell", "la_bias", "limiting_amp", "la_bias_2g", "limiting_amp_2g"}
# configurations of kind analog that check the drawn blocks
DRAWN_CONFIGS = ["gain_cell", "limiting_amp", "limiting_amp_2g"]
# the drawn blocks of each receiver's configuration
RECEIVERS = {"receiver": {"gain_cell", "la_bias", "limiting_amp"},
             "receiver_2g": {"gain_cell", "la_bias_2g", "limiting_amp_2g"}}
FILES = sorted((ROOT / "circuits").glob("*.sp"))


def statements(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits():
    names = set()
    for path in FILES:
        names |= {line.split()[1] for line in statements(path) if line.lower().startswith(".subckt")}
    return names


@pytest.mark.parametrize("path", FILES, ids=[path.stem for path in FILES])
def test_one_block_a_file(path):
    heads = [line.split()[1] for line in statements(path) if line.lower().startswith(".subckt")]
    assert heads == [path.stem]


@pytest.mark.parametrize("path", FILES, ids=[path.stem for path in FILES])
def test_elements(path):
    own = subcircuits()
    for line in statements(path):
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            assert first in (".subckt", ".ends"), f"{path.name}: {line}"
            continue
        # plain capacitors are the estimated wire loads; every other element is a kit device or our block
        if first.startswith("c"):
            assert first.startswith("cw"), f"{path.name}: a capacitor that is not a wire load: {line}"
            continue
        assert first.startswith("x"), f"{path.name}: an element that is neither kit device nor block: {line}"
        model = [word for word in words[1:] if "=" not in word][-1]
        parameters = {word.split("=")[0].lower() for word in words if "=" in word}
        assert model in KIT or model in own, f"{path.name}: {model} is not one of the four kit devices"
        if model in own:
            assert "m" not in parameters, f"{path.name}: m= on our own block: {line}"
        if model in MOS:
            assert {"ad", "as", "pd", "ps"} <= parameters, f"{path.name}: junction areas missing: {line}"


SCHEMATIC_ONLY = [path for path in FILES if path.stem not in DRAWN]


def wire_loads(path):
    return [line for line in statements(path) if line.lower().startswith("cw")]


@pytest.mark.parametrize("path", SCHEMATIC_ONLY, ids=[path.stem for path in SCHEMATIC_ONLY])
def test_wire_loads(path):
    assert wire_loads(path), f"{path.name} has no wire-load capacitor"


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_drawn_cells_have_no_wire_loads(cell):
    path = ROOT / "circuits" / f"{cell}.sp"
    assert path.exists()
    assert not wire_loads(path), f"{path.name} is drawn, so extraction gives its wiring; drop its estimates"


def test_drawn_cells_are_simulated_extracted():
    checked = set()
    for name in DRAWN_CONFIGS:
        checked |= set(tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["library"]["cells"])
    assert checked == DRAWN
    assert set().union(*RECEIVERS.values()) == DRAWN
    for name, cells in RECEIVERS.items():
        receiver = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        layouts = {entry["name"]: entry.get("layout", "") for entry in receiver.get("cell", [])}
        for cell in cells:
            assert layouts.get(cell), f"{cell} has no layout key in signoff/{name}.toml"
