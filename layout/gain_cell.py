"""Layout of the active-feedback gain cell and its tail bias (make layout)."""

import datetime
import sys
from pathlib import Path

import gdstk

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5)}

GRID = 0.005
STRIP = 0.29          # contacted diffusion beside a gate
HEAD = 2.08           # resistor head, body edge to poly end
RES_GAP = 1.37        # poly to poly between resistors, a 0.41 um tap in the middle
BUS = 0.4             # met2 bus width
BUS_PITCH = 0.7
VIA_CLEAR = 0.4       # centre to centre of two met1 risers with via pads

# Every file is written with this time, so that a rebuild gives the same bytes.
STAMP = datetime.datetime(2024, 1, 1)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=layer, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        """Centred array of square or slot cuts inside a box."""
        def place(low, high, cut):
            count = max(1, int((high - low - 2 * margin - cut) // (cut + space)) + 1)
            start = snap((low + high) / 2 - (count * cut + (count - 1) * space) / 2)
            return [round(start + index * (cut + space), 3) for index in range(count)]
        width, height = size if isinstance(size, tuple) else (size, size)
        for x in place(x0, x1, width):
            for y in place(y0, y1, height):
                self.box(layer, x, y, x + width, y + height)

    def label(self, layer, text, x, y):
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via(self, x, y):
        """via1 with its met1 pad; the met2 above is the bus."""
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def tap(self, x0, y0, x1, y1):
        """p+ substrate tie with li1 over it."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17, margin=0.06)


class Row:
    """A row of nfet fingers on one diffusion, strips and gates alternating.

    strips gives the net of each diffusion strip. gates gives (side, net) for each finger: side is where its
    poly contact sits ("top" or "bottom"), and an int net ties the gate to that strip (a shorted dummy or a
    diode). Gates of one net on one side share an li1 bar over their contacts.
    """

    def __init__(self, drawing, x0, y0, width, length, strips, gates):
        assert len(strips) == len(gates) + 1
        self.d, self.x0, self.y0, self.width, self.length = drawing, x0, y0, width, length
        self.strips, self.gates = strips, gates
        self.pitch = length + STRIP
        self.x1 = x0 + len(gates) * self.pitch + STRIP
        self.y1 = y0 + width
        self.bars = {}
        self.draw()

    def strip_x(self, index):
        return self.x0 + STRIP / 2 + index * self.pitch

    def edge(self, side):
        """y of the diffusion edge on a side, and the direction away from the diffusion."""
        return (self.y1, 1) if side == "top" else (self.y0, -1)

    def draw(self):
        d, w = self.d, self.width
        d.box("diff", self.x0, self.y0, self.x1, self.y1)
        d.box("nsdm", self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

        # source and drain strips
        for index in range(len(self.strips)):
            x = self.strip_x(index)
            d.cuts("licon", x - 0.085, self.y0, x + 0.085, self.y1, 0.17, 0.17, margin=0.1)
            d.box("li", x - 0.085, self.y0, x + 0.085, self.y1)
            d.cuts("mcon", x - 0.085, self.y0, x + 0.085, self.y1, 0.17, 0.19, margin=0.1)
            d.box("m1", x - 0.115, self.y0, x + 0.115, self.y1)

        # gates, each with a contact head beyond the diffusion on its side
        head_width = max(self.length, 0.33)
        # At 0.15 um a 0.31 um poly head clears the next finger by the poly spacing; li keeps 0.33 um.
        poly_head = 0.31 if self.pitch < 0.54 else head_width
        heads = {"top": [], "bottom": []}
        for index, (side, net) in enumerate(self.gates):
            xg = self.x0 + STRIP + index * self.pitch
            centre = xg + self.length / 2
            y, out = self.edge(side)
            d.box("poly", xg, self.y0 - 0.13 if side == "top" else self.y0 - 0.44,
                  xg + self.length, self.y1 + 0.44 if side == "top" else self.y1 + 0.13)
            d.box("poly", centre - poly_head / 2, y + 0.11 * out, centre + poly_head / 2, y + 0.44 * out)
            d.box("licon", centre - 0.085, y + 0.19 * out, centre + 0.085, y + 0.36 * out)
            d.box("li", centre - head_width / 2, y + 0.19 * out, centre + head_width / 2, y + 0.36 * out)
            heads[side].append(centre)
            if isinstance(net, int):
                strip = self.strip_x(net)
                d.box("li", strip - 0.085, y, strip + 0.085, y + 0.36 * out)
                d.box("li", strip, y + 0.19 * out, centre, y + 0.36 * out)
            else:
                low, high = self.bars.get((side, net), (centre, centre))
                self.bars[(side, net)] = (min(low, centre), max(high, centre))

        # At short lengths the heads of neighbouring fingers come closer than the poly spacing, so heads of
        # one net on one side are joined into a single bar.
        if self.pitch - poly_head < 0.21:
            for index in range(1, len(self.gates)):
                side, net = self.gates[index]
                if (side, net) == self.gates[index - 1] and not isinstance(net, int):
                    y, out = self.edge(side)
                    right = self.x0 + STRIP + index * self.pitch + self.length / 2
                    d.box("poly", right - self.pitch, y + 0.11 * out, right, y + 0.44 * out)

        for side, centres in heads.items():
            if centres:
                y, out = self.edge(side)
                d.box("npc", min(centres) - 0.185, y + 0.09 * out, max(centres) + 0.185, y + 0.46 * out)
        for (side, net), (low, high) in self.bars.items():
            y, out = self.edge(side)
            d.box("li", low - head_width / 2, y + 0.19 * out, high + head_width / 2, y + 0.36 * out)

    def gate_pad(self, side, net, x):
        """Carries a gate bar along li1 to a met1 pad at x; returns the pad's centre."""
        low, high = self.bars[(side, net)]
        y, out = self.edge(side)
        self.d.box("li", min(low, x - 0.085), y + 0.19 * out, max(high, x + 0.085), y + 0.36 * out)
        centre = y + 0.275 * out
        self.d.mcon(x, centre)
        return centre

    def stripes(self, nets, y_end):
        """Carries the met1 stripes of the strips of the given nets to y_end."""
        for index, net in enumerate(self.strips):
            if net in nets:
                x = self.strip_x(index)
                self.d.box("m1", x - 0.115, self.y0 if y_end < self.y0 else self.y1, x + 0.115, y_end)

    def xs(self, net):
        return [self.strip_x(index) for index, name in enumerate(self.strips) if name == net]


class Buses:
    """Horizontal met2 buses, each drawn at the end from its leftmost to its rightmost via."""

    def __init__(self, drawing, rows):
        self.d, self.rows = drawing, rows
        self.xs = {net: [] for net in rows}

    def centre(self, net):
        return self.rows[net] + BUS / 2

    def connect(self, net, x, y):
        """met1 from y to the bus of net at x, and the via."""
        self.d.box("m1", x - 0.115, y, x + 0.115, self.centre(net))
        self.d.via(x, self.centre(net))
        self.xs[net].append(x)

    def draw(self):
        for net, y in self.rows.items():
            self.d.box("m2", min(self.xs[net]) - 0.3, y, max(self.xs[net]) + 0.3, y + BUS)

    def label(self, net):
        self.d.label("m2", net, (min(self.xs[net]) + max(self.xs[net])) / 2, self.centre(net))


def resistor(d, x0, y0, width, length):
    """res_high_po standing on (x0, y0); returns the bottom and top met1 pads as (x0, y0, x1, y1)."""
    x1, top = x0 + width, y0 + length + 2 * HEAD
    d.box("poly", x0, y0, x1, top)
    d.box("res", x0, y0 + HEAD, x1, y0 + HEAD + length)
    margin = max(0.2, (1.27 - width) / 2)
    d.box("rpm", x0 - margin, y0 - 0.2, x1 + margin, top + 0.2)
    d.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, top + 0.095)
    pads = []
    for body, out in ((y0 + HEAD, -1), (y0 + HEAD + length, 1)):
        end = body + HEAD * out
        d.cuts("licon", x0, body, x1, body + 2.0 * out, (0.19, 2.0), 0.52, margin=0.08)
        d.box("li", x0, body - 0.08 * out, x1, end)
        pad = (x0 + 0.02, body - 0.025 * out, x1 - 0.02, end - 0.06 * out)
        d.box("m1", *pad)
        d.cuts("mcon", *pad, 0.17, 0.19, margin=0.06)
        pads.append((pad[0], min(pad[1], pad[3]), pad[2], max(pad[1], pad[3])))
    return pads


def pad(d, x, y, net):
    """Labelled met1 port pad, rising from a contact at (x, y)."""
    d.box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.455)
    d.label("m1", net, x, y)


