from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Probe sources of the stability bench, and the net that each one joins back when it is shorted
PROBES = {"vtm": ("fbm", "in"), "vtd": ("fbd", "ind"), "vlm": ("loopm", "in")}
PROBE_CURRENTS = {"itm", "itd", "ilm"}
# receiver ports as the stability bench names them
PORTS = {"IN": "in", "OUTP": "outp", "OUTN": "outn", "IBIAS": "ibias", "TEST_EN": "ten", "TCK": "tck",
         "COMP": "comp", "D5": "d5", "D4": "d4", "D3": "d3", "D2": "d2", "D1": "d1", "D0": "d0",
         "VDD": "vdd", "VSS": "0"}
# bench elements that the receiver cell does not hold: stimulus, loads and the settling read-out
BENCH_ONLY = {"vdd", "ipd", "cpd", "rpad", "cpad", "ibias", "rbias", "vlow", "rten", "rtck", "rd5", "rd4",
              "rd3", "rd2", "rd1", "rd0", "cloadp", "cloadn", "eerror"}
# each receiver and its stability bench; the 2 Gb/s one adds the LOS pin and its load
VARIANTS = {"1g": ("receiver.sp", "stability.sp", PORTS, BENCH_ONLY),
            "2g": ("receiver_2g.sp", "stability_2g.sp", {**PORTS, "LOS": "los"}, BENCH_ONLY | {"clos"})}


def lines_of(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def receiver_elements(name="receiver.sp", ports_of=PORTS):
    text = (ROOT / "circuits" / name).read_text()
    body = []
    ports = None
    for line in lines_of(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith(".ends"):
            break
        elif ports is not None:
            body.append(words)
    rename = {port: ports_of[port] for port in ports}
    elements = set()
    for words in body:
        nodes = [node for node in words[1:] if "=" not in node]
        kind = nodes.pop() if words[0][0].lower() == "x" else None
        if words[0][0].lower() != "x":
            value = nodes.pop()
            kind = value
        mapped = [rename.get(node, node).lower() for node in nodes]
        mapped = ["0" if node == "vss" else node for node in mapped]
        elements.add((words[0].lower(), tuple(mapped), kind.lower(),
                      tuple(sorted(word.lower() for word in words[1:] if "=" in word))))
    return elements


def stability_elements(name="stability.sp", bench_only=BENCH_ONLY):
    text = (ROOT / "benches" / name).read_text()
    control = text.split(".control")[0]
    joined = {}
    elements = []
    for line in lines_of(control):
        words = line.split()
        name = words[0].lower()
        if name.startswith(".") or name in bench_only or name in PROBE_CURRENTS:
            continue
        if name in PROBES:
            far, near = PROBES[name]
            assert set(words[1:3]) == {far, near}, f"probe {name} sits between {words[1:3]}"
            joined[far] = near
            continue
        elements.append(words)
    found = set()
    for words in elements:
        nodes = [node for node in words[1:] if "=" not in node]
        kind = nodes.pop()
        mapped = tuple(joined.get(node.lower(), node.lower()) for node in nodes)
        found.add((words[0].lower(), mapped, kind.lower(),
                   tuple(sorted(word.lower() for word in words[1:] if "=" in word))))
    return found


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_stability_bench_is_the_receiver_with_probes(variant):
    circuit, deck, ports, bench_only = VARIANTS[variant]
    receiver = receiver_elements(circuit, ports)
    bench = stability_elements(deck, bench_only)
    assert bench - receiver == set(), "in the stability bench but not in the receiver"
    assert receiver - bench == set(), "in the receiver but not in the stability bench"


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_each_probe_cuts_its_loop_once(variant):
    text = (ROOT / "benches" / VARIANTS[variant][1]).read_text().split(".control")[0]
    for name, (far, near) in PROBES.items():
        users = [line.split()[0] for line in lines_of(text) if far in line.split()[1:]]
        assert sorted(users) == sorted([name, {"fbm": "xtiam", "fbd": "xtiad", "loopm": "xloop"}[far]])
