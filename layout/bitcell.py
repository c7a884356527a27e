"""8T bit cell layout"""

import gdstk

from draw import (GLOBAL_TRACKS, N_BOTTOM, RAIL_Y, SLOT_MARGIN, WWL_Y, box, mos, nfet, pfet, poly_contact, snap,
                  square, tie_row, via_stack)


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
