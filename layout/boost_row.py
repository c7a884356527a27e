"""Boosted write row layout"""

import math
import os
import sys

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# device rules
CONTACT_GAP = 0.36
END_REGION = 0.52
INNER_REGION = 0.72
STACK_REGION = 0.55
TIGHT_REGION = 0.29
GATE_PAD_OFFSET = 0.45
SLOT_MARGIN = 0.15

# vertical plan of every strip
RAIL_Y = 0.325
GLOBAL_TRACKS = {"VVDD": 0.9, "RWL": 1.4, "WWL": 2.4}
WWL_Y = GLOBAL_TRACKS["WWL"]
N_BOTTOM = 2.95
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.26
CHANNEL_GAP = 0.9

# NAND gates, with both gates of the NMOS stack under those of the PMOS pair
NAND_N = [0.52, 0.92, 0.52]
NAND_P = [0.52, 0.72, 0.52]

# narrow drains keep the kick device's diffusion on P1's gate small
KICK_REGIONS = [0.52, 0.45, 0.52, 0.45, 0.52]

# row plan
BITS = 16
PORTS_LEFT = ["EN_B", "FLOAT_B", "HEADER_B", "RWL_B"]
DRIVER_STRAP = 1.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(cell, x, y, from_li=True, metal2=True):
    if from_li:
        square(cell, "mcon", x, y, 0.17)
    square(cell, "met1", x, y, 0.26, 0.32)
    if metal2:
        square(cell, "via", x, y, 0.15)
        square(cell, "met2", x, y, 0.26, 0.32)


def poly_contact(cell, x, y):
    square(cell, "poly", x, y, 0.33)
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)
    square(cell, "li", x, y, 0.33)


class Device:
    """One MOS of one or more gates on a single diffusion, left to right."""

    def __init__(self, name, kind, width, length, gates, nodes, lvt=False, tight=False, regions=None):
        assert len(nodes) == len(gates) + 1
        self.name, self.kind, self.width, self.length = name, kind, width, length
        self.gates, self.nodes, self.lvt, self.tight = gates, nodes, lvt, tight
        self.fixed = regions

    def regions(self):
        if self.fixed:
            return self.fixed
        if self.tight:
            return [TIGHT_REGION] * len(self.nodes)
        inner = [INNER_REGION if node else STACK_REGION for node in self.nodes[1:-1]]
        return [END_REGION] + inner + [END_REGION]

    def span(self):
        return sum(self.regions()) + len(self.gates) * self.length

    def layout(self, x0):
        """Gate centres and node contact positions from the diffusion's left edge."""
        regions = self.regions()
        centred = self.tight or self.fixed
        gate_x, node_x = [], [x0 + regions[0] / 2 if centred else x0 + END_REGION - CONTACT_GAP]
        x = x0 + regions[0]
        for index, region in enumerate(regions[1:]):
            gate_x.append(x + self.length / 2)
            x += self.length
            last = index == len(self.gates) - 1 and not centred
            node_x.append(x + CONTACT_GAP if last else x + region / 2)
            x += region
        return gate_x, node_x