def free_x(low, high, blocked):
    """x in [low, high], nearest the middle, at VIA_CLEAR or more from every blocked x."""
    candidates = [snap(low + index * GRID) for index in range(int((high - low) / GRID) + 1)]
    middle = (low + high) / 2
    for x in sorted(candidates, key=lambda x: abs(x - middle)):
        if all(abs(x - other) >= VIA_CLEAR for other in blocked):
            return x
    raise ValueError(f"no free track between {low} and {high}")


def pair_strips(drains, source, ends):
    """Strips of a pair, each drain between two sources, with an outer strip for each end dummy."""
    strips = [source]
    for drain in drains:
        strips += [drain, source]
    return [ends] + strips + [ends]


def pair_gates(drains, gate_of, side_of):
    """Fingers of a pair: the end dummies tied to the outer strips, two fingers for each drain."""
    core = []
    for drain in drains:
        core += [(side_of[drain], gate_of[drain])] * 2
    count = len(core) + 2
    return [("bottom", 0)] + core + [("top", count)]


def gain_cell():
    d = Drawing("gain_cell")

    # Tail units: 16, 18 and 6 units of 3/0.5 um on one diffusion, each drain strip feeding two units,
    # interleaved so that the three tails share a centroid near the middle.
    tail_order = ["tail2", "tail1", "tail2", "tail1", "tailf", "tail2", "tail1", "tail2", "tail1", "tail2",
                  "tailf", "tail1", "tail2", "tail1", "tail2", "tailf", "tail1", "tail2", "tail1", "tail2"]
    assert [tail_order.count(net) for net in ("tail1", "tail2", "tailf")] == [8, 9, 3]
    tail_strips = pair_strips(tail_order, "VSS", "VSS")
    tail_gates = [("top", 0)] + [("bottom", "VTAIL")] * 40 + [("top", 42)]
    tails = Row(d, 1.6, 1.3, 3.0, 0.5, tail_strips, tail_gates)
    width = tails.x1 + 1.6
    spine = 0.6

    # VSS rail over a tap along the bottom, the tails' sources dropping onto it
    d.tap(0.1, 0.1, width - 0.1, 0.51)
    d.box("m1", 0, 0, width, 0.61)
    d.cuts("mcon", 0.1, 0.1, width - 0.1, 0.51, 0.17, 0.19, margin=0.06)
    tails.stripes({"VSS"}, 0.3)
    d.label("m1", "VSS", 1.0, 0.3)

    # tail gate line, out to a pad at the left
    pad_x = tails.strip_x(0) - 0.55
    pad_y = tails.gate_pad("bottom", "VTAIL", pad_x)
    pad(d, pad_x, pad_y, "VTAIL")

    # Tail buses above the units
    tail_bus = Buses(d, {"tail1": 4.8, "tail2": 5.5, "tailf": 6.2})
    for net in tail_bus.rows:
        for x in tails.xs(net):
            tail_bus.connect(net, x, tails.y1)

    # Pairs side by side: Gm1 24/0.25 as 16 fingers of 3 um, Gm2 16/0.15 as 16 of 2 um, Gmf 2.5/0.5 as 8 of
    # 0.625 um, each common-centroid (drains ABBA) with a shorted dummy at each end.
    y0 = 7.9
    pairs = [
        ("Gm1", 3.0, 0.25, "tail1", {"A": ("n1m", "INP"), "B": ("n1p", "INN")}, "ABBAABBA"),
        ("Gm2", 2.0, 0.15, "tail2", {"A": ("OUTN", "n1p"), "B": ("OUTP", "n1m")}, "BAABABBA"),
        ("Gmf", 0.625, 0.5, "tailf", {"A": ("n1p", "OUTP"), "B": ("n1m", "OUTN")}, "ABBA"),
    ]
    gap = 1.6
    total = sum(len(pattern) * 2 * (0.29 + length) + 2 * (0.29 + length) + 0.29
                for _, _, length, _, _, pattern in pairs) + gap * (len(pairs) - 1)
    x = snap((width - total) / 2)
    rows = {}
    for name, finger, length, source, sides, pattern in pairs:
        drains = [sides[letter][0] for letter in pattern]
        gate_of = {sides[letter][0]: sides[letter][1] for letter in "AB"}
        side_of = {sides["A"][0]: "bottom", sides["B"][0]: "top"}
        row = Row(d, x, y0, finger, length, pair_strips(drains, source, source),
                  pair_gates(drains, gate_of, side_of))
        rows[name] = (row, sides, source)
        x = row.x1 + gap

    # p+ tap along the pairs, tied to the side spines
    d.tap(0.1, y0 - 1.035, width - 0.1, y0 - 0.625)

    # sources onto a met1 bar under each pair, and the bar down to its tail bus between two tail drains
    blocked = [x for net in tail_bus.rows for x in tails.xs(net)]
    for row, sides, source in rows.values():
        row.stripes({source}, y0 - 0.95)
        xs = row.xs(source)
        d.box("m1", xs[0] - 0.115, y0 - 0.95, xs[-1] + 0.115, y0 - 0.65)
        tail_bus.connect(source, free_x(xs[0], xs[-1], blocked), y0 - 0.8)
    tail_bus.draw()

    # Signal buses above the pairs, 1 um apart. Each outer bus lies beside the n1 node in phase with it,
    # where the gain of Gm2 bootstraps the coupling, and the p-n couplings are kept to the one pair.
    signal_bus = Buses(d, {"OUTP": 11.9, "n1p": 13.3, "n1m": 14.7, "OUTN": 16.1})
    risers = []

    def rise(x, y, net):
        signal_bus.connect(net, x, y)
        risers.append(x)

    for name, (row, sides, source) in rows.items():
        for letter in "AB":
            drain = sides[letter][0]
            for x in row.xs(drain):
                rise(x, row.y1, drain)
        left = row.strip_x(0) - 0.55
        right = row.strip_x(len(row.strips) - 1) + 0.55
        top_gate, bottom_gate = sides["B"][1], sides["A"][1]
        top_y = row.gate_pad("top", top_gate, left)
        bottom_y = row.gate_pad("bottom", bottom_gate, right)
        if name == "Gm1":
            # input gates: labelled pads, fed from the previous stage
            pad(d, left, top_y, top_gate)
            pad(d, right, bottom_y, bottom_gate)
        else:
            rise(left, top_y - 0.145, top_gate)
            rise(right, bottom_y - 0.145, bottom_gate)

    # Loads: R1 and R2 interleaved, so that each R1 stands between two R2-size bodies and each R2 between
    # two R1-size ones; the end dummies are shorted to VDD.
    loads = [("dummy", 1.41, 4.45), ("n1p", 2.85, 10.5), ("OUTP", 1.41, 4.45), ("n1m", 2.85, 10.5),
             ("OUTN", 1.41, 4.45), ("dummy", 2.85, 10.5)]
    y_res = 17.1
    span = sum(w for _, w, _ in loads) + RES_GAP * (len(loads) - 1)
    x = snap((width - span) / 2)
    rail = y_res + 14.66 + 0.34
    taps = [x - 0.89]
    for net, w, length in loads:
        bottom, top = resistor(d, x, y_res, w, length)
        d.box("m1", top[0], top[1], top[2], rail + 0.1)
        if net == "dummy":
            d.box("m1", x + 0.3, bottom[3] - 0.1, x + w - 0.3, top[1] + 0.1)
        else:
            drop = free_x(bottom[0] + 0.13, bottom[2] - 0.13, risers)
            d.box("m1", drop - 0.115, signal_bus.centre(net), drop + 0.115, bottom[1] + 0.1)
            signal_bus.connect(net, drop, signal_bus.centre(net))
        taps.append(x + w + 0.48)
        x += w + RES_GAP
    top_tap = y_res + 14.66 + 0.48
    for left in taps:
        d.tap(left, y_res - 0.3, left + 0.41, top_tap)
    d.tap(0.1, top_tap, width - 0.1, top_tap + 0.41)
    d.box("psdm", 0, y_res - 0.425, width, top_tap + 0.535)
    signal_bus.draw()
    signal_bus.label("OUTP")
    signal_bus.label("OUTN")
    d.box("m1", spine + 0.3, rail, width - spine - 0.3, rail + 0.8)
    d.label("m1", "VDD", width / 2, rail + 0.4)

    # VSS spines at both sides, tying the taps of the pairs and the loads
    for x0 in (0, width - spine):
        d.box("m1", x0, 0, x0 + spine, top_tap + 0.41)
        for y_low, y_high in ((y0 - 1.035, y0 - 0.625), (top_tap, top_tap + 0.41)):
            d.cuts("mcon", x0 + 0.1, y_low, x0 + spine - 0.1, y_high, 0.17, 0.19, margin=0.06)
    return d.cell


