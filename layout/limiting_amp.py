"""Layout of the limiting amplifier: the gain cell, the tail bias and the three cells joined (make layout)."""

import dataclasses
import datetime
import sys
from pathlib import Path

import gdstk

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

GRID = 0.005
STRIP = 0.29          # contacted diffusion beside a gate
HEAD = 2.08           # resistor head, body edge to poly end
RES_GAP = 1.37        # poly to poly between resistors, a 0.41 um tap in the middle
BUS = 0.4             # met2 bus width
VIA_CLEAR = 0.4       # centre to centre of two met1 risers with via pads
STRAP = 0.3           # met2 over a gate bar, and the signal tracks
VTAIL_LINE = 1.2      # met2 tail gate line, which carries the reference current
GAP = 2.0             # between two cells of the limiter

# Device sizes of the gain cell, as in circuits/gain_cell.sp. A pair has `fingers` fingers a side; its pattern
# gives the drain strips, two fingers each, and `dummies` shorted fingers stand at each end.
PAIRS = {
    "Gm1": {"finger": 3.0, "length": 0.25, "fingers": 8, "pattern": "BAABABBA", "dummies": 1, "tail": "tail1",
            "A": ("n1m", "INP"), "B": ("n1p", "INN")},
    "Gm2": {"finger": 2.0, "length": 0.15, "fingers": 8, "pattern": "BAABABBA", "dummies": 1, "tail": "tail2",
            "A": ("OUTN", "n1p"), "B": ("OUTP", "n1m")},
    "Gmf": {"finger": 0.75, "length": 0.35, "fingers": 4, "pattern": "ABBA", "dummies": 2, "tail": "tailf",
            "A": ("n1p", "OUTP"), "B": ("n1m", "OUTN")},
}
TAIL_UNIT = (3.0, 0.5)
TAIL_UNITS = {"tail1": 18, "tail2": 18, "tailf": 4}
REFERENCE_UNITS = 2
LOADS = {"R1": (0.69, 2.3), "R2": (1.41, 4.45)}
# Device sizes of the tail bias, as in circuits/la_bias.sp: nfets as finger width, length (um) and fingers,
# the pfets' finger and length with their fingers on each drain net, and the degeneration resistor
BIAS_NFETS = {"mn1": (5.0, 0.5, 2), "mn2": (5.0, 0.5, 16)}
BIAS_PFET = (10.0, 1.0)
BIAS_PFET_UNITS = {"pb": 2, "IREF": 2, "VTAIL": 12}
BIAS_RESISTOR = (1.41, 25.5)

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

    def tap(self, x0, y0, x1, y1, implant="psdm"):
        """Substrate tie (p+) or well tie (n+, implant nsdm) with li1 over it."""
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17, margin=0.06)