def mos(cell, device, x0, y0, gate_pads=True):
    """Draw a MOS with its contacts, implant, well and threshold layer; return its terminals.

    y0 is the diffusion's edge on the rail side: the bottom for NMOS, the top for PMOS. The strip's bands
    cover the gaps between neighbouring implants and wells.
    """
    width, length = device.width, device.length
    sign = 1 if device.kind == "n" else -1
    bottom, top = (y0, y0 + width) if sign > 0 else (y0 - width, y0)
    span = device.span()
    box(cell, "diff", x0, bottom, x0 + span, top)
    box(cell, "nsdm" if sign > 0 else "psdm", x0 - 0.125, bottom - 0.125, x0 + span + 0.125, top + 0.125)
    if sign < 0:
        box(cell, "nwell", x0 - 0.3, bottom - 0.3, x0 + span + 0.3, top + 0.3)
    gate_x, node_x = device.layout(x0)

    # draw the gates out to the contact side
    pad_y = top + GATE_PAD_OFFSET if sign > 0 else bottom - GATE_PAD_OFFSET
    for x in gate_x:
        if sign > 0:
            box(cell, "poly", x - length / 2, bottom - 0.13, x + length / 2, pad_y if gate_pads else top + 0.13)
        else:
            box(cell, "poly", x - length / 2, pad_y if gate_pads else bottom - 0.13, x + length / 2, top + 0.13)

    # cover every gate of an LVT device
    if device.lvt:
        box(cell, "lvtn", gate_x[0] - length / 2 - 0.18, bottom - 0.18, gate_x[-1] + length / 2 + 0.18, top + 0.18)

    # contact the diffusion nodes
    count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-9))
    first = (bottom + top) / 2 - (count - 1) * 0.17
    centre = (bottom + top) / 2
    terminals = []
    for x, node in zip(node_x, device.nodes):
        if node is None:
            continue
        for index in range(count):
            square(cell, "licon", x, first + index * 0.34, 0.17)
        box(cell, "li", x - 0.085, first - 0.165, x + 0.085, first + (count - 1) * 0.34 + 0.165)
        terminals.append((node, x, centre, "diff", (bottom, top)))

    # contact each gate net once
    if gate_pads:
        done = {}
        for x, net in zip(gate_x, device.gates):
            if device.tight and not done:
                # The contact sits beside the rail node, so the narrow drain keeps its drop clear of the gate's.
                box(cell, "poly", node_x[0] - 0.165, pad_y - 0.165, x + length / 2, pad_y + 0.165)
                x = node_x[0]
            if net in done:
                box(cell, "poly", done[net] - 0.165, pad_y - 0.165, x + length / 2, pad_y + 0.165)
                continue
            done[net] = x
            poly_contact(cell, x, pad_y)
            terminals.append((net, x, pad_y, "gate", None))
    return terminals


