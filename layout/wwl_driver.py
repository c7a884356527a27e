"""WWL driver and header layout"""

import collections
import math
import os
import sys

import gdstk

from draw import LAYERS, RAIL_WIDTH, ROW_HEIGHT, box, label, snap, square

# bands of a row: n band, gate pads, p band; a tall device fills the row and takes its gates out at one end
N_BOTTOM, N_TOP = 0.40, 1.40
PAD_Y = 1.675
LOW_PAD_Y = 1.425
P_BOTTOM, P_TOP = 2.0, 3.0
TALL_P_BOTTOM = 0.815
TALL_N_TOP = 2.615

# met1 rows, the pads of tall devices on the first and last, and met3 rows for the nets that cross the driver
ROWS = (0.54, 1.10, 2.075, 2.475, 2.89)
LONG = (0.35, 0.98, 1.61, 2.24, 2.87)

# height that a diffusion of each kind may take
SPAN = {"n": (N_BOTTOM, N_TOP), "p": (P_BOTTOM, P_TOP), "N": (N_BOTTOM, TALL_N_TOP), "P": (TALL_P_BOTTOM, P_TOP)}

# li of a tall device's node stays clear of its gate pads, and a band device's 0.34 um from the pad row
REACH = {"N": (0.0, 2.55), "P": (0.88, ROW_HEIGHT)}

# wells, taps and implants
# A tall PMOS keeps its well half the well spacing off the VSS rail, as the mirrored row's does, and the well along
# VDD reaches 0.42 um past the rail to be wide enough in a row alone.
TALL_P_WELL = 0.635
WELL_STRIP = 2.96
WELL_TOP = ROW_HEIGHT + 0.42
STRAP_WELL = 2.40
TAP_HALF = 0.1
TAP_INSET = 0.27
IMPLANT_HALF = 0.255

# diffusion
END = 0.265
CONTACT = 0.28
PAD_PITCH = 0.48
DIFF_GAP = 0.27
WELL_GAP = 0.52

# output straps
STRAP_WIDTH = 0.3
STRAP_PITCH = 0.44
STRAP_SPAN = (0.8, 3.1)

SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}


class Fet:
    """Gates on one diffusion, left to right.

    kind is "n" or "p" for a device in its band, "N" or "P" for a tall one.
    """

    def __init__(self, kind, lengths, gates, nodes, widths, gate_x, span, lvt, pad_y):
        self.kind, self.lengths, self.gates, self.nodes, self.lvt = kind, lengths, gates, nodes, lvt
        self.widths, self.gate_x, self.pad_y = widths, gate_x, pad_y
        self.x0, self.x1 = span
        inner = [snap((left + right + lengths[index] / 2 - lengths[index + 1] / 2) / 2)
                 for index, (left, right) in enumerate(zip(gate_x, gate_x[1:]))]
        self.node_x = [snap(self.x0 + 0.125)] + inner + [snap(self.x1 - 0.125)]
        self.terminals = {}

    def extent(self, width):
        if self.kind in "nN":
            return N_BOTTOM, N_BOTTOM + width
        return P_TOP - width, P_TOP

    def node_width(self, index):
        return min(self.widths[max(index - 1, 0)], self.widths[min(index, len(self.widths) - 1)])