class Row:
    """A row of nfet fingers on one diffusion, strips and gates alternating.

    strips gives the net of each diffusion strip. gates gives (side, net) for each finger: side is where its
    poly contact sits ("top" or "bottom"), and an int net ties the gate to that strip (a shorted dummy or a
    diode). Gates of one net on one side share an li1 bar over their contacts.
    """

    def __init__(self, drawing, x0, y0, width, length, strips, gates, kind="n"):
        assert len(strips) == len(gates) + 1
        self.d, self.x0, self.y0, self.width, self.length = drawing, x0, y0, width, length
        self.kind = kind
        # gate contact to diffusion: a pfet's needs 0.235 um to its p+ diffusion
        self.contact = 0.19 if kind == "n" else 0.235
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
        d.box("nsdm" if self.kind == "n" else "psdm", self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125,
              self.y1 + 0.125)
        c = self.contact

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
            d.box("poly", xg, self.y0 - 0.13 if side == "top" else self.y0 - c - 0.25,
                  xg + self.length, self.y1 + c + 0.25 if side == "top" else self.y1 + 0.13)
            d.box("poly", centre - poly_head / 2, y + (c - 0.08) * out, centre + poly_head / 2, y + (c + 0.25) * out)
            d.box("licon", centre - 0.085, y + c * out, centre + 0.085, y + (c + 0.17) * out)
            d.box("li", centre - head_width / 2, y + c * out, centre + head_width / 2, y + (c + 0.17) * out)
            heads[side].append(centre)
            if isinstance(net, int):
                strip = self.strip_x(net)
                d.box("li", strip - 0.085, y, strip + 0.085, y + (c + 0.17) * out)
                d.box("li", strip, y + c * out, centre, y + (c + 0.17) * out)
                # neighbouring dummies on one side share one tie, since their ties stand closer than li spacing
                if index and self.gates[index - 1][0] == side and isinstance(self.gates[index - 1][1], int):
                    d.box("li", centre - self.pitch, y + c * out, centre, y + (c + 0.17) * out)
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
                    d.box("poly", right - self.pitch, y + (c - 0.08) * out, right, y + (c + 0.25) * out)

        for side, centres in heads.items():
            if centres:
                y, out = self.edge(side)
                d.box("npc", min(centres) - 0.185, y + (c - 0.1) * out, max(centres) + 0.185, y + (c + 0.27) * out)
        for (side, net), (low, high) in self.bars.items():
            y, out = self.edge(side)
            d.box("li", low - head_width / 2, y + c * out, high + head_width / 2, y + (c + 0.17) * out)

    def gate_pad(self, side, net, x):
        """Carries a gate bar along li1 to a met1 pad at x; returns the pad's centre."""
        low, high = self.bars[(side, net)]
        y, out = self.edge(side)
        c = self.contact
        self.d.box("li", min(low, x - 0.085), y + c * out, max(high, x + 0.085), y + (c + 0.17) * out)
        centre = y + (c + 0.085) * out
        self.d.mcon(x, centre)
        self.d.box("m1", x - 0.145, centre - 0.145, x + 0.145, centre + 0.145)
        return centre

    def strap(self, side, net, free, span=(), width=STRAP):
        """met2 over a gate bar, tied down to it at every strip of a net in free (a strip whose stripe leaves
        on the other side), and reaching the x positions in span. Returns the strap's centre y."""
        low, high = self.bars[(side, net)]
        y, out = self.edge(side)
        c = self.contact
        centre = y + (c + 0.13) * out
        xs = [self.strip_x(index) for index, name in enumerate(self.strips)
              if name in free and low < self.strip_x(index) < high]
        for x in xs:
            self.d.mcon(x, y + (c + 0.085) * out)
            self.d.box("m1", x - 0.145, y + (c - 0.03) * out, x + 0.145, y + (c + 0.29) * out)
            self.d.box("via", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
        self.d.box("m2", min(xs[0] - 0.2, *span), centre - width / 2, max(xs[-1] + 0.2, *span), centre + width / 2)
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


def resistor(d, x0, y0, width, length, along="y"):
    """res_high_po from (x0, y0), its body running along y (standing) or x (lying); returns the met1 pads of
    the lower (or left) and upper (or right) heads as (x0, y0, x1, y1)."""
    def box(layer, u0, v0, u1, v1):
        d.box(layer, *((u0, v0, u1, v1) if along == "y" else (v0, u0, v1, u1)))

    def cuts(layer, u0, v0, u1, v1, size, space, margin):
        size = size if along == "y" or not isinstance(size, tuple) else size[::-1]
        d.cuts(layer, *((u0, v0, u1, v1) if along == "y" else (v0, u0, v1, u1)), size, space, margin=margin)

    u0, v0 = (x0, y0) if along == "y" else (y0, x0)
    u1, top = u0 + width, v0 + length + 2 * HEAD
    box("poly", u0, v0, u1, top)
    box("res", u0, v0 + HEAD, u1, v0 + HEAD + length)
    margin = max(0.2, (1.27 - width) / 2)
    box("rpm", u0 - margin, v0 - 0.2, u1 + margin, top + 0.2)
    box("npc", u0 - 0.095, v0 - 0.095, u1 + 0.095, top + 0.095)
    pads = []
    for body, out in ((v0 + HEAD, -1), (v0 + HEAD + length, 1)):
        end = body + HEAD * out
        cuts("licon", u0, body, u1, body + 2.0 * out, (0.19, 2.0), 0.52, margin=0.08)
        box("li", u0, body - 0.08 * out, u1, end)
        pad = (u0 + 0.02, body - 0.025 * out, u1 - 0.02, end - 0.06 * out)
        box("m1", *pad)
        cuts("mcon", *pad, 0.17, 0.19, margin=0.06)
        pad = (pad[0], min(pad[1], pad[3]), pad[2], max(pad[1], pad[3]))
        pads.append(pad if along == "y" else (pad[1], pad[0], pad[3], pad[2]))
    return pads


def free_tracks(low, high, blocked):
    candidates = [snap(low + index * GRID) for index in range(int((high - low) / GRID) + 1)]
    return [x for x in candidates if all(abs(x - other) >= VIA_CLEAR for other in blocked)]


def free_x(low, high, blocked):
    """x in [low, high], nearest the middle, at VIA_CLEAR or more from every blocked x."""
    candidates = [snap(low + index * GRID) for index in range(int((high - low) / GRID) + 1)]
    middle = (low + high) / 2
    for x in sorted(candidates, key=lambda x: abs(x - middle)):
        if all(abs(x - other) >= VIA_CLEAR for other in blocked):
            return x
    raise ValueError(f"no free track between {low} and {high}")


def pair_strips(drains, source, dummies):
    """Strips of a pair, each drain between two sources, with an outer source strip for each end dummy."""
    strips = [source]
    for drain in drains:
        strips += [drain, source]
    return [source] * dummies + strips + [source] * dummies


def pair_gates(drains, gate_of, side_of, dummies):
    """Fingers of a pair: two for each drain, and shorted dummies at the ends, contacted below at the left end
    and above at the right, each tied to the strip on its outer side. The gate bars can then run out past the
    dummies, the upper one to the left and the lower one to the right."""
    core = []
    for drain in drains:
        core += [(side_of[drain], gate_of[drain])] * 2
    count = len(core) + 2 * dummies
    return ([("bottom", index) for index in range(dummies)] + core
            + [("top", count - dummies + 1 + index) for index in range(dummies)])


def tail_order(strips, reference):
    """Drain strips of the tail array, mirrored about the reference strip in the middle.

    A tail with an odd count puts its odd strip next to the middle, on alternate sides, and the mirrored pairs
    then run outward, each tail spread evenly over the distances from the middle.
    """
    odd = [net for net, count in strips.items() if count % 2]
    assert len(odd) % 2 == 0, "an odd number of tails with odd strip counts has no mirror"
    pairs = {net: count // 2 for net, count in strips.items()}
    slots = sum(pairs.values())
    used = dict.fromkeys(pairs, 0)
    sequence = []
    for step in range(slots):
        deficit = {net: pairs[net] * (step + 1) / slots - used[net] for net in pairs if used[net] < pairs[net]}
        net = max(deficit, key=lambda name: deficit[name])
        used[net] += 1
        sequence.append(net)
    left = odd[0::2] + sequence
    right = odd[1::2] + sequence
    return left[::-1] + [reference] + right


def centroid(order, net):
    """Mean strip position of a net, from the middle of the array."""
    middle = (len(order) - 1) / 2
    places = [index - middle for index, name in enumerate(order) if name == net]
    return sum(places) / len(places)


@dataclasses.dataclass
class CellPlan:
    """Where the gain cell meets the level above."""

    width: float
    height: float
    track_p: float        # INP at the left edge and OUTP at the right, met2
    track_n: float        # INN and OUTN
    vtail: float          # centre of the tail gate line, met2 across the whole cell
    reference_x: float    # the reference strip in the middle of the tail array
    vdd: tuple            # met1 rail spanning the cell, (y0, y1)
    vss: tuple


def gain_cell():
    d = Drawing("gain_cell")
    unit_width, unit_length = TAIL_UNIT

    # Tail array: every tail and the reference as drain strips of two units, mirrored about the reference in
    # the middle. The reference units are diodes on the tail gate line, so the current into VTAIL sets the
    # tails from the same diffusion.
    strips = {net: units // 2 for net, units in TAIL_UNITS.items()}
    order = tail_order(strips, "VTAIL")
    assert REFERENCE_UNITS == 2 and order.count("VTAIL") == 1
    tail_strips = pair_strips(order, "VSS", 1)
    tail_gates = [("top", 0)] + [("bottom", "VTAIL")] * (2 * len(order)) + [("top", len(tail_strips) - 1)]
    tails = Row(d, 1.6, 1.3, unit_width, unit_length, tail_strips, tail_gates)
    width = tails.x1 + 1.6
    spine = 0.6

    # VSS rail over a tap along the bottom, the tails' sources dropping onto it
    d.tap(0.1, 0.1, width - 0.1, 0.51)
    d.box("m1", 0, 0, width, 0.61)
    d.cuts("mcon", 0.1, 0.1, width - 0.1, 0.51, 0.17, 0.19, margin=0.06)
    tails.stripes({"VSS"}, 0.3)
    d.label("m1", "VSS", 1.0, 0.3)

    # Tail gate line: met2 along the gate bar from edge to edge, tied to it between every two sources. The
    # reference strip is a diode: its drain joins the gate bar in li1 and the line through its stripe.
    drains = set(TAIL_UNITS) | {"VTAIL"}
    vtail = tails.strap("bottom", "VTAIL", drains, span=(0, width), width=VTAIL_LINE)
    reference_x = tails.xs("VTAIL")[0]
    d.box("li", reference_x - 0.085, tails.y0 - 0.36, reference_x + 0.085, tails.y0)
    d.box("m1", reference_x - 0.115, tails.y0 - 0.48, reference_x + 0.115, tails.y0)
    d.label("m2", "VTAIL", 1.0, vtail)

    # Tail buses above the units
    tail_bus = Buses(d, {"tail1": 4.8, "tail2": 5.5, "tailf": 6.2})
    for net in tail_bus.rows:
        for x in tails.xs(net):
            tail_bus.connect(net, x, tails.y1)

    # Pairs side by side, each common-centroid with shorted dummies at its ends
    y0 = 7.9
    gap = 1.6
    spans = [(len(pair["pattern"]) * 2 + 2 * pair["dummies"]) * (STRIP + pair["length"]) + STRIP
             for pair in PAIRS.values()]
    x = snap((width - sum(spans) - gap * (len(PAIRS) - 1)) / 2)
    rows = {}
    for name, pair in PAIRS.items():
        assert len(pair["pattern"]) == pair["fingers"] and sorted(pair["pattern"]).count("A") == pair["fingers"] // 2
        drains = [pair[letter][0] for letter in pair["pattern"]]
        gate_of = {pair[letter][0]: pair[letter][1] for letter in "AB"}
        side_of = {pair["A"][0]: "bottom", pair["B"][0]: "top"}
        row = Row(d, x, y0, pair["finger"], pair["length"], pair_strips(drains, pair["tail"], pair["dummies"]),
                  pair_gates(drains, gate_of, side_of, pair["dummies"]))
        rows[name] = row
        x = row.x1 + gap

    # p+ tap along the pairs, tied to the side spines
    d.tap(0.1, y0 - 1.035, width - 0.1, y0 - 0.625)

    # sources onto a met1 bar under each pair, and the bar down to its tail bus between two tail drains
    blocked = [x for net in tail_bus.rows for x in tails.xs(net)]
    for name, row in rows.items():
        source = PAIRS[name]["tail"]
        row.stripes({source}, row.y0 - 0.95)
        xs = row.xs(source)
        d.box("m1", xs[0] - 0.115, row.y0 - 0.95, xs[-1] + 0.115, row.y0 - 0.65)
        tail_bus.connect(source, free_x(xs[0], xs[-1], blocked), row.y0 - 0.8)
    tail_bus.draw()

    # Signal buses above the pairs, 1 um apart. Each outer bus lies beside the n1 node in phase with it,
    # where the gain of Gm2 bootstraps the coupling, and the p-n couplings are kept to the one pair.
    signal_bus = Buses(d, {"OUTP": 11.9, "n1p": 13.3, "n1m": 14.7, "OUTN": 16.1})
    risers = []

    def rise(x, y, net):
        signal_bus.connect(net, x, y)
        risers.append(x)

    for name, row in rows.items():
        pair = PAIRS[name]
        for letter in "AB":
            for x in row.xs(pair[letter][0]):
                rise(x, row.y1, pair[letter][0])

    # Input pair: both gate bars strapped in met2, tied down between fingers at the strips whose stripes leave
    # on the other side (sources above the pair, drains below it). The straps run out to the left edge as the
    # input tracks.
    gm1 = PAIRS["Gm1"]
    track_n = rows["Gm1"].strap("top", gm1["B"][1], {gm1["tail"]}, (0,))
    track_p = rows["Gm1"].strap("bottom", gm1["A"][1], {gm1["A"][0], gm1["B"][0]}, (0,))
    d.label("m2", "INN", 0.3, track_n)
    d.label("m2", "INP", 0.3, track_p)

    # Gm2 and Gmf: each gate bar is fed along li1 from its outer end, the upper one at the left and the lower
    # one at the right. Met2 straps here cost more in wiring capacitance than they saved in resistance.
    for name in ("Gm2", "Gmf"):
        row, pair = rows[name], PAIRS[name]
        left = row.strip_x(0) - 0.55
        right = row.strip_x(len(row.strips) - 1) + 0.55
        rise(left, row.gate_pad("top", pair["B"][1], left), pair["B"][1])
        rise(right, row.gate_pad("bottom", pair["A"][1], right), pair["A"][1])

    # Output tracks: they leave at the right edge at the heights of the input tracks, each joined to its bus by a
    # riser in the right margin.
    gmf = rows["Gmf"]
    riser_n = gmf.strip_x(len(gmf.strips) - 1) + 1.15
    riser_p = riser_n + 0.6
    assert riser_p + 0.13 + 0.14 <= width - spine
    for x, track, net in ((riser_p, track_p, "OUTP"), (riser_n, track_n, "OUTN")):
        d.via(x, track)
        d.box("m2", x - 0.2, track - STRAP / 2, width, track + STRAP / 2)
        rise(x, track, net)
    d.label("m2", "OUTP", width - 0.3, track_p)
    d.label("m2", "OUTN", width - 0.3, track_n)

    # Loads: R1 and R2 interleaved, so that each R1 stands between two R2-size bodies and each R2 between
    # two R1-size ones; the end dummies are shorted to VDD.
    r1, r2 = LOADS["R1"], LOADS["R2"]
    loads = [("dummy", *r2), ("n1p", *r1), ("OUTP", *r2), ("n1m", *r1), ("OUTN", *r2), ("dummy", *r1)]
    y_res = 17.1
    tallest = max(length for _, _, length in loads) + 2 * HEAD
    span = sum(w for _, w, _ in loads) + RES_GAP * (len(loads) - 1)

    def drops_free(start):
        """Whether every load's lower pad has a free track down to its bus with the row starting at start."""
        for net, w, _ in loads:
            if net != "dummy" and not free_tracks(start + 0.02 + 0.13, start + w - 0.02 - 0.13, risers):
                return False
            start += w + RES_GAP
        return True

    # the row as near the middle as the risers below allow, in steps of 0.05 um up to 2 um either way
    middle = snap((width - span) / 2)
    shifts = sorted((0.05 * step for step in range(-40, 41)), key=lambda shift: (abs(shift), shift))
    x = next(snap(middle + shift) for shift in shifts if drops_free(snap(middle + shift)))
    rail = y_res + tallest + 0.34
    taps = [x - 0.89]
    for net, w, length in loads:
        bottom, top = resistor(d, x, y_res, w, length)
        d.box("m1", top[0], top[1], top[2], rail + 0.1)
        if net == "dummy":
            inset = min(0.3, (w - 0.23) / 2)
            d.box("m1", x + inset, bottom[3] - 0.1, x + w - inset, top[1] + 0.1)
        else:
            drop = free_x(bottom[0] + 0.13, bottom[2] - 0.13, risers)
            d.box("m1", drop - 0.115, signal_bus.centre(net), drop + 0.115, bottom[1] + 0.1)
            signal_bus.connect(net, drop, signal_bus.centre(net))
        taps.append(x + w + 0.48)
        x += w + RES_GAP
    top_tap = y_res + tallest + 0.48
    for left in taps:
        d.tap(left, y_res - 0.3, left + 0.41, top_tap)
    d.tap(0.1, top_tap, width - 0.1, top_tap + 0.41)
    d.box("psdm", 0, y_res - 0.425, width, top_tap + 0.535)
    signal_bus.draw()

    # VDD rail: between the spines over the loads, and above the spines' ends across the whole cell, where
    # the next cell's rail joins it.
    d.box("m1", spine + 0.3, rail, width - spine - 0.3, rail + 0.8)
    vdd = (snap(top_tap + 0.41 + 0.15), snap(top_tap + 0.41 + 0.95))
    d.box("m1", 0, vdd[0], width, vdd[1])
    d.label("m1", "VDD", width / 2, rail + 0.4)

    # VSS spines at both sides, tying the taps of the pairs and the loads
    for x0 in (0, width - spine):
        d.box("m1", x0, 0, x0 + spine, top_tap + 0.41)
        for y_low, y_high in ((y0 - 1.035, y0 - 0.625), (top_tap, top_tap + 0.41)):
            d.cuts("mcon", x0 + 0.1, y_low, x0 + spine - 0.1, y_high, 0.17, 0.19, margin=0.06)
    plan = CellPlan(snap(width), vdd[1], track_p, track_n, vtail, reference_x, vdd, (0, 0.61))
    return d.cell, plan


def la_bias(plan, name="la_bias", pfet_units=BIAS_PFET_UNITS):
    """The tail bias at the gain cell's height, its rails and tail line level with the cell's. pfet_units gives
    the pfets' fingers on each drain net, so that a longer limiter can take more output units."""
    d = Drawing(name)
    resistor_width, resistor_length = BIAS_RESISTOR
    resistor_span = resistor_length + 2 * HEAD
    x_res = 1.1
    width = snap(x_res + resistor_span + 1.1)

    # VSS rail over a tap along the bottom, as in the cell
    d.tap(0.1, 0.1, width - 0.1, 0.51)
    d.box("m1", 0, 0, width, plan.vss[1])
    d.cuts("mcon", 0.1, 0.1, width - 0.1, 0.51, 0.17, 0.19, margin=0.06)
    d.label("m1", "VSS", 1.0, 0.3)

    # Degeneration resistor, lying along the bottom between two taps and tap ends, its left head on VSS and its
    # right head the core's source node
    y_res = 0.99
    left, right = resistor(d, x_res, y_res, resistor_width, resistor_length, along="x")
    top_tap = y_res + resistor_width + 0.48
    d.tap(0.1, top_tap, width - 0.1, top_tap + 0.41)
    # tap ends joining the two strips, with contacts only between them
    for x in (x_res - 0.89, x_res + resistor_span + 0.48):
        d.box("tap", x, 0.1, x + 0.41, top_tap + 0.41)
        d.box("li", x, 0.1, x + 0.41, top_tap + 0.41)
        d.cuts("licon", x, 0.51 + 0.12, x + 0.41, top_tap - 0.12, 0.17, 0.17, margin=0.06)
    d.box("psdm", x_res - 1.015, -0.025, x_res + resistor_span + 1.015, top_tap + 0.535)
    spine = (0, 0.6)
    d.box("m1", spine[0], 0, spine[1], top_tap + 0.41)
    d.cuts("mcon", spine[0] + 0.1, top_tap, spine[1] - 0.1, top_tap + 0.41, 0.17, 0.19, margin=0.06)
    d.box("m1", spine[0], left[1], left[0] + 0.3, left[3])

    # Core nfets side by side above the resistor, gates on one li1 bar below them: the IREF diode and the
    # degenerated device
    x0 = 2.4
    y0 = snap(top_tap + 0.41 + 0.3 + 0.36)
    rows = {}
    for name, drain, source in (("mn1", "IREF", "VSS"), ("mn2", "pb", "ns")):
        finger, length, fingers = BIAS_NFETS[name]
        strips = pair_strips([drain] * (fingers // 2), source, 1)
        gates = [("top", 0)] + [("bottom", "IREF")] * fingers + [("top", len(strips) - 1)]
        rows[name] = Row(d, x0, y0, finger, length, strips, gates)
        x0 = rows[name].x1 + 1.6
    mn1, mn2 = rows["mn1"], rows["mn2"]
    y_bar = y0 - 0.19
    d.box("li", mn1.bars[("bottom", "IREF")][1], y_bar - 0.17, mn2.bars[("bottom", "IREF")][0], y_bar)
    diode = mn1.xs("IREF")[0]
    d.box("li", diode - 0.085, y_bar - 0.17, diode + 0.085, y0)

    # sources onto met1 bars below the rows: VSS through the left spine, ns to the resistor's right head
    for row, source in ((mn1, "VSS"), (mn2, "ns")):
        row.stripes({source}, y0 - 0.95)
        xs = row.xs(source)
        d.box("m1", xs[0] - 0.115, y0 - 0.95, xs[-1] + 0.115, y0 - 0.65)
    d.box("m1", spine[0], y0 - 0.95, mn1.xs("VSS")[0], y0 - 0.65)
    ns_x = (right[0] + right[2]) / 2
    d.box("m1", mn2.xs("ns")[-1], y0 - 0.95, ns_x + 0.115, y0 - 0.65)
    d.box("m1", ns_x - 0.115, right[3] - 0.1, ns_x + 0.115, y0 - 0.65)

    # pfets under the VDD rail in one n-well: the mirror and the output units on one diffusion, gates on
    # one bar above, the mirror's diode and its copy in the middle
    finger, length = BIAS_PFET
    order = ["VTAIL"] * (pfet_units["VTAIL"] // 4) + ["pb", "IREF"] + ["VTAIL"] * (pfet_units["VTAIL"] // 4)
    assert all(order.count(net) * 2 == units for net, units in pfet_units.items())
    strips = pair_strips(order, "VDD", 1)
    gates = [("bottom", 0)] + [("top", "pb")] * (2 * len(order)) + [("bottom", len(strips) - 1)]
    y1p = plan.vdd[0] - 1.0
    pfets = Row(d, 2.4, y1p - finger, finger, length, strips, gates, kind="p")
    assert pfets.x1 + 0.4 <= width, "the n-well runs past the bias"
    mirror = pfets.xs("pb")[0]
    d.box("li", mirror - 0.085, pfets.y1, mirror + 0.085, pfets.y1 + 0.405)
    pfets.stripes({"VDD"}, plan.vdd[0] + 0.3)
    d.box("nwell", pfets.x0 - 0.4, pfets.y0 - 0.4, pfets.x1 + 0.4, plan.vdd[1])
    d.tap(pfets.x0 - 0.1, plan.vdd[0] + 0.15, pfets.x1 + 0.1, plan.vdd[0] + 0.56, implant="nsdm")
    d.cuts("mcon", pfets.x0 - 0.1, plan.vdd[0] + 0.15, pfets.x1 + 0.1, plan.vdd[0] + 0.56, 0.17, 0.19, margin=0.06)
    d.box("m1", 0, plan.vdd[0], width, plan.vdd[1])
    d.label("m1", "VDD", width / 2, (plan.vdd[0] + plan.vdd[1]) / 2)

    # Buses: the nfets' drains rise to a lower pair, the pfets' drains drop to an upper three, and jumpers at
    # the left join the two halves of pb and of IREF.
    lower = Buses(d, {"pb": y0 + BIAS_NFETS["mn2"][0] + 0.7, "IREF": y0 + BIAS_NFETS["mn2"][0] + 1.4})
    upper = Buses(d, {"VTAIL": pfets.y0 - 2.6, "pb": pfets.y0 - 1.9, "IREF": pfets.y0 - 1.2})
    for row, net in ((mn1, "IREF"), (mn2, "pb")):
        for x in row.xs(net):
            lower.connect(net, x, row.y1)
    for net in upper.rows:
        for x in pfets.xs(net):
            upper.connect(net, x, pfets.y0)
            d.box("m1", x - 0.115, upper.centre(net), x + 0.115, pfets.y0)
    for x, net in ((1.0, "pb"), (1.6, "IREF")):
        lower.connect(net, x, upper.centre(net))
        upper.connect(net, x, upper.centre(net))
    lower.xs["IREF"].append(0.3)
    lower.draw()
    upper.xs["VTAIL"].append(mn2.x1 + 1.0)
    upper.draw()
    d.label("m2", "IREF", 0.3, lower.centre("IREF"))

    # VTAIL: down in met2 beside the core to the tail line, which runs out at the right edge into the first cell
    x_line = mn2.x1 + 1.0
    d.box("m2", x_line - 0.3, plan.vtail - VTAIL_LINE / 2, x_line + 0.3, upper.centre("VTAIL"))
    d.box("m2", x_line - 0.3, plan.vtail - VTAIL_LINE / 2, width, plan.vtail + VTAIL_LINE / 2)
    d.label("m2", "VTAIL", width - 0.3, plan.vtail)
    return d.cell, {"width": width, "iref": lower.centre("IREF")}


def limiting_amp(cell, plan, bias, bias_plan):
    return chain(cell, plan, bias, bias_plan, "limiting_amp", 3).cell


def chain(cell, plan, bias, bias_plan, name, count):
    """count gain cells in a row on the bias at their left; returns the drawing."""
    d = Drawing(name)
    pitch = plan.width + GAP
    for index in range(count):
        d.cell.add(gdstk.Reference(cell, (index * pitch, 0)))
    right = (count - 1) * pitch + plan.width

    # Bias at the left, its rails and tail line level with the cells'
    bias_x = -GAP - bias_plan["width"]
    d.cell.add(gdstk.Reference(bias, (bias_x, 0)))

    # Between neighbours: the stage-to-stage routes, where each output track runs straight into the next cell's
    # input track, P and N alike, and the rails and the tail line
    for x0 in [-GAP] + [index * pitch + plan.width for index in range(count - 1)]:
        x1 = x0 + GAP
        if x0 > 0:
            for y in (plan.track_p, plan.track_n):
                d.box("m2", x0, y - STRAP / 2, x1, y + STRAP / 2)
        d.box("m2", x0, plan.vtail - VTAIL_LINE / 2, x1, plan.vtail + VTAIL_LINE / 2)
        d.box("m1", x0, plan.vss[0], x1, plan.vss[1])
        d.box("m1", x0, plan.vdd[0], x1, plan.vdd[1])

    # ports: the inputs in the gap beside the bias, the outputs beyond the last cell
    for net, y in (("INP", plan.track_p), ("INN", plan.track_n)):
        d.box("m2", -GAP + 0.5, y - STRAP / 2, 0.2, y + STRAP / 2)
        d.label("m2", net, -GAP + 0.7, y)
    for net, y in (("OUTP", plan.track_p), ("OUTN", plan.track_n)):
        d.box("m2", right - 0.2, y - STRAP / 2, right + 2.0, y + STRAP / 2)
        d.label("m2", net, right + 1.8, y)
    d.box("m2", bias_x, bias_plan["iref"] - BUS / 2, bias_x + 0.6, bias_plan["iref"] + BUS / 2)
    d.label("m2", "IREF", bias_x + 0.3, bias_plan["iref"])
    d.label("m1", "VDD", -GAP / 2, (plan.vdd[0] + plan.vdd[1]) / 2)
    d.label("m1", "VSS", -GAP / 2, (plan.vss[0] + plan.vss[1]) / 2)
    return d


def write(folder, *cells):
    """Each cell and what it references into folder/CELL.gds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for drawn in cells:
        library = gdstk.Library(name=drawn.name, unit=1e-6, precision=1e-9)
        library.add(drawn, *drawn.dependencies(True))
        library.write_gds(folder / f"{drawn.name}.gds", timestamp=STAMP)


def main(folder):
    cell, plan = gain_cell()
    bias, bias_plan = la_bias(plan)
    top = limiting_amp(cell, plan, bias, bias_plan)
    write(folder, cell, bias, top)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