class Strip:
    """Columns of devices above a shared rail and track plan, wired through one channel of tracks.

    Every diffusion faces the channel, so the rails take the long straps in li and the drops stay short. A column
    holds an NMOS, a PMOS or both, and joins their gates when both have the same inputs in the same order.
    """

    def __init__(self, name, slots, left_ports=(), right_margin=0.0, band_margin=0.0, tap_inset=0.0,
                 left_margin=0.0):
        self.name, self.slots, self.left_ports = name, slots, set(left_ports)
        self.right_margin, self.band_margin, self.tap_inset = right_margin, band_margin, tap_inset
        self.left_margin = left_margin
        devices = [device for slot in slots for device in slot["devices"]]
        self.n_height = max(device.width for device in devices if device.kind == "n")
        self.p_height = max(device.width for device in devices if device.kind == "p")
        self.n_top = snap(N_BOTTOM + self.n_height)

        # place once to learn each track's span, then pack the tracks into rows
        self.rows = [[]]
        self.place()
        self.rows = pack([(0.2 if net in self.left_ports else low, high, net)
                          for net, (low, high) in self.track_x.items() if net not in GLOBAL_TRACKS])

        # put the rows that serve the PMOS nearest to them, to shorten the drops
        height = {net: sum(ys) / len(ys) for net, ys in self.terminal_y.items()}
        self.rows.sort(key=lambda row: sum(height.get(net, 0) for net in row) / len(row))
        self.place()
        self.check_drops()

    def place(self):
        self.cell = gdstk.Cell(self.name)
        self.track_y = dict(GLOBAL_TRACKS)
        first = N_BOTTOM + self.n_height + CHANNEL_GAP
        for index, row in enumerate(self.rows):
            for net in row:
                self.track_y[net] = snap(first + index * TRACK_PITCH)
        last = first + (len(self.rows) - 1) * TRACK_PITCH
        self.p_bottom = snap(last + CHANNEL_GAP)
        self.p_top = snap(self.p_bottom + self.p_height)
        self.rail_y = snap(self.p_top + 0.755)
        self.top = snap(self.p_top + 1.14)
        self.track_x, self.metal2, self.vias, self.terminal_y = {}, [], {}, {}
        self.draw()

    def drop(self, net, x, y):
        """Take one terminal to its track."""
        cell = self.cell
        track = self.track_y.get(net, y)
        half = 0.07 if abs(y - track) > 0.8 else 0.13
        box(cell, "met2", x - half, min(y, track), x + half, max(y, track))
        near = [other for other in self.vias.get((net, track), []) if abs(other - x) < 0.35]
        if near:
            box(cell, "met2", min(near[0], x) - 0.13, track - 0.16, max(near[0], x) + 0.13, track + 0.16)
        else:
            square(cell, "via", x, track, 0.15)
            square(cell, "met2", x, track, 0.26, 0.32)
            square(cell, "met1", x, track, 0.32, 0.26)
            self.vias.setdefault((net, track), []).append(x)
        self.metal2 += [(x - half, min(y, track), x + half, max(y, track), net),
                        (x - 0.13, y - 0.16, x + 0.13, y + 0.16, net),
                        (x - 0.13, track - 0.16, x + 0.13, track + 0.16, net)]
        low, high = self.track_x.get(net, (x, x))
        self.track_x[net] = (min(low, x), max(high, x))
        self.terminal_y.setdefault(net, []).append(y)

    def check_drops(self):
        """Fail where drops of two nets come closer than the metal2 spacing.

        The test allows 0.139 um, so that pads exactly 0.14 um apart pass despite rounding.
        """
        shapes, clashes = sorted(self.metal2), set()
        for index, (x0, y0, x1, y1, net) in enumerate(shapes):
            for u0, v0, u1, v1, other in shapes[index + 1:]:
                if u0 > x1 + 0.139:
                    break
                if other != net and v0 < y1 + 0.139 and y0 < v1 + 0.139:
                    clashes.add(f"{net} and {other} near x = {x0:.2f}")
        if clashes:
            raise ValueError(f"drops in {self.name} meet: {'; '.join(sorted(clashes))}")

    def strap(self, node, x, bottom, top, kind):
        """Tie a diffusion node to its rail in li."""
        if node == "VSS" and kind == "n":
            box(self.cell, "li", x - 0.085, RAIL_Y - 0.165, x + 0.085, top - 0.1)
        elif node == "VDD" and kind == "p":
            box(self.cell, "li", x - 0.085, bottom + 0.1, x + 0.085, self.rail_y + 0.165)
        else:
            raise ValueError(f"{node} cannot be strapped on a {kind} device")

    def draw(self):
        cell = self.cell
        x = SLOT_MARGIN + self.left_margin
        for slot in self.slots:
            devices, shift = slot["devices"], slot["shift"]
            span = max(device.span() + ((shift or 0) if device.kind == "p" else 0) for device in devices)
            joined = len(devices) == 2 and devices[0].gates == devices[1].gates
            gates = []
            for device in devices:
                if shift is None:
                    offset = x + (span - device.span()) / 2
                else:
                    offset = x + (shift if device.kind == "p" else 0)
                y0 = self.n_top - device.width if device.kind == "n" else self.p_bottom + device.width
                gates = list(zip(device.layout(offset)[0], device.gates))
                terminals = mos(cell, device, offset, y0, gate_pads=not joined)
                for net, tx, ty, what, extent in terminals:
                    if net in ("VSS", "VDD") and what == "diff":
                        self.strap(net, tx, extent[0], extent[1], device.kind)
                        continue
                    via_stack(cell, tx, ty)
                    self.drop(net, tx, ty)
            if joined:
                length = min(device.length for device in devices)
                for gate_x, net in gates:
                    self.join_gate(net, gate_x, length)
            x += span + 2 * SLOT_MARGIN
        self.width = snap(x - SLOT_MARGIN + self.right_margin)
        self.draw_tracks()
        self.draw_bands()

    def join_gate(self, net, x, length):
        """Run one gate from the NMOS to the PMOS above it, contacted on its input track."""
        box(self.cell, "poly", x - length / 2, self.n_top, x + length / 2, self.p_bottom)
        track = self.track_y.get(net, (self.n_top + self.p_bottom) / 2)
        poly_contact(self.cell, x, track)
        via_stack(self.cell, x, track, metal2=False)
        low, high = self.track_x.get(net, (x, x))
        self.track_x[net] = (min(low, x), max(high, x))

    def draw_tracks(self):
        """Draw the channel's tracks."""
        for row in self.rows:
            for net in row:
                low, high = self.track_x[net]
                low = 0.2 if net in self.left_ports else low
                y = self.track_y[net]
                box(self.cell, "met1", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)

    def draw_bands(self):
        cell, width, end = self.cell, self.width, self.width - self.band_margin
        box(cell, "nsdm", 0, N_BOTTOM - 0.125, end, N_BOTTOM + self.n_height + 0.125)
        box(cell, "psdm", 0, self.p_bottom - 0.125, end, self.p_top + 0.3)
        box(cell, "nwell", 0, self.p_bottom - 0.3, width, self.top)

        # tie the well to the VDD rail
        box(cell, "nsdm", 0, self.p_top + 0.3, width, self.top - 0.055)
        box(cell, "tap", 0.3, self.p_top + 0.55, width - self.tap_inset, self.p_top + 0.96)
        tie_row(cell, 0.3, width - self.tap_inset, self.rail_y, 0, width)


