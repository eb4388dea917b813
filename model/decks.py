"""Decks of the model bench, written at run time around the header and netlist that signoff gives."""

from dataclasses import dataclass
from pathlib import Path

from dowel.ngspice import PREAMBLE, SimulationError, run_deck as run, subcircuits  # noqa: F401 (the bench's entry points)
from model.variants import RECEIVER

ROOT = Path(__file__).resolve().parent.parent

SWEEP = "dec 20 100k 20g"
LOOP_SWEEP = "dec 20 100 100meg"

# The offset loop is left out of the chain deck. Two ideal sinks hold its balance in its place, the main
# one 10 uA above the dummy one, so that the nominal chain sits at its balanced operating point.
DUMMY_SINK = "24u"
MAIN_SINK = "34u"

# Differential input of the first cell for the limiting operating points, far beyond its linear range
LIMIT_DRIVE = 0.3
# DC current into each side of one cell's node 2, about 0.6 V across it at tt, where its Gmf pair has steered
# most of its tail
FEEDBACK_DRIVE = "0.4m"

NFET = "sky130_fd_pr__nfet_01v8"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class CellNodes:
    """Plus and minus nets of one cell's input, node 1 and node 2, as ngspice names them in the chain deck."""
    inputs: tuple
    node1: tuple
    node2: tuple


def nfets(cells, cell, path, nets):
    """Gate and channel nets (drain and source, in either order) of every nfet under `cell`, named as ngspice
    names them from the top."""
    ports, instances = cells[cell]
    if len(ports) != len(nets):
        raise NetlistError(f"subcircuit {cell} has {len(ports)} ports, the deck connects {len(nets)}")
    outside = dict(zip(ports, nets))
    name = lambda net: outside.get(net, "0" if net in ("0", "gnd") else f"{path}.{net}")
    for words in instances:
        model, pins = words[-1], words[1:-1]
        if model in cells:
            yield from nfets(cells, model, f"{path}.{words[0]}", [name(net) for net in pins])
        elif model == NFET:
            yield name(pins[1]), {name(pins[0]), name(pins[2])}


def limiter_cells(netlist_text, schematic_text, variant=RECEIVER):
    """Nets of the cells inside the limiter, traced from its input through the nfet pairs.

    The limiter may come as the schematic with its cells extracted, or as one extracted block whose inner nets
    carry names of its own, so they are found by connection. The channels of the two halves of a pair meet at
    its tail, and what is left is its drains: Gm1's are node 1, Gm2's are node 2, and node 2 of one cell is
    the input of the next.
    """
    limiter, nets = variant.limiter, variant.limiter_nets
    cells = subcircuits(netlist_text)
    if limiter not in cells:
        cells.update({name: body for name, body in subcircuits(schematic_text).items() if name not in cells})
    if limiter not in cells:
        raise NetlistError(f"no subcircuit {limiter} in the netlist or in circuits/{limiter}.sp")
    channels = {}
    for gate, ends in nfets(cells, limiter, "xla", nets):
        channels.setdefault(gate, set()).update(ends)

    def drains(pair, seen):
        plus, minus = (channels.get(gate, set()) for gate in pair)
        found = []
        for own, other, gate in ((plus, minus, pair[0]), (minus, plus, pair[1])):
            left = own - other - seen
            if len(left) != 1:
                raise NetlistError(f"the nfets gated by {gate} drain into {sorted(left) or 'no new net'} apart from "
                                   "their tails, expected one net")
            found.append(left.pop())
        # a pair's plus gate drives its minus drain
        return found[1], found[0]

    # node 2 of the sense cell and of the last one are ports, so they are new nets to the trace
    inputs, outputs, sense = nets[:2], nets[2:4], nets[4:6] if variant.sense_cell else ()
    found = []
    seen = set(nets) - set(outputs) - set(sense)
    for _ in variant.cell_numbers:
        node1 = drains(inputs, seen)
        seen |= set(node1)
        node2 = drains(node1, seen)
        seen |= set(node2)
        found.append(CellNodes(inputs, node1, node2))
        inputs = node2
    if found[-1].node2 != outputs:
        raise NetlistError(f"the last cell drives {found[-1].node2}, not the limiter's outputs {outputs}")
    if variant.sense_cell and found[variant.sense_cell - 1].node2 != sense:
        raise NetlistError(f"cell {variant.sense_cell} drives {found[variant.sense_cell - 1].node2}, not the "
                           f"limiter's sense ports {sense}")
    return tuple(found)


