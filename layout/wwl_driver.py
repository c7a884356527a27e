"""WWL driver and header layout"""

import gdstk

from draw import (CHANNEL_GAP, DRIVER_STRAP, GLOBAL_TRACKS, KICK_REGIONS, N_BOTTOM, NAND_N, NAND_P, PORTS_LEFT,
                  RAIL_Y, SLOT_MARGIN, TRACK_PITCH, TRACK_WIDTH, box, mos, nfet, pfet, poly_contact, snap, square,
                  tie_row, via_stack)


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


def slot(*devices, shift=None):
    return {"devices": list(devices), "shift": shift}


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