def pack(spans):
    """Share rows between tracks that keep 0.6 um apart, longest tracks first."""
    rows, ends = [], []
    for low, high, net in sorted(spans, key=lambda span: span[0] - span[1]):
        for index, row in enumerate(rows):
            if all(low - other_high >= 0.6 or other_low - high >= 0.6 for other_low, other_high in ends[index]):
                row.append(net)
                ends[index].append((low, high))
                break
        else:
            rows.append([net])
            ends.append([(low, high)])
    return rows


def tie_row(cell, x0, x1, y, rail_x0, rail_x1):
    """Contacts along a tap strip, with its li and met1 rail."""
    box(cell, "li", rail_x0, y - 0.165, rail_x1, y + 0.165)
    box(cell, "met1", rail_x0, y - 0.24, rail_x1, y + 0.24)
    count = int((x1 - x0 - 0.34) / 0.68)
    start = (x0 + x1) / 2 - (count - 1) * 0.34
    for index in range(count):
        square(cell, "licon", start + index * 0.68, y, 0.17)
        square(cell, "mcon", start + index * 0.68, y, 0.17)


def nfet(name, width, length, gates, nodes, lvt=False, tight=False, regions=None):
    return Device(name, "n", width, length, gates, nodes, lvt, tight, regions)


def pfet(name, width, length, gates, nodes, lvt=False, tight=False, regions=None):
    return Device(name, "p", width, length, gates, nodes, lvt, tight, regions)


def slot(*devices, shift=None):
    return {"devices": list(devices), "shift": shift}


