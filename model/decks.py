"""Decks of the model bench, written at run time around the header and netlist that signoff gives."""

from pathlib import Path

from dowel.ngspice import PREAMBLE, SimulationError, run_deck as run  # noqa: F401 (the bench's entry points)

ROOT = Path(__file__).resolve().parent.parent

CELLS = (1, 2, 3)
SWEEP = "dec 20 100k 20g"
LOOP_SWEEP = "dec 20 100 100meg"

# The offset loop is left out of the chain deck. Two ideal sinks hold its balance in its place, the main
# one 10 uA above the dummy one, so that the nominal chain sits at its balanced operating point.
DUMMY_SINK = "24u"
MAIN_SINK = "34u"

# Differential input of the first cell for the limiting operating points, far beyond its linear range
LIMIT_DRIVE = 0.3

def cell_node(cell, net, flat=False):
    # In a limiter extracted whole, the first cell's n1p is the net xcell1_n1p of one flat subcircuit.
    return f"xla.xcell{cell}_{net}" if flat else f"xla.xcell{cell}.{net}"


def flat_limiter(netlist):
    """Whether the netlist that signoff gives holds the limiting amplifier extracted whole."""
    path = Path(netlist)
    return path.exists() and "* limiting_amp, extracted by Magic" in path.read_text()


def cell_ports(cell, flat=False):
    inputs = {1: ("lad", "lsm"), 2: ("xla.stage1p", "xla.stage1n"), 3: ("xla.stage2p", "xla.stage2n")}[cell]
    outputs = {1: ("xla.stage1p", "xla.stage1n"), 2: ("xla.stage2p", "xla.stage2n"), 3: ("lap", "lan")}[cell]
    return inputs, (cell_node(cell, "n1p", flat), cell_node(cell, "n1m", flat)), outputs


def differential(pair):
    return f"v({pair[0]}) - v({pair[1]})"


def includes(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/circuits/limiting_amp.sp"']


def chain_deck(header, netlist):
    flat = flat_limiter(netlist)
    lines = ["* Signal path in place, without the offset loop, written by model/decks.py"]
    lines += includes(header, netlist)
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
        "xbias ibias vbp vbpls ila icml idac iloop vdd 0 bias",
        "ridac idac 0 10k",
        "riloop iloop 0 10k",
        "",
        "xtiam in in tiam vbp vdd 0 tia",
        "xtiad ind ind tiad vbp vdd 0 tia",
        "xcdum ind 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2",
        "xlsm tiam lsm vbpls vdd 0 level_shift",
        "xlsd tiad lsd vbpls vdd 0 level_shift",
        "",
        "* series source that drives the limiting operating points",
        "vdrive lsd lad dc 0",
        "xla lad lsm lap lan ila vdd 0 limiting_amp",
        "xbuf lap lan outp outn icml vdd 0 cml_buffer",
        "vlow low 0 0",
        "xlatch outp outn low low comp vdd 0 strongarm_latch",
        "",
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
    for cell in CELLS:
        _, node1, node2 = cell_ports(cell, flat)
        for node, (plus, minus) in (("n1", node1), ("n2", node2)):
            lines.append(f"i{node}p{cell} 0 {plus} dc 0 ac 0")
            lines.append(f"i{node}n{cell} {minus} 0 dc 0 ac 0")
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
    lines += [f"save {' '.join(saved_nodes(flat))}", f"ac {SWEEP}"]
    lines += signal_lets(flat)
    lines.append(f"wrdata signal.dat {' '.join(signal_vectors())}")
    lines.append("alter ipd acmag=0")
    for cell in CELLS:
        for node in ("n1", "n2"):
            lines += [f"alter i{node}p{cell} acmag=0.5", f"alter i{node}n{cell} acmag=0.5", f"ac {SWEEP}"]
            lines += [f"let v1 = {differential(cell_ports(cell, flat)[1])}", f"let v2 = {differential(cell_ports(cell, flat)[2])}"]
            lines.append(f"wrdata inject_{node}_{cell}.dat v1 v2")
            lines += [f"alter i{node}p{cell} acmag=0", f"alter i{node}n{cell} acmag=0"]
    for sign, name in ((1, "plus"), (-1, "minus")):
        lines += [f"alter vdrive dc={sign * LIMIT_DRIVE}", "op", "let swing = vector(4)"]
        for index, cell in enumerate(CELLS):
            lines.append(f"let swing[{index}] = {differential(cell_ports(cell, flat)[2])}")
        lines += ["let swing[3] = v(outp) - v(outn)", f"print swing > limit_{name}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def saved_nodes(flat=False):
    nodes = ["in", "tiam", "lsm", "lad", "lap", "lan", "outp", "outn"]
    for cell in CELLS:
        for pair in cell_ports(cell, flat):
            nodes += list(pair)
    return [f"v({node})" for node in dict.fromkeys(nodes)]


def signal_vectors():
    vectors = ["v_in", "v_tia", "v_ls"]
    for cell in CELLS:
        vectors += [f"vin{cell}", f"v1_{cell}", f"v2_{cell}"]
    return vectors + ["v_out"]


def signal_lets(flat=False):
    lines = ["let v_in = v(in)", "let v_tia = v(tiam)", "let v_ls = v(lsm)"]
    for cell in CELLS:
        ports = cell_ports(cell, flat)
        lines += [f"let vin{cell} = {differential(ports[0])}", f"let v1_{cell} = {differential(ports[1])}",
                  f"let v2_{cell} = {differential(ports[2])}"]
    return lines + ["let v_out = v(outp) - v(outn)"]


def loop_deck(header, netlist, sense_level, main_level, dummy_level):
    lines = ["* Offset loop alone, sense inputs at the CML level and sinks held at the TIA inputs, written by model/decks.py"]
    lines += includes(header, netlist)
    lines += [
        "vdd vdd 0 {vdd}",
        "ibias 0 ibias dc 20u",
        "rbias ibias 0 10meg",
        "xbias ibias vbp vbpls ila icml idac iloop vdd 0 bias",
        "rila ila 0 10k",
        "ricml icml 0 10k",
        "ridac idac 0 10k",
        f"vsp sensep 0 dc {sense_level:.6f} ac 0.5",
        f"vsn sensen 0 dc {sense_level:.6f} ac -0.5",
        f"vmain main 0 dc {main_level:.6f}",
        f"vdummy dummy 0 dc {dummy_level:.6f}",
        "vten ten 0 0",
        "xloop sensep sensen ten iloop main dummy vdd 0 offset_loop",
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


def receiver_deck(header, netlist):
    lines = ["* Whole receiver: transimpedance and .noise, as in benches/ac.sp and benches/noise.sp, written by model/decks.py"]
    lines += includes(header, netlist)
    lines += [
        f'.include "{ROOT}/circuits/receiver.sp"',
        "ipd 0 pd dc 10u ac 1",
        f'.include "{ROOT}/benches/receiver_fixture.inc"',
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