def netlist_cells(netlist, variant=RECEIVER):
    """The cells' nets for the netlist file that signoff gives."""
    return limiter_cells(Path(netlist).read_text(), limiter_schematic(variant), variant)


def limiter_schematic(variant=RECEIVER):
    return (ROOT / "circuits" / f"{variant.limiter}.sp").read_text()


def voltage(net):
    # quoted, because an extracted block's net names may hold '/' or '#'
    return f'v("{net}")'


def differential(pair):
    return f"{voltage(pair[0])} - {voltage(pair[1])}"


def includes(header, netlist, variant=RECEIVER):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    # a limiter drawn as one block comes in the netlist itself
    if variant.limiter not in subcircuits(Path(netlist).read_text()):
        lines.append(f'.include "{ROOT}/circuits/{variant.limiter}.sp"')
    return lines


def bias_line(variant):
    return f"xbias ibias vbp vbpls {' '.join(variant.bias_outputs)} vdd 0 {variant.bias}"


def chain_deck(header, netlist, cells, variant=RECEIVER):
    lines = ["* Signal path in place, without the offset loop, written by model/decks.py"]
    lines += includes(header, netlist, variant)
    lines += [
        "vdd vdd 0 {vdd}",
        "",
        "* photodiode and pad, 10 uA mean, and the sinks in place of the loop",
        "ipd 0 pd dc 10u ac 1",
        "cpd pd 0 200f",
        "rpad pd in 20",
        "cpad in 0 50f",
        f"isinkm in 0 dc {MAIN_SINK}",
        f"isinkd ind 0 dc {DUMMY_SINK}",
        "",
        "ibias 0 ibias dc 20u",
        "rbias ibias 0 10meg",
        bias_line(variant),
        "ridac idac 0 10k",
        "riloop iloop 0 10k",
        "",
        f"xtiam in in tiam vbp vdd 0 {variant.tia}",
        f"xtiad ind ind tiad vbp vdd 0 {variant.tia}",
        "xcdum ind 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2",
        "xlsm tiam lsm vbpls vdd 0 level_shift",
        "xlsd tiad lsd vbpls vdd 0 level_shift",
        "",
        "* series source that drives the limiting operating points",
        "vdrive lsd lad dc 0",
        f"xla {' '.join(variant.limiter_nets)} {variant.limiter}",
        "xbuf lap lan outp outn icml vdd 0 cml_buffer",
        "vlow low 0 0",
        "xlatch outp outn low low comp vdd 0 strongarm_latch",
        "",
    ]
    if variant.sense_cell:
        lines += [
            "* the loss-of-signal detector on the sense cell's outputs, its wires and its output's load",
            "xlos sensep sensen ilos low los vdd 0 los_detector",
            "cwsp sensep 0 8f",
            "cwsn sensen 0 8f",
            "clos los 0 10f",
            "",
        ]
    lines += [
        "* wire loads of the receiver and the CDR's input",
        "cwin in 0 8f",
        "cwind ind 0 8f",
        "cwtm tiam 0 5f",
        "cwtd tiad 0 5f",
        "cwlm lsm 0 5f",
        "cwld lsd 0 5f",
        "cwap lap 0 8f",
        "cwan lan 0 8f",
        "cwop outp 0 10f",
        "cwon outn 0 10f",
        "cloadp outp 0 100f",
        "cloadn outn 0 100f",
        "",
        "* differential current into node 1 and node 2 of each cell",
    ]
    for index, cell in enumerate(cells, 1):
        for node, (plus, minus) in (("n1", cell.node1), ("n2", cell.node2)):
            lines.append(f"i{node}p{index} 0 {plus} dc 0 ac 0")
            lines.append(f"i{node}n{index} {minus} 0 dc 0 ac 0")
    lines += ["", ".control"] + PREAMBLE
    lines += [
        "op",
        "let levels = vector(4)",
        "let levels[0] = v(in)",
        "let levels[1] = v(ind)",
        "let levels[2] = (v(outp) + v(outn)) / 2",
        "let levels[3] = v(tiam)",
        "print levels > levels.txt",
    ]
    lines += [f"save {' '.join(saved_nodes(cells))}", f"ac {SWEEP}"]
    lines += signal_lets(cells)
    lines.append(f"wrdata signal.dat {' '.join(signal_vectors(len(cells)))}")
    lines.append("alter ipd acmag=0")
    for index, cell in enumerate(cells, 1):
        for node in ("n1", "n2"):
            lines += [f"alter i{node}p{index} acmag=0.5", f"alter i{node}n{index} acmag=0.5", f"ac {SWEEP}"]
            lines += [f"let v1 = {differential(cell.node1)}", f"let v2 = {differential(cell.node2)}"]
            lines.append(f"wrdata inject_{node}_{index}.dat v1 v2")
            lines += [f"alter i{node}p{index} acmag=0", f"alter i{node}n{index} acmag=0"]
    lines.append("* Gmf's tail: node 2 of one cell driven hard, its input balanced")
    for index, cell in enumerate(cells, 1):
        lines += [f"alter in2p{index} dc={FEEDBACK_DRIVE}", f"alter in2n{index} dc={FEEDBACK_DRIVE}", "op"]
        lines += differentials("feedback", [cell.inputs, cell.node1, cell.node2])
        lines += [f"print feedback > feedback_{index}.txt", f"alter in2p{index} dc=0", f"alter in2n{index} dc=0"]
    lines.append("* limited swings, and Gm1's tail from node 1 with the input far beyond its linear range")
    for sign, name in ((1, "plus"), (-1, "minus")):
        lines += [f"alter vdrive dc={sign * LIMIT_DRIVE}", "op"]
        lines += differentials("swing", [cell.node2 for cell in cells] + [("outp", "outn")])
        lines.append(f"print swing > limit_{name}.txt")
        lines += differentials("nodes", [pair for cell in cells for pair in (cell.inputs, cell.node1, cell.node2)])
        lines.append(f"print nodes > nodes_{name}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def differentials(name, pairs):
    lines = [f"let {name} = vector({len(pairs)})"]
    for index, pair in enumerate(pairs):
        lines.append(f"let {name}[{index}] = {differential(pair)}")
    return lines


def saved_nodes(cells):
    nodes = ["in", "tiam", "lsm", "lad", "lap", "lan", "outp", "outn"]
    for cell in cells:
        for pair in (cell.inputs, cell.node1, cell.node2):
            nodes += list(pair)
    return [f"v({node})" for node in dict.fromkeys(nodes)]


def signal_vectors(count):
    vectors = ["v_in", "v_tia", "v_ls"]
    for cell in range(1, count + 1):
        vectors += [f"vin{cell}", f"v1_{cell}", f"v2_{cell}"]
    return vectors + ["v_out"]


def signal_lets(cells):
    lines = ["let v_in = v(in)", "let v_tia = v(tiam)", "let v_ls = v(lsm)"]
    for index, cell in enumerate(cells, 1):
        lines += [f"let vin{index} = {differential(cell.inputs)}", f"let v1_{index} = {differential(cell.node1)}",
                  f"let v2_{index} = {differential(cell.node2)}"]
    return lines + ["let v_out = v(outp) - v(outn)"]


def loop_deck(header, netlist, sense_level, main_level, dummy_level, variant=RECEIVER):
    lines = ["* Offset loop alone, sense inputs at the CML level and sinks held at the TIA inputs, written by model/decks.py"]
    lines += includes(header, netlist, variant)
    lines += [
        "vdd vdd 0 {vdd}",
        "ibias 0 ibias dc 20u",
        "rbias ibias 0 10meg",
        bias_line(variant),
    ]
    lines += [f"r{name} {name} 0 10k" for name in variant.bias_outputs if name != "iloop"]
    lines += [
        f"vsp sensep 0 dc {sense_level:.6f} ac 0.5",
        f"vsn sensen 0 dc {sense_level:.6f} ac -0.5",
        f"vmain main 0 dc {main_level:.6f}",
        f"vdummy dummy 0 dc {dummy_level:.6f}",
        "vten ten 0 0",
        f"xloop sensep sensen ten iloop main dummy vdd 0 {variant.offset_loop}",
        ".control",
    ] + PREAMBLE + [
        "op",
        f"ac {LOOP_SWEEP}",
        "* sink currents pulled out of MAIN and DUMMY",
        "let g = i(vdummy) - i(vmain)",
        "wrdata loop.dat g",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def receiver_deck(header, netlist, variant=RECEIVER):
    lines = ["* Whole receiver in its bench fixture: transimpedance and .noise, written by model/decks.py"]
    lines += includes(header, netlist, variant)
    lines += [
        f'.include "{ROOT}/circuits/{variant.name}.sp"',
        "ipd 0 pd dc 10u ac 1",
        f'.include "{ROOT}/{variant.fixture}"',
        ".control",
    ] + PREAMBLE + [
        "op",
        "ac dec 40 1k 10g",
        "let z = v(outp) - v(outn)",
        "wrdata ac.dat z",
        "* default matrix solver: KLU breaks .noise",
        "noise v(outp,outn) ipd dec 20 1meg 10g",
        "setplot previous",
        "wrdata noise.dat onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