class Bitcell:
    """The 8T cell: one diffusion for the pass devices and pull-downs, the PMOS pair above it, the read stack beside.

    Both pass gates contact the WWL track just under the diffusion, so WWL needs no drop in the cell. The read
    stack's VSS contact sits on the cell's edge and is shared with the mirrored neighbour.
    """

    def __init__(self):
        self.cell, self.name, self.pins = gdstk.Cell("bitcell"), "bitcell", {}
        cell = self.cell
        core = nfet("XAQ", 0.42, 0.15, ["WWL", "QB", "Q", "WWL"], ["WBL", "Q", "VSS", "QB", "WBLX"],
                    regions=[0.29, 0.29, 0.35, 0.29, 0.29])
        pair = pfet("XPQ", 0.42, 0.15, ["QB", "Q"], ["Q", "VVDD", "QB"], regions=[0.29, 0.35, 0.29])
        read = nfet("XRW", 0.42, 0.15, ["RWL", "Q"], ["RBL", None, "VSS"], regions=[0.29, 0.29, 0.29])
        bottom, top = N_BOTTOM, N_BOTTOM + core.width
        qb_y, q_y = snap(top + 0.4), snap(top + 1.05)
        self.p_bottom = snap(q_y + 0.4)
        self.p_top = snap(self.p_bottom + pair.width)
        self.rail_y, self.top = snap(self.p_top + 0.755), snap(self.p_top + 1.14)
        centre, p_centre = (bottom + top) / 2, (self.p_bottom + self.p_top) / 2

        # place the devices
        start = SLOT_MARGIN
        read_start = start + core.span() + 0.3
        self.width = snap(read_start + read.span() - 0.145)
        nodes = {}
        for device, x0, y0 in ((core, start, bottom), (pair, start + 0.44, self.p_top), (read, read_start, bottom)):
            for net, x, y, what, extent in mos(cell, device, x0, y0, gate_pads=False):
                nodes.setdefault((device.kind, net), []).append(x)
        gate_x, _ = core.layout(start)
        read_x, _ = read.layout(read_start)
        q_x, qb_x = nodes[("n", "Q")][0], nodes[("n", "QB")][0]
        vss_x, read_vss_x = nodes[("n", "VSS")]

        # contact both pass gates on the WWL track
        for x in (gate_x[0], gate_x[3]):
            box(cell, "poly", x - 0.075, WWL_Y, x + 0.075, bottom)
            poly_contact(cell, x, WWL_Y)
            via_stack(cell, x, WWL_Y, metal2=False)

        # cross-couple the inverters
        for x in gate_x[1:3]:
            box(cell, "poly", x - 0.075, top, x + 0.075, self.p_bottom)
        box(cell, "poly", read_x[1] - 0.075, top, read_x[1] + 0.075, q_y)
        for x, y in ((gate_x[2], q_y), (gate_x[1], qb_y)):
            poly_contact(cell, x, y)

        # Shift the read gate's contact inwards and merge its poly cut with the mirrored cell's, to clear the
        # neighbour's contact.
        read_pad_x = read_x[1] - 0.09
        poly_contact(cell, read_pad_x, q_y)
        box(cell, "npc", read_pad_x, q_y - 0.185, self.width, q_y + 0.185)
        box(cell, "li", q_x - 0.165, q_y - 0.085, read_pad_x, q_y + 0.085)
        box(cell, "li", gate_x[1], qb_y - 0.085, qb_x + 0.165, qb_y + 0.085)
        for x, y in ((q_x, q_y), (qb_x, qb_y)):
            square(cell, "mcon", x, y, 0.17)
            square(cell, "met1", x, y, 0.26, 0.32)
            via_stack(cell, x, centre, metal2=False)
            via_stack(cell, x, p_centre, metal2=False)
            box(cell, "met1", x - 0.07, centre, x + 0.07, p_centre)

        # read wordline on its track
        box(cell, "poly", read_x[0] - 0.075, GLOBAL_TRACKS["RWL"], read_x[0] + 0.075, bottom)
        poly_contact(cell, read_x[0], GLOBAL_TRACKS["RWL"])
        via_stack(cell, read_x[0], GLOBAL_TRACKS["RWL"], metal2=False)

        # bitlines, rails and the cell supply
        for net in ("WBL", "WBLX", "RBL"):
            self.pins[net] = nodes[("n", net)][0]
            via_stack(cell, self.pins[net], centre)
        for x in (vss_x, read_vss_x):
            box(cell, "li", x - 0.085, RAIL_Y - 0.165, x + 0.085, top - 0.1)
        vvdd_x = nodes[("p", "VVDD")][0]
        via_stack(cell, vvdd_x, p_centre)
        box(cell, "met2", vvdd_x - 0.07, GLOBAL_TRACKS["VVDD"], vvdd_x + 0.07, p_centre)
        square(cell, "via", vvdd_x, GLOBAL_TRACKS["VVDD"], 0.15)
        square(cell, "met2", vvdd_x, GLOBAL_TRACKS["VVDD"], 0.26, 0.32)
        self.draw_bands(bottom, top)

    def draw_bands(self, bottom, top):
        cell, width = self.cell, self.width
        box(cell, "nsdm", 0, bottom - 0.125, width, top + 0.125)
        box(cell, "psdm", 0, self.p_bottom - 0.125, width, self.p_top + 0.3)
        box(cell, "nwell", 0, self.p_bottom - 0.3, width, self.top)
        box(cell, "nsdm", 0, self.p_top + 0.3, width, self.top - 0.055)
        box(cell, "tap", 0.3, self.p_top + 0.55, width - 0.3, self.p_top + 0.96)
        tie_row(cell, 0.3, width - 0.3, self.rail_y, 0, width)