def la_bias():
    d = Drawing("la_bias")

    # Reference diode: one tail unit, with a shorted dummy on each side
    row = Row(d, 1.6, 1.3, 3.0, 0.5, ["VSS", "VSS", "IREF", "IREF"], [("bottom", 0), ("top", 2), ("bottom", 3)])
    width = row.x1 + 7.0

    d.tap(0.1, 0.1, width - 0.1, 0.51)
    d.box("m1", 0, 0, width, 0.61)
    d.cuts("mcon", 0.1, 0.1, width - 0.1, 0.51, 0.17, 0.19, margin=0.06)
    row.stripes({"VSS"}, 0.3)
    d.label("m1", "VSS", 0.5, 0.3)

    # Gate-line filter, 0.35/10 um, from IREF up to VTAIL
    x_res = row.x1 + 2.0
    bottom, top = resistor(d, x_res, 3.5, 0.35, 10.0)
    y_iref = row.y1 + 0.6
    row.stripes({"IREF"}, y_iref + 0.3)
    d.box("m1", row.strip_x(2) - 0.115, y_iref, bottom[2], y_iref + 0.3)
    d.label("m1", "IREF", row.strip_x(3), y_iref + 0.15)
    d.label("m1", "VTAIL", (top[0] + top[2]) / 2, (top[1] + top[3]) / 2)
    res_top = 3.5 + 10.0 + 2 * HEAD
    for left in (x_res - 0.89, x_res + 0.35 + 0.48):
        d.tap(left, 0.51, left + 0.41, res_top + 0.48)
    d.box("psdm", x_res - 1.015, 0, x_res + 1.365, res_top + 0.605)

    # VDD is a port of the schematic with nothing on it here
    d.box("m1", 0, res_top + 1.0, width, res_top + 1.6)
    d.label("m1", "VDD", 0.5, res_top + 1.3)
    return d.cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in (gain_cell(), la_bias()):
        library = gdstk.Library(name=cell.name, unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds", timestamp=STAMP)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