class Driver:
    """The drawing, with its li and metal kept by net for a spacing check before the wells go in."""

    def __init__(self):
        self.cell = gdstk.Cell("wwl_driver")
        self.shapes = collections.defaultdict(list)
        self.tracks = collections.defaultdict(list)
        self.diffs, self.lvt, self.npc, self.wells = [], [], [], []

    # shapes

    def rect(self, layer, net, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)
        if layer in SPACING:
            self.shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def li(self, net, x0, y0, x1, y1):
        self.rect("li", net, x0, y0, x1, y1)

    def mcon(self, net, x, y):
        square(self.cell, "mcon", x, y, 0.17)
        self.rect("met1", net, x - 0.165, y - 0.13, x + 0.165, y + 0.13)

    def via(self, net, x, y):
        square(self.cell, "via", x, y, 0.15)
        self.rect("met1", net, x - 0.165, y - 0.13, x + 0.165, y + 0.13)
        self.rect("met2", net, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, net, x, y):
        square(self.cell, "via2", x, y, 0.2)
        self.rect("met2", net, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect("met3", net, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def m2(self, net, x, y0, y1):
        self.rect("met2", net, x - 0.07, y0, x + 0.07, y1)

    def riser(self, net, x, y0, y1):
        """met2 between two via landings, filled to their width where a narrow line would leave notches."""
        low, high = min(y0, y1), max(y0, y1)
        half = 0.14 if high - low < 0.56 else 0.07
        self.rect("met2", net, x - half, low, x + half, high)

    def at(self, net, y, x):
        """Put x on the met1 track of the net at height y."""
        self.tracks[("met1", net, y)].append(x)

    def at3(self, net, y, x):
        self.tracks[("met3", net, y)].append(x)

    def drop(self, net, x, row, pad):
        """A met2 line from the net's row down or up to one of its gate pads."""
        self.via(net, x, row)
        self.via(net, x, pad)
        self.riser(net, x, row, pad)
        self.at(net, row, x)

    def lift(self, net, x, row, long):
        """Take a net from its met1 row to its met3 row."""
        self.via(net, x, row)
        self.via2(net, x, long)
        self.riser(net, x, row, long)
        self.at(net, row, x)
        self.at3(net, long, x)

    def down(self, net, x, long, pad):
        """Take a net from its met3 row to a gate pad."""
        self.via2(net, x, long)
        self.via(net, x, pad)
        self.riser(net, x, long, pad)
        self.at3(net, long, x)

    # devices

    def fet(self, kind, length, gates, nodes, widths, x0=None, gate_x=None, span=None, regions=None, lvt=False,
            contacts=None, limits=None, pad_y=PAD_Y):
        """Draw one diffusion with its gates and node contacts."""
        widths = widths if isinstance(widths, list) else [widths] * len(gates)
        lengths = length if isinstance(length, list) else [length] * len(gates)
        if gate_x is None:
            gate_x, x = [], x0 + END + lengths[0] / 2
            for index in range(len(gates)):
                gate_x.append(snap(x))
                if index < len(gates) - 1:
                    step = regions[index] if regions else self.region(gates, nodes, index, lengths)
                    if widths[index] != widths[index + 1]:
                        step = max(step, 0.335)
                    x += (lengths[index] + lengths[index + 1]) / 2 + step
        span = span or (snap(gate_x[0] - lengths[0] / 2 - END), snap(gate_x[-1] + lengths[-1] / 2 + END))
        fet = Fet(kind, lengths, gates, nodes, widths, gate_x, span, lvt, pad_y)

        # diffusion and gates, a rectangle for each finger
        steps = [fet.x0]
        for index in range(1, len(gate_x)):
            left, right = widths[index - 1], widths[index]
            if left == right:
                steps.append(fet.node_x[index])
                continue
            # A step in the diffusion keeps the wider finger's full overhang and clears the narrower gate.
            assert abs(left - right) >= 0.15, f"a step of {abs(left - right):.3f} um in the diffusion"
            if left > right:
                steps.append(snap(gate_x[index - 1] + lengths[index - 1] / 2 + 0.255))
            else:
                steps.append(snap(gate_x[index] - lengths[index] / 2 - 0.255))
        steps.append(fet.x1)
        for index, (x, length) in enumerate(zip(gate_x, lengths)):
            left, right = steps[index], steps[index + 1]
            y0, y1 = fet.extent(widths[index])
            box(self.cell, "diff", left, y0, right, y1)
            box(self.cell, "poly", x - length / 2, y0 - 0.13, x + length / 2, y1 + 0.13)
            self.diffs.append((left, y0, right, y1, kind))
        low = min(fet.extent(width)[0] for width in widths)
        high = max(fet.extent(width)[1] for width in widths)
        if lvt:
            # Band devices carry their threshold layer to the pad row, so that it merges with the other band's.
            bottom = pad_y if kind == "p" else low - 0.18
            top = pad_y if kind == "n" else high + 0.18
            self.lvt.append((fet.x0, bottom, fet.x1, top))
        if kind in "pP":
            bottom = pad_y + 0.08 if kind == "p" else TALL_P_WELL
            self.wells.append((fet.x0 - 0.18, bottom, fet.x1 + 0.18, WELL_TOP))

        # contact every node that has a net
        for index, net in enumerate(nodes):
            if net is None:
                continue
            y0, y1 = fet.extent(fet.node_width(index))
            reach = {"n": (0, pad_y - 0.34), "p": (pad_y + 0.34, ROW_HEIGHT)}.get(kind, REACH.get(kind))
            reach = (limits or {}).get(index, reach)
            low, high = max(y0 + 0.06, reach[0] + 0.08), min(y1 - 0.06, reach[1] - 0.08)
            count = int((high - low - 0.17) / 0.34 + 1e-6) + 1
            if high - low < 0.17:
                raise ValueError(f"no room for a contact on {net} at x = {fet.node_x[index]:.3f}")
            first = snap((low + high) / 2 - (count - 1) * 0.17)
            for x in (contacts or {}).get(index, [fet.node_x[index]]):
                for step in range(count):
                    square(self.cell, "licon", x, first + step * 0.34, 0.17)
                bottom, top = first - 0.165, first + (count - 1) * 0.34 + 0.165
                if net == "VSS" and kind in "nN":
                    bottom = 0
                if net == "VDD" and kind in "pP":
                    top = ROW_HEIGHT
                self.li(net, x - 0.085, bottom, x + 0.085, top)
                fet.terminals.setdefault(index, []).append([net, x, bottom, top])
        return fet

    @staticmethod
    def region(gates, nodes, index, lengths):
        base = 0.21 if nodes[index + 1] is None else CONTACT
        if gates[index] == gates[index + 1]:
            return base
        return round(max(base, PAD_PITCH - (lengths[index] + lengths[index + 1]) / 2), 3)

    def pad(self, net, gates, x, y=None, landing=True):
        """Run gates to a poly bar at height y, by default their band's pad row, and contact it once at x."""
        y = gates[0][0].pad_y if y is None else y
        lows, highs = [x - 0.135], [x + 0.135]
        for fet, index in gates:
            gx, half = fet.gate_x[index], fet.lengths[index] / 2
            y0, y1 = fet.extent(fet.widths[index])
            if y > y1:
                box(self.cell, "poly", gx - half, y1, gx + half, y)
            else:
                box(self.cell, "poly", gx - half, y, gx + half, y0)
            lows.append(gx - half)
            highs.append(gx + half)
        box(self.cell, "poly", min(lows), y - 0.165, max(highs), y + 0.165)
        square(self.cell, "licon", x, y, 0.17)
        self.li(net, x - 0.085, y - 0.17, x + 0.085, y + 0.17)
        self.npc.append((x - 0.185, y - 0.185, x + 0.185, y + 0.185))
        if landing:
            self.mcon(net, x, y)

    def terminal(self, fet, index, which=0):
        return fet.terminals[index][which]

    def reach(self, fet, index, y, which=0, track=True):
        """Run a node's li to height y and contact the met1 there."""
        net, x, bottom, top = terminal = self.terminal(fet, index, which)
        terminal[2], terminal[3] = min(bottom, y - 0.085), max(top, y + 0.085)
        self.li(net, x - 0.085, terminal[2], x + 0.085, terminal[3])
        self.mcon(net, x, y)
        if track:
            self.at(net, y, x)
        return x

    def join(self, lower, upper, index):
        """Run the li of a node straight from the n band to the p band."""
        below, above = self.terminal(lower, index), self.terminal(upper, index)
        assert below[0] == above[0] and abs(below[1] - above[1]) < 1e-6, (below, above)
        self.li(below[0], below[1] - 0.085, below[3], below[1] + 0.085, above[2])
        below[3] = above[3]
        above[2] = below[2]

    # finishing

    def draw_tracks(self):
        for (layer, net, y), xs in self.tracks.items():
            half = 0.13 if layer == "met1" else 0.165
            low, high = max(min(xs) - 0.165, 0), max(xs) + 0.165
            self.rect(layer, net, low, y - half, high, y + half)

    def check(self):
        """Fail where li or metal of two nets comes closer than its spacing."""
        clashes = set()
        for layer, rule in SPACING.items():
            shapes = sorted(self.shapes[layer])
            for index, (x0, y0, x1, y1, net) in enumerate(shapes):
                for u0, v0, u1, v1, other in shapes[index + 1:]:
                    if u0 > x1 + rule:
                        break
                    if other == net:
                        continue
                    gap = math.hypot(max(0, u0 - x1, x0 - u1), max(0, v0 - y1, y0 - v1))
                    if gap < rule - 1e-6:
                        clashes.add(f"{layer} of {net} and {other} near ({max(x0, u0):.3f}, {max(y0, v0):.3f})")
        if clashes:
            raise ValueError("wwl_driver: " + "; ".join(sorted(clashes)))

    def draw_wells(self, width, strap_x):
        """Wells, implants and threshold layers, merged where their spacing rules ask for it."""
        cell = self.cell

        # n-well over every PMOS and along the VDD rail, closed over gaps that no NMOS needs
        wells = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in self.wells]
        wells.append(gdstk.rectangle((0, WELL_STRIP), (width, WELL_TOP)))
        wells.append(gdstk.rectangle((strap_x, STRAP_WELL), (width, WELL_TOP)))
        closed = gdstk.offset(gdstk.offset(wells, 0.64, join="miter", use_union=True), -0.64, join="miter")
        keep_out = [gdstk.rectangle((x0 - 0.34, y0 - 0.34), (x1 + 0.34, y1 + 0.34))
                    for x0, y0, x1, y1, kind in self.diffs if kind in "nN"]
        well = gdstk.boolean(gdstk.boolean(closed, keep_out, "not"), wells, "or")
        well = gdstk.boolean(well, gdstk.rectangle((0, -1), (width, WELL_TOP)), "and")
        self.add(well, "nwell")

        # implants: p+ over the well and the VSS tap, n+ elsewhere
        inner = gdstk.rectangle((0, IMPLANT_HALF), (width, ROW_HEIGHT - IMPLANT_HALF))
        p_plus = self.opened(gdstk.boolean(well, inner, "and"), 0.19)
        n_plus = self.opened(gdstk.boolean(inner, p_plus, "not"), 0.19)
        self.add(p_plus + [gdstk.rectangle((0, -IMPLANT_HALF), (width, IMPLANT_HALF))], "psdm")
        self.add(n_plus + [gdstk.rectangle((0, ROW_HEIGHT - IMPLANT_HALF), (width, ROW_HEIGHT + IMPLANT_HALF))],
                 "nsdm")

        # threshold and nitride cut layers, merged across gaps narrower than their spacing
        lvt, bridges = sorted(self.lvt), []
        for (x0, y0, x1, y1), (u0, v0, u1, v1) in zip(sorted(self.lvt), sorted(self.lvt)[1:]):
            if 0 < u0 - x1 < 0.38:
                low, high = max(y0, v0), min(y1, v1)
                bridges.append((x1, low, u0, high) if high - low >= 0.38 else (x0, min(y0, v0), u1, max(y1, v1)))
        for shapes, layer, distance in ((lvt + bridges, "lvtn", 0.19), (self.npc, "npc", 0.135)):
            rectangles = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in shapes]
            self.add(gdstk.offset(gdstk.offset(rectangles, distance, join="miter", use_union=True), -distance,
                                  join="miter"), layer)

    @staticmethod
    def opened(polygons, distance):
        return gdstk.offset(gdstk.offset(polygons, -distance, join="miter", use_union=True), distance, join="miter")

    def add(self, polygons, layer):
        merged = gdstk.boolean(polygons, [], "or", layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
        for polygon in merged:
            polygon.points[:] = [(snap(x), snap(y)) for x, y in polygon.points]
            self.cell.add(polygon)

    def draw_rails(self, width):
        """Taps and rails shared with the mirrored rows above and below."""
        for y, net in ((0, "VSS"), (ROW_HEIGHT, "VDD")):
            box(self.cell, "tap", TAP_INSET, y - TAP_HALF, width - TAP_INSET, y + TAP_HALF)
            self.li(net, 0, y - 0.085, width, y + 0.085)
            self.rect("met1", net, 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            count = int((width - 2 * TAP_INSET - 0.41) / 0.68) + 1
            start = snap(width / 2 - (count - 1) * 0.34)
            for index in range(count):
                square(self.cell, "licon", start + index * 0.68, y, 0.17)
                square(self.cell, "mcon", start + index * 0.68, y, 0.17)
        box(self.cell, "boundary", 0, 0, width, ROW_HEIGHT)

    def probes(self):
        """A point on the met1 of each probed net, for a check of the driver alone."""
        for net in ("P1_GATE", "N1_GATE", "KICK_B", "TIE_B", "PREDRIVE", "HEADER_OFF"):
            (layer, _, y), xs = next(item for item in self.tracks.items() if item[0][:2] == ("met1", net))
            yield net, min(xs), y

    # placement

    def start(self, *kinds, spans=None):
        """The left edge for a new diffusion of the given kinds, clear of those already drawn beside it."""
        edge = 0.3
        for kind in kinds:
            low, high = (spans or {}).get(kind, SPAN[kind])
            for x0, y0, x1, y1, other in self.diffs:
                same = (kind in "nN") == (other in "nN")
                gap = DIFF_GAP if same else WELL_GAP
                if y0 < high + gap and low < y1 + gap:
                    edge = max(edge, x1 + gap)
        return snap(edge)


def inverters(d):
    """EN, FLOAT and the float buffer: PMOS over NMOS on shared gates, outputs straight through the pad row."""
    columns = []
    for gate, output, count, p_width, n_width in (("EN_B", "en", 2, 1.25, 0.75),
                                                  ("FLOAT_B", "float_row", 3, 1.165, 0.665),
                                                  ("float_row", "float_b_buf", 2, 0.84, 1.0)):
        # EN and FLOAT have short NMOS, so their pad row drops to give the PMOS fewer and wider fingers. Widths in
        # thirds are rounded down to the grid, well within LVS's 1 %.
        pad_y = PAD_Y if n_width > 0.75 else LOW_PAD_Y
        spans = {"p": (P_TOP - p_width, P_TOP), "n": (N_BOTTOM, N_BOTTOM + n_width)}
        nodes = [("VDD", output)[index % 2] for index in range(count + 1)]
        p = d.fet("p", 0.35, [gate] * count, nodes, p_width, x0=d.start("p", "n", spans=spans), lvt=True, pad_y=pad_y)
        n = d.fet("n", 0.15, [gate] * count, [net if net != "VDD" else "VSS" for net in nodes], n_width,
                  gate_x=p.gate_x, span=(p.x0, p.x1), lvt=True, pad_y=pad_y)
        for index, net in enumerate(nodes):
            if net == output:
                d.join(n, p, index)
        columns.append((p, n))
    (enable, _), (floating, _), (buffer, _) = columns

    # inputs from the left edge, each contacted over a source
    d.pad("EN_B", [(fet, index) for fet in columns[0] for index in range(2)], enable.node_x[0])
    d.at("EN_B", ROWS[0], 0)
    d.drop("EN_B", enable.node_x[0], ROWS[0], LOW_PAD_Y)
    d.pad("FLOAT_B", [(fet, index) for fet in columns[1] for index in range(3)], floating.node_x[0])
    d.at("FLOAT_B", ROWS[3], 0)
    d.drop("FLOAT_B", floating.node_x[0], ROWS[3], LOW_PAD_Y)
    d.pad("float_row", [(fet, index) for fet in columns[2] for index in range(2)], buffer.node_x[2])

    # outputs
    d.reach(enable, 1, ROWS[2])
    d.lift("en", enable.node_x[1], ROWS[2], LONG[2])
    for index in (1, 3):
        d.reach(floating, index, ROWS[3])
    d.drop("float_row", buffer.node_x[2], ROWS[3], PAD_Y)
    d.reach(buffer, 1, ROWS[4])


def predriver(d):
    """P1's predriver: DP3 on both sides of DP1 in one p band diffusion, the NMOS stack under four of its gates."""
    gates = ["float_b_buf"] * 2 + ["en"] * 3 + ["float_b_buf"] * 2
    p = d.fet("p", 0.35, gates, ["VDD", "PREDRIVE"] * 4, [0.875] * 2 + [0.42] * 3 + [0.875] * 2,
              x0=d.start("p", "n"), lvt=True)
    x, g = p.node_x, p.gate_x

    # The NMOS gates sit under PMOS gates of their own net, and PREDRIVE is contacted where a PMOS drain is, so
    # both join straight through the pad row.
    n = d.fet("n", 0.15, ["float_b_buf", "en", "en", "float_b_buf"], ["VSS", "drive_n", "PREDRIVE", "drive_n", "VSS"],
              1.0, gate_x=[g[1], g[2], g[4], g[5]], lvt=True, contacts={2: [x[3]]})
    below, above = d.terminal(n, 2), d.terminal(p, 3)
    d.li("PREDRIVE", below[1] - 0.085, below[3], below[1] + 0.085, above[2])
    d.pad("float_b_buf", [(p, 0), (p, 1), (n, 0)], x[0])
    d.pad("en", [(p, index) for index in (2, 3, 4)] + [(n, 1), (n, 2)], x[4])
    d.pad("float_b_buf", [(p, 5), (p, 6), (n, 3)], x[6])

    d.drop("float_b_buf", x[0], ROWS[4], PAD_Y)
    d.drop("float_b_buf", x[6], ROWS[4], PAD_Y)
    d.down("en", x[4], LONG[2], PAD_Y)
    for index in (1, 3, 5, 7):
        d.reach(p, index, ROWS[2])
    for index in (1, 3):
        d.reach(n, index, ROWS[0])


def chain(d):
    """The kick delay: four inverters, each driving the next one's gate pad in li along the pad row."""
    stages = []
    for name, lvt in (("late1", False), ("late2", False), ("late_b", False), ("late", True)):
        source = stages[-1][2] if stages else "float_row"
        x0 = d.start("p", "n")
        p = d.fet("p", 0.35 if lvt else 0.15, [source], ["VDD", name], 0.84 if lvt else 0.42, x0=x0, lvt=lvt)
        n = d.fet("n", 0.15, [source], ["VSS", name], 0.42, gate_x=p.gate_x, span=(p.x0, p.x1), lvt=lvt)
        d.join(n, p, 1)
        d.pad(source, [(p, 0), (n, 0)], p.node_x[0], landing=not stages)
        if stages:
            d.li(source, stages[-1][0].node_x[1] - 0.085, PAD_Y - 0.085, p.node_x[0], PAD_Y + 0.085)
        stages.append((p, n, name))
    first = stages[0][0]
    d.drop("float_row", first.node_x[0], ROWS[3], PAD_Y)

    # PREDRIVE leaves for met3 over the first output, where no other met2 runs
    d.lift("PREDRIVE", first.node_x[1], ROWS[2], LONG[4])
    d.reach(stages[2][0], 1, ROWS[4])
    d.reach(stages[3][0], 1, ROWS[2])


def gates(d):
    """The tie gate in the p band with its NMOS under two of its gates, then the kick gate's NMOS stack."""
    p = d.fet("p", 0.35, ["late_b", "float_row", "float_row", "late"], ["VDD", "KICK_B", "VDD", "TIE_B", "VDD"], 0.84,
              x0=d.start("p"), lvt=True)
    x = p.node_x
    n = d.fet("n", 0.15, ["float_row", "late"], ["TIE_B", None, "VSS"], 0.84, gate_x=p.gate_x[2:], lvt=True)
    d.pad("late_b", [(p, 0)], x[0])
    d.pad("float_row", [(p, 1), (p, 2), (n, 0)], x[2])
    d.pad("late", [(p, 3), (n, 1)], x[4])
    d.drop("late_b", x[0], ROWS[4], PAD_Y)
    d.drop("float_row", x[2], ROWS[3], PAD_Y)
    d.drop("late", x[4], ROWS[2], PAD_Y)

    # the PMOS drains reach down through the pad row, KICK_B past the end of the NMOS, TIE_B over its inner node
    d.reach(p, 1, ROWS[0])
    d.reach(p, 3, ROWS[1])
    d.reach(n, 0, ROWS[1])

    # TIE_B climbs to the pad row past the last pad, which is free over the tall devices up to the tie device
    jog = snap(x[4] + PAD_PITCH)
    d.drop("TIE_B", jog, ROWS[1], PAD_Y)
    d.at("TIE_B", PAD_Y, jog)

    # kick gate NMOS: tall, its two kick_n nodes joined on a row
    kick = d.fet("N", 0.15, ["late_b", "float_row", "float_row", "late_b"],
                 ["VSS", "kick_n", "KICK_B", "kick_n", "VSS"], 1.5, x0=d.start("N"), lvt=True, limits={2: (0, 2.22)})
    g, x = kick.gate_x, kick.node_x
    d.pad("late_b", [(kick, 0)], g[0], ROWS[4])
    d.pad("late_b", [(kick, 3)], g[3], ROWS[4])
    d.at("late_b", ROWS[4], g[0])
    d.at("late_b", ROWS[4], g[3])

    # The float_row bar drops to its row in li, so that late_b's row passes over it.
    d.pad("float_row", [(kick, 1), (kick, 2)], x[2], ROWS[4], landing=False)
    d.li("float_row", x[2] - 0.085, ROWS[3] - 0.085, x[2] + 0.085, ROWS[4])
    d.mcon("float_row", x[2], ROWS[3])
    d.lift("float_row", x[2], ROWS[3], LONG[3])
    d.reach(kick, 2, ROWS[0])
    d.reach(kick, 1, ROWS[1])
    d.reach(kick, 3, ROWS[1])


def transfer(d):
    """The transmission gate, the kick device and the final PMOS, all tall."""
    tn = d.fet("N", 0.15, ["late_b"], ["PREDRIVE", "P1_GATE"], 2.0, x0=d.start("N"))
    d.pad("late_b", [(tn, 0)], tn.node_x[1], ROWS[4])
    d.at("late_b", ROWS[4], tn.node_x[1])
    d.reach(tn, 0, ROWS[3])
    d.lift("PREDRIVE", tn.node_x[0], ROWS[3], LONG[4])
    d.reach(tn, 1, ROWS[1])

    # The kick device has six fingers to fit the row, with P1's gate on both ends so that the PMOS half of the
    # transmission gate shares one.
    kick = d.fet("P", [0.25] * 6 + [0.35], ["KICK_B"] * 6 + ["late"], ["P1_GATE", "VDD"] * 3 + ["P1_GATE", "PREDRIVE"],
                 2.0, x0=d.start("P"))
    x = kick.node_x
    d.pad("KICK_B", [(kick, index) for index in range(6)], x[1], ROWS[0])
    d.at("KICK_B", ROWS[0], x[1])
    d.pad("late", [(kick, 6)], kick.gate_x[6], ROWS[0])
    d.drop("late", kick.gate_x[6], ROWS[2], ROWS[0])
    for index in (0, 2, 4, 6):
        d.reach(kick, index, ROWS[1])
    d.reach(kick, 7, ROWS[4], track=False)
    d.lift("PREDRIVE", x[7], ROWS[4], LONG[4])

    # P1 and the header take fingers of 2 um, twice the netlist's count, to fit the row.
    final = d.fet("P", 0.15, ["P1_GATE"] * 4, ["VDD", "WWL", "VDD", "WWL", "VDD"], 2.0, x0=d.start("P"))
    d.pad("P1_GATE", [(final, index) for index in range(4)], final.node_x[2], ROWS[0])
    d.drop("P1_GATE", final.node_x[2], ROWS[1], ROWS[0])
    for index in (1, 3):
        d.reach(final, index, ROWS[2])


def sense(d):
    """The tie device and the PMOS of P1's gate sense inverter."""
    tie = d.fet("p", 0.15, ["TIE_B"], ["P1_GATE", "WWL"], 0.42, x0=d.start("p"))
    d.pad("TIE_B", [(tie, 0)], tie.node_x[1])
    d.at("TIE_B", PAD_Y, tie.node_x[1])
    d.reach(tie, 0, ROWS[1])
    d.reach(tie, 1, ROWS[4], track=False)
    d.drop("WWL", tie.node_x[1], ROWS[2], ROWS[4])

    p = d.fet("p", 0.15, ["P1_GATE"], ["VDD", "p1_sense"], 0.42, x0=d.start("p"))
    d.pad("P1_GATE", [(p, 0)], p.node_x[0])
    d.drop("P1_GATE", p.node_x[0], ROWS[1], PAD_Y)
    d.reach(p, 1, ROWS[3])


def pull_down(d):
    """N1 with the sense NMOS and the WWL ballast on its VSS end, and N1's gate pull-up."""
    # N1 takes three fingers of 1.665 um for the netlist's two of 2.5 um, which do not fit the row.
    n1 = d.fet("N", [0.15, 0.15, 0.5, 0.15, 0.15, 0.15], ["P1_GATE"] * 2 + ["WWL"] + ["N1_GATE"] * 3,
               ["VSS", "p1_sense", "VSS", "VSS", "WWL", "VSS", "WWL"], [2.0, 2.0, 1.0] + [1.665] * 3, x0=d.start("N"))
    g, x = n1.gate_x, n1.node_x
    d.pad("P1_GATE", [(n1, 0), (n1, 1)], x[0], ROWS[4])
    d.drop("P1_GATE", x[0], ROWS[1], ROWS[4])
    d.reach(n1, 1, ROWS[3])
    d.pad("WWL", [(n1, 2)], g[2], ROWS[4])
    d.drop("WWL", g[2], ROWS[2], ROWS[4])
    d.pad("N1_GATE", [(n1, index) for index in (3, 4, 5)], x[5], ROWS[4])
    d.at("N1_GATE", ROWS[4], x[5])
    for index in (4, 6):
        d.reach(n1, index, ROWS[2])
    d.lift("WWL", x[6], ROWS[2], LONG[4])

    # XBP3's gate is tied to the VSS rail in li, and the three n1_p nodes are joined on a row
    up = d.fet("P", [0.5] + [0.35] * 4, ["VSS", "en", "en", "p1_sense", "p1_sense"],
               ["N1_GATE", "n1_p", "VDD", "n1_p", "N1_GATE", "n1_p"], [0.42] + [2.0] * 4, x0=d.start("P"), lvt=True)
    g, x = up.gate_x, up.node_x
    d.pad("VSS", [(up, 0)], g[0], ROWS[0], landing=False)
    d.li("VSS", g[0] - 0.085, 0, g[0] + 0.085, ROWS[0])
    d.pad("en", [(up, 1), (up, 2)], x[2], ROWS[0])
    d.down("en", x[2], LONG[2], ROWS[0])
    d.pad("p1_sense", [(up, 3), (up, 4)], x[4], ROWS[0])
    d.drop("p1_sense", x[4], ROWS[3], ROWS[0])
    for index in (1, 3, 5):
        d.reach(up, index, ROWS[1])
    for index in (0, 4):
        d.reach(up, index, ROWS[4])


def header(d):
    """N1's gate pull-downs and the header inverter, then the header."""
    n = d.fet("n", 0.15, ["en", "en", "float_row"], ["N1_GATE", "VSS", "N1_GATE", "VSS"], [1.0, 1.0, 0.42],
              x0=d.start("n"), lvt=True)
    x = n.node_x
    d.pad("en", [(n, 0), (n, 1)], x[1])
    d.down("en", x[1], LONG[2], PAD_Y)
    d.pad("float_row", [(n, 2)], x[3])
    d.down("float_row", x[3], LONG[3], PAD_Y)
    d.reach(n, 0, ROWS[1])
    d.reach(n, 2, ROWS[1])
    d.reach(n, 0, ROWS[3])
    d.reach(n, 0, ROWS[4])

    # The inverter PMOS turns its source to the right, so that its pad clears float_row's.
    start = max(d.start("p"), snap(x[3] + 0.18))
    rip = d.fet("p", 0.35, ["HEADER_B"], ["HEADER_OFF", "VDD"], 0.84, x0=start, lvt=True)
    d.pad("HEADER_B", [(rip, 0)], rip.node_x[1])
    d.down("HEADER_B", rip.node_x[1], LONG[0], PAD_Y)
    d.reach(rip, 0, ROWS[2])

    stack = d.fet("N", 0.15, ["HEADER_B", "N1_GATE", "N1_GATE", "HEADER_B"],
                  ["HEADER_OFF", "rin_n", "VSS", "rin_n", "HEADER_OFF"], 1.25, x0=d.start("N"), lvt=True,
                  limits={2: (0, 2.22)})
    g, x = stack.gate_x, stack.node_x
    for index in (0, 3):
        d.pad("HEADER_B", [(stack, index)], g[index], ROWS[4])
        d.down("HEADER_B", g[index], LONG[0], ROWS[4])
    d.pad("N1_GATE", [(stack, 1), (stack, 2)], x[2], ROWS[4], landing=False)
    d.li("N1_GATE", x[2] - 0.085, ROWS[3] - 0.085, x[2] + 0.085, ROWS[4])
    d.mcon("N1_GATE", x[2], ROWS[3])
    d.at("N1_GATE", ROWS[3], x[2])
    for index in (1, 3):
        d.reach(stack, index, ROWS[1])
    for index in (0, 4):
        d.reach(stack, index, ROWS[2])

    hdr = d.fet("P", 0.15, ["HEADER_OFF"] * 8, ["VDD", "VVDD"] * 4 + ["VDD"], 2.0, x0=d.start("P"))
    x = hdr.node_x
    d.pad("HEADER_OFF", [(hdr, index) for index in range(8)], x[4], ROWS[0])
    d.drop("HEADER_OFF", x[4], ROWS[2], ROWS[0])
    for index in (1, 3, 5, 7):
        d.reach(hdr, index, ROWS[3])
    d.lift("VVDD", x[7], ROWS[3], LONG[3])


def read_buffer(d):
    """The RWL buffer, its NMOS under the second PMOS finger."""
    p = d.fet("p", 0.15, ["RWL_B"] * 2, ["VDD", "RWL", "VDD"], 1.0, x0=d.start("p"))
    n = d.fet("n", 0.15, ["RWL_B"], ["RWL", "VSS"], 1.0, gate_x=p.gate_x[1:], span=(p.node_x[1] - 0.125, p.x1))
    below, above = d.terminal(n, 0), d.terminal(p, 1)
    d.li("RWL", below[1] - 0.085, below[3], below[1] + 0.085, above[2])
    d.pad("RWL_B", [(p, 0), (p, 1), (n, 0)], p.node_x[0])
    d.down("RWL_B", p.node_x[0], LONG[1], PAD_Y)
    return p


def driver():
    """The WWL driver, header and RWL buffer on one row, inputs at the left and output straps at the right."""
    d = Driver()
    inverters(d)
    predriver(d)
    chain(d)
    gates(d)
    transfer(d)
    sense(d)
    pull_down(d)
    header(d)
    buffer = read_buffer(d)
    output, end = buffer.node_x[1], buffer.x1

    # Output straps from the RWL buffer's output on, fed by RWL's own contact and by the met3 rows of VVDD and
    # WWL; only li and met2 lie under them.
    straps = {}
    for index, net in enumerate(("RWL", "VVDD", "WWL")):
        x = snap(output + index * STRAP_PITCH)
        straps[net] = x
        d.rect("met2", net, x - STRAP_WIDTH / 2, STRAP_SPAN[0], x + STRAP_WIDTH / 2, STRAP_SPAN[1])
    d.reach(buffer, 1, ROWS[1], track=False)
    d.via("RWL", output, ROWS[1])
    for net, long in (("VVDD", LONG[3]), ("WWL", LONG[4])):
        d.via2(net, straps[net], long)
        d.at3(net, long, straps[net])
    width = snap(max(straps["WWL"] + STRAP_WIDTH / 2 + 0.25, end + 0.3))

    # HEADER_B and RWL_B enter on met3, which carries them to the header and the RWL buffer at the far end.
    d.at3("HEADER_B", LONG[0], 0)
    d.at3("RWL_B", LONG[1], 0)
    d.draw_tracks()
    d.draw_rails(width)
    d.check()
    d.draw_wells(width, snap(end + 0.18))

    d.width = width
    d.outputs = {net: (x, *STRAP_SPAN) for net, x in straps.items()}
    d.inputs = {"EN_B": ("met1", 0, ROWS[0]), "FLOAT_B": ("met1", 0, ROWS[3]), "HEADER_B": ("met3", 0, LONG[0]),
                "RWL_B": ("met3", 0, LONG[1])}
    return d


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wwl_driver.gds"
    drive = driver()
    cell = drive.cell

    # label the ports for a check of the driver alone
    for net, (layer, x, y) in drive.inputs.items():
        label(cell, net, layer, x + 0.05, y)
    for net, (x, low, high) in drive.outputs.items():
        label(cell, net, "met2", x, (low + high) / 2)
    for net, x, y in drive.probes():
        label(cell, net, "met1", x, y)
    label(cell, "VSS", "met1", 0.1, 0)
    label(cell, "VDD", "met1", 0.1, ROW_HEIGHT)

    library = gdstk.Library("ustboost", unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    print(f"layout: wrote {output}")
    print(f"layout: driver {drive.width:.3f} x {ROW_HEIGHT:.3f} um, {drive.width * ROW_HEIGHT:.2f} um2")


if __name__ == "__main__":
    main()
