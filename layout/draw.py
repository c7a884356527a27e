"""Drawing primitives for the ustboost core"""

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# met3 for the driver's long rows
LAYERS.update({"via2": (69, 44), "met3": (70, 20)})
LABELS["met3"] = (70, 5)

# device rules
CONTACT_GAP = 0.36
END_REGION = 0.52
INNER_REGION = 0.72
STACK_REGION = 0.55
TIGHT_REGION = 0.29
GATE_PAD_OFFSET = 0.45
SLOT_MARGIN = 0.15

# row pitch shared by the cell and the driver: VSS rail centred on y = 0, VDD rail on y = ROW_HEIGHT
ROW_HEIGHT = 3.4
RAIL_WIDTH = 0.48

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


def contact(cell, x, y, along="y"):
    """A licon with its li pad, the pad's wider enclosure along x or y."""
    square(cell, "licon", x, y, 0.17)
    if along == "x":
        square(cell, "li", x, y, 0.33, 0.17)
    else:
        square(cell, "li", x, y, 0.17, 0.33)


def gate_contact(cell, x, y, along="y"):
    """A poly pad with its licon and li; npc is left to the caller, which merges it with its neighbours'."""
    square(cell, "poly", x, y, 0.27, 0.33)
    contact(cell, x, y, along)


def mcon_pad(cell, x, y):
    square(cell, "mcon", x, y, 0.17)
    square(cell, "met1", x, y, 0.29, 0.23)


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


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))
