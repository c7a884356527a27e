"""8T bit cell layout"""

import gdstk

from draw import RAIL_WIDTH, ROW_HEIGHT, box, contact, gate_contact, mcon_pad, snap, square, via_stack

# row tracks on met1, with the cross-coupling runs QB and Q between WWL and VVDD
TRACKS = {"RWL": 1.10, "WWL": 1.47, "VVDD": 2.79}
QB_Y = 1.84
Q_Y = 2.22

LENGTH = 0.15
WIDTH = 0.42

# diffusion regions: a contact at an end takes 0.055 to the gate and 0.04 of enclosure, a shared one 0.055 each side
END = 0.265
SHARED = 0.28
STACK = 0.21
DIFF_GAP = 0.27

# The VSS contact at the right edge keeps 0.085 to it, so the mirrored neighbour's contact on the merged diffusion
# is exactly the licon spacing away.
EDGE = 0.31

# diffusions 0.27 from the taps under the rails
N_BOTTOM = 0.40
P_TOP = 3.00
N_CENTRE = N_BOTTOM + WIDTH / 2
P_CENTRE = P_TOP - WIDTH / 2

# Gate pads sit where the poly, li and licon-to-diffusion spacings of their neighbours leave room. The QB pad and the
# Q pad on XRD keep 0.47 apart in height, and the Q pad keeps 0.235 from the PMOS diffusion (Magic's licon.9).
PASS_PAD = 0.25
RWL_PAD = 0.195
QB_PAD_Y = 1.79
Q_PAD_Y = 2.26
XNQB_PAD_Y = 1.11
JOG_Y = 1.375
NPC_BAND = (0.91, 2.465)

TAP_HALF = 0.13
TAP_PITCH = 0.68


def gates(x0, regions):
    """Left edges of the gates between the given diffusion regions."""
    edges, x = [], x0 + regions[0]
    for region in regions[1:]:
        edges.append(snap(x))
        x += LENGTH + region
    return edges


