import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_LINE = re.compile(r"^\s*(x\S+)\s.*?\b(sky130_fd_pr__[np]fet_01v8)\b", re.IGNORECASE)


def load_script():
    spec = importlib.util.spec_from_file_location("operating_points", ROOT / "doc" / "operating_points.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def transistor_lines(path):
    # every line that names a transistor model, found without the script's own comment handling
    found = {}
    for raw in path.read_text().splitlines():
        if raw.lstrip().startswith("*"):
            continue
        match = MOS_LINE.match(raw)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def test_every_transistor_yields_its_kit_model():
    script = load_script()
    cells = script.read_subcircuits()
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        parsed = {instance: model for instance, model in cells.get(path.stem, []) if "fet" in model}
        assert parsed == transistor_lines(path), path.name


def test_every_transistor_is_probed():
    script = load_script()
    cells = script.read_subcircuits()
    lines = {path.stem: transistor_lines(path) for path in (ROOT / "circuits").glob("*.sp")}

    def count(cell):
        own = len(lines.get(cell, {}))
        children = [model for _, model in cells[cell] if model in cells]
        return own + sum(count(child) for child in children)

    deck = script.deck()
    probes = [line for line in deck.splitlines() if line.startswith("wrdata op")]
    assert len(probes) == count(script.TOP)
    assert f"echo op_devices = {count(script.TOP)}" in deck


def test_dollar_comment_is_not_a_model():
    script = load_script()
    text = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ 15.5 uA, VDSAT\n"
    assert script.statements(text) == ["xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    text = "xm1 d g s b sky130_fd_pr__pfet_01v8 w=1 ; 20 uA\n+ l=0.5\n"
    assert script.statements(text) == ["xm1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5"]