def driver():
    """The WWL driver and header, inputs at the left and the final stage next to the cells.

    A series pair is drawn as one stack on a shared diffusion and named after its rail-side device, and so are
    two parallel devices on a shared drain.
    """
    slots = [
        slot(nfet("XWIN", 1.0, 0.15, ["RWL_B"], ["VSS", "RWL"]), pfet("XWIP", 2.0, 0.15, ["RWL_B"], ["VDD", "RWL"])),
        slot(nfet("XRIN", 2.5, 0.15, ["HEADER_B"], ["VSS", "header_off"], lvt=True),
             pfet("XRIP", 0.84, 0.35, ["HEADER_B"], ["VDD", "header_off"], lvt=True)),
        slot(pfet("XHDR", 4.0, 0.15, ["header_off"] * 4, ["VDD", "VVDD", "VDD", "VVDD", "VDD"])),
        slot(nfet("XEIN", 1.5, 0.15, ["EN_B"], ["VSS", "en"], lvt=True),
             pfet("XEIP", 2.5, 0.35, ["EN_B"], ["VDD", "en"], lvt=True)),
        slot(nfet("XFIN", 2.0, 0.15, ["FLOAT_B"], ["VSS", "float_row"], lvt=True),
             pfet("XFIP", 3.5, 0.35, ["FLOAT_B"], ["VDD", "float_row"], lvt=True)),
        slot(nfet("XBN1", 1.0, 0.15, ["en"], ["VSS", "N1_GATE"], lvt=True),
             pfet("XBP2", 4.0, 0.35, ["float_row", "en"], ["VDD", None, "N1_GATE"], lvt=True)),
        slot(nfet("XBN2", 0.42, 0.15, ["float_row"], ["VSS", "N1_GATE"], lvt=True),
             pfet("XDP1", 0.84, 0.35, ["en"], ["VDD", "predrive"], lvt=True)),
        slot(nfet("XFBN", 2.0, 0.15, ["float_row"], ["VSS", "float_b_buf"], lvt=True),
             pfet("XFBP", 1.68, 0.35, ["float_row"], ["VDD", "float_b_buf"], lvt=True)),
        slot(nfet("XDN1", 2.0, 0.15, ["float_b_buf", "en"], ["VSS", None, "predrive"], lvt=True),
             pfet("XDP3", 3.5, 0.35, ["float_b_buf"], ["predrive", "VDD"], lvt=True), shift=0.0),
        slot(nfet("XAN1", 0.42, 0.15, ["float_row"], ["VSS", "late1"]),
             pfet("XAP1", 0.42, 0.15, ["float_row"], ["VDD", "late1"])),
        slot(nfet("XAN2", 0.42, 0.15, ["late1"], ["VSS", "late2"]),
             pfet("XAP2", 0.42, 0.15, ["late1"], ["VDD", "late2"])),
        slot(nfet("XAN3", 0.42, 0.15, ["late2"], ["VSS", "late_b"]),
             pfet("XAP3", 0.42, 0.15, ["late2"], ["VDD", "late_b"])),
        slot(nfet("XAN4", 0.42, 0.15, ["late_b"], ["VSS", "late"], lvt=True),
             pfet("XAP4", 0.84, 0.35, ["late_b"], ["VDD", "late"], lvt=True)),
        slot(nfet("XCN1", 3.0, 0.15, ["late_b", "float_row"], ["VSS", None, "kick_b"], lvt=True, regions=NAND_N),
             pfet("XCP1", 0.84, 0.35, ["late_b", "float_row"], ["VDD", "kick_b", "VDD"], lvt=True, regions=NAND_P)),
        slot(nfet("XGN1", 0.84, 0.15, ["late", "float_row"], ["VSS", None, "tie_b"], lvt=True, regions=NAND_N),
             pfet("XGP1", 0.84, 0.35, ["late", "float_row"], ["VDD", "tie_b", "VDD"], lvt=True, regions=NAND_P)),
        slot(nfet("XTN", 2.0, 0.15, ["late_b"], ["predrive", "P1_GATE"]),
             pfet("XTP", 2.0, 0.35, ["late"], ["P1_GATE", "predrive"]), shift=0.87),
        slot(nfet("XCW", 1.0, 0.5, ["WWL"], ["VSS", "VSS"]),
             pfet("XKICK", 3.0, 0.25, ["kick_b"] * 4, ["VDD", "P1_GATE", "VDD", "P1_GATE", "VDD"],
                  regions=KICK_REGIONS)),
        slot(pfet("XTIE", 0.42, 0.15, ["tie_b"], ["P1_GATE", "WWL"])),
        slot(nfet("XN1", 2.5, 0.15, ["N1_GATE", "N1_GATE"], ["VSS", "WWL", "VSS"], tight=True)),
        slot(pfet("XP1", 4.0, 0.15, ["P1_GATE", "P1_GATE"], ["VDD", "WWL", "VDD"], tight=True)),
    ]
    return Strip("wwl_driver", slots, left_ports=PORTS_LEFT, right_margin=DRIVER_STRAP,
                 band_margin=DRIVER_STRAP, tap_inset=0.3, left_margin=0.3)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def boost_row():
    """The driver at the left and 16 cells to its right, mirrored in pairs."""
    library = gdstk.Library("ustboost", unit=1e-6, precision=1e-9)
    drive, cell = driver(), Bitcell()
    top = gdstk.Cell("boost_row")
    for part in (drive.cell, cell.cell, top):
        library.add(part)

    # place the driver and the cells
    top.add(gdstk.Reference(drive.cell, (0, 0)))
    start = drive.width
    right = snap(start + BITS * cell.width)
    for bit in range(BITS):
        if bit % 2 == 0:
            top.add(gdstk.Reference(cell.cell, (snap(start + bit * cell.width), 0)))
        else:
            top.add(gdstk.Reference(cell.cell, (snap(start + (bit + 1) * cell.width), 0),
                                    rotation=math.pi, x_reflection=True))

    # tie the substrate to the VSS rail
    box(top, "psdm", 0, 0, right, 0.655)
    box(top, "tap", 0.3, 0.12, right - 0.3, 0.53)
    tie_row(top, 0.3, right - 0.3, RAIL_Y, 0, right)
    label(top, "VSS", "met1", 0, RAIL_Y)

    # run the row tracks to the right edge
    for net, y in GLOBAL_TRACKS.items():
        low = drive.track_x[net][0] if net in drive.track_x else start
        half = 0.07 if net == "WWL" else TRACK_WIDTH / 2
        box(top, "met1", low - 0.2, y - half, right, y + half)
        label(top, net, "met1", right, y)

    # run the bitlines across the cells
    for bit in range(BITS):
        for net, x in cell.pins.items():
            column = snap(start + bit * cell.width + x if bit % 2 == 0 else start + (bit + 1) * cell.width - x)
            box(top, "met2", column - 0.07, 0, column + 0.07, cell.top)
            label(top, f"{net}{bit}", "met2", column, 0)

    # label the driver inputs at the left edge
    for net in PORTS_LEFT:
        label(top, net, "met1", 0, drive.track_y[net])

    # strap VDD from the driver's rail down to the cells' rail
    strap = snap(drive.width - DRIVER_STRAP / 2)
    box(top, "met1", strap - 0.24, cell.rail_y - 0.24, strap + 0.24, drive.rail_y + 0.24)
    box(top, "met1", strap - 0.24, cell.rail_y - 0.24, start, cell.rail_y + 0.24)
    label(top, "VDD", "met1", 0, drive.rail_y)

    height = max(drive.top, cell.top)
    box(top, "boundary", 0, 0, right, height)
    return library, drive, cell, right, height


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/boost_row.gds"
    library, drive, cell, right, height = boost_row()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    print(f"layout: wrote {output}")
    print(f"layout: row {right:.3f} x {height:.3f} um, {right * height:.1f} um2")
    print(f"layout: cell {cell.width:.3f} x {cell.top:.3f} um, {cell.width * cell.top:.2f} um2")
    print(f"layout: driver {drive.width:.3f} x {drive.top:.3f} um, {drive.width * drive.top:.1f} um2")


if __name__ == "__main__":
    main()