class Bitcell:
    """The 8T cell: two NMOS diffusions side by side and the PMOS pair above the left one.

    The left diffusion holds XAQ, XNQ, XRD and XRW, the right one XAQB and XNQB, so the two pass devices have the
    same regions and gate pads. The right diffusion runs to the cell's edge and merges with the mirrored neighbour's.
    """

    def __init__(self):
        self.cell, self.name = gdstk.Cell("bitcell"), "bitcell"
        self.top = ROW_HEIGHT

        # gates, left to right
        left = 0.15
        aq, nq, rd, rw = gates(left, [END, SHARED, SHARED, STACK, END])
        left_end = snap(rw + LENGTH + END)
        right = snap(left_end + DIFF_GAP)
        aqb, nqb = gates(right, [END, SHARED, EDGE])
        self.width = snap(nqb + LENGTH + EDGE)
        self.gate_x = {"XAQ": aq, "XNQ": nq, "XRD": rd, "XRW": rw, "XAQB": aqb, "XNQB": nqb}

        # contacts on the diffusions
        near = 0.055 + 0.085
        self.nodes = {
            "WBL": snap(aq - near), "Q": snap(aq + LENGTH + near), "VSS": snap(nq + LENGTH + near),
            "RBL": snap(rw + LENGTH + near), "WBLX": snap(aqb - near), "QB": snap(aqb + LENGTH + near),
            "VSS_EDGE": snap(nqb + LENGTH + near), "P_QB": snap(rd + LENGTH + near),
        }
        self.pins = {net: self.nodes[net] for net in ("WBL", "WBLX", "RBL")}

        self.draw_devices(left, left_end, right)
        self.draw_q()
        self.draw_qb()
        self.draw_ports()
        self.draw_wells()

    def draw_devices(self, left, left_end, right):
        cell, nodes, gate_x = self.cell, self.nodes, self.gate_x
        box(cell, "diff", left, N_BOTTOM, left_end, N_BOTTOM + WIDTH)
        box(cell, "diff", right, N_BOTTOM, self.width, N_BOTTOM + WIDTH)
        box(cell, "diff", gate_x["XNQ"] - END, P_TOP - WIDTH, gate_x["XRD"] + LENGTH + END, P_TOP)

        # gates, the storage pair's running on into the PMOS
        tops = {"XAQ": TRACKS["WWL"] + 0.165, "XAQB": TRACKS["WWL"] + 0.165, "XNQ": P_TOP + 0.13,
                "XRD": P_TOP + 0.13, "XRW": TRACKS["RWL"] + 0.165, "XNQB": XNQB_PAD_Y + 0.165}
        for name, x in gate_x.items():
            box(cell, "poly", x, N_BOTTOM - 0.13, x + LENGTH, tops[name])

        # NMOS contacts and the VSS drops
        for net in ("Q", "VSS", "QB", "VSS_EDGE"):
            contact(cell, nodes[net], N_CENTRE)
        for net in ("VSS", "VSS_EDGE"):
            box(cell, "li", nodes[net] - 0.085, 0, nodes[net] + 0.085, N_CENTRE)

        # The drain pads of the PMOS lie flat to keep 0.17 from the QB and Q pads below.
        contact(cell, nodes["Q"], P_CENTRE, along="x")
        contact(cell, nodes["VSS"], P_CENTRE)
        contact(cell, nodes["P_QB"], P_CENTRE, along="x")
        mcon_pad(cell, nodes["VSS"], TRACKS["VVDD"])

    def draw_q(self):
        cell, nodes, gate_x = self.cell, self.nodes, self.gate_x
        q_x = nodes["Q"]
        strap = (snap(q_x - 0.21), snap(q_x - 0.04))
        self.strap_x = snap(sum(strap) / 2)

        # rise from the NMOS drain, step left of the QB pad and go on to the PMOS drain
        box(cell, "li", q_x - 0.085, N_CENTRE, q_x + 0.085, JOG_Y + 0.085)
        box(cell, "li", strap[0], JOG_Y - 0.085, q_x + 0.085, JOG_Y + 0.085)
        box(cell, "li", strap[0], JOG_Y - 0.085, strap[1], P_CENTRE + 0.085)

        # gate of XRD and XPQB in li
        q_gate = snap(gate_x["XRD"] + LENGTH / 2)
        gate_contact(cell, q_gate, Q_PAD_Y)
        box(cell, "li", strap[0], Q_Y - 0.085, q_gate + 0.085, Q_Y + 0.085)

        # gate of XNQB, contacted low and reached in met1 over QB's riser
        self.q_far = q_far = snap(gate_x["XNQB"] + LENGTH + 0.05)
        box(cell, "poly", gate_x["XNQB"], XNQB_PAD_Y - 0.165, q_far + 0.135, XNQB_PAD_Y + 0.165)
        gate_contact(cell, q_far, XNQB_PAD_Y)
        box(cell, "li", q_far - 0.085, XNQB_PAD_Y, q_far + 0.085, Q_Y + 0.085)
        for x in (q_gate, q_far):
            mcon_pad(cell, x, Q_Y)
        box(cell, "met1", q_gate, Q_Y - 0.07, q_far, Q_Y + 0.07)

    def draw_qb(self):
        cell, nodes, gate_x = self.cell, self.nodes, self.gate_x
        qb_x, qb_gate = nodes["QB"], snap(gate_x["XNQ"] + LENGTH / 2)

        # riser from the NMOS drain, over to the PMOS drain
        box(cell, "li", qb_x - 0.085, N_CENTRE, qb_x + 0.085, P_CENTRE + 0.085)
        box(cell, "li", nodes["P_QB"], P_CENTRE - 0.085, qb_x + 0.085, P_CENTRE + 0.085)

        # Q also carries XRD's gate, so QB's run spans Q's columns to bring their wire within 10%.
        gate_contact(cell, qb_gate, QB_PAD_Y)
        for x in (qb_gate, qb_x):
            mcon_pad(cell, x, QB_Y)
        box(cell, "met1", self.strap_x, QB_Y - 0.07, self.q_far, QB_Y + 0.07)

    def draw_ports(self):
        cell, gate_x, width = self.cell, self.gate_x, self.width

        # Both pass gates are contacted the same distance left of the gate, so the two devices have the same shape.
        for name in ("XAQ", "XAQB"):
            gate = gate_x[name]
            pad = snap(gate + LENGTH / 2 - PASS_PAD)
            box(cell, "poly", pad - 0.135, TRACKS["WWL"] - 0.165, gate + LENGTH, TRACKS["WWL"] + 0.165)
            gate_contact(cell, pad, TRACKS["WWL"])
            mcon_pad(cell, pad, TRACKS["WWL"])

        # The read wordline pad sits right of its gate, 0.21 from XRD's gate.
        rwl_pad = snap(gate_x["XRW"] + RWL_PAD)
        box(cell, "poly", gate_x["XRW"], TRACKS["RWL"] - 0.165, rwl_pad + 0.135, TRACKS["RWL"] + 0.165)
        gate_contact(cell, rwl_pad, TRACKS["RWL"])
        mcon_pad(cell, rwl_pad, TRACKS["RWL"])

        # bitlines and row tracks
        for x in self.pins.values():
            contact(cell, x, N_CENTRE, along="x")
            via_stack(cell, x, N_CENTRE)
            box(cell, "met2", x - 0.07, 0, x + 0.07, ROW_HEIGHT)
        for y in TRACKS.values():
            box(cell, "met1", 0, y - 0.07, width, y + 0.07)

        # one npc band over every poly contact
        box(cell, "npc", 0, NPC_BAND[0], width, NPC_BAND[1])

    def draw_wells(self):
        cell, width = self.cell, self.width

        # Taps stop short of the edges, by the nwell's enclosure at VDD and by half the tap spacing at VSS.
        for y, implant, inset in ((0, "psdm", 0.135), (ROW_HEIGHT, "nsdm", 0.18)):
            box(cell, "tap", inset, y - TAP_HALF, width - inset, y + TAP_HALF)
            box(cell, implant, 0, y - 0.255, width, y + 0.255)
            box(cell, "li", 0, y - 0.085, width, y + 0.085)
            box(cell, "met1", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            count = int((width - 2 * inset - 0.24 - 0.17) / TAP_PITCH) + 1
            first = snap(width / 2 - (count - 1) * TAP_PITCH / 2)
            for index in range(count):
                square(cell, "licon", first + index * TAP_PITCH, y, 0.17)
                square(cell, "mcon", first + index * TAP_PITCH, y, 0.17)

        # implants and the PMOS well
        split = snap(P_TOP - WIDTH - 0.125)
        box(cell, "nsdm", 0, 0.255, width, split)
        box(cell, "psdm", 0, split, width, ROW_HEIGHT - 0.255)
        box(cell, "nwell", 0, P_TOP - WIDTH - 0.18, width, ROW_HEIGHT + TAP_HALF + 0.18)
        box(cell, "boundary", 0, 0, width, ROW_HEIGHT)
