"""Boosted write row layout"""

import math
import os
import sys

import gdstk

from bitcell import TRACKS, Bitcell
from draw import BITS, ROW_HEIGHT, box, label, snap, square
from wwl_driver import driver

# label inset from the row's right end, so the point lies on the track
END_INSET = 0.07


class Row:
    """The driver at the left and 16 cells to its right, mirrored in pairs, with the port positions."""

    def __init__(self, name="boost_row"):
        self.drive, self.bit = driver(), Bitcell()
        self.cell = cell = gdstk.Cell(name)
        self.start = start = self.drive.width
        self.width = right = snap(start + BITS * self.bit.width)
        self.height = ROW_HEIGHT

        # driver and cells, odd cells mirrored about their left edge
        cell.add(gdstk.Reference(self.drive.cell, (0, 0)))
        for bit in range(BITS):
            if bit % 2 == 0:
                cell.add(gdstk.Reference(self.bit.cell, (snap(start + bit * self.bit.width), 0)))
            else:
                cell.add(gdstk.Reference(self.bit.cell, (snap(start + (bit + 1) * self.bit.width), 0),
                                         rotation=math.pi, x_reflection=True))

        # each track from its driver strap to the row's end, with one via on the strap
        for net, y in TRACKS.items():
            x, low, high = self.drive.outputs[net]
            if not low + 0.16 <= y <= high - 0.16:
                raise ValueError(f"boost_row: the {net} strap spans {low} to {high} um, not the track at {y} um")
            square(cell, "met1", x, y, 0.32, 0.26)
            square(cell, "via", x, y, 0.15)
            square(cell, "met2", x, y, 0.26, 0.32)
            box(cell, "met1", x, y - 0.07, right, y + 0.07)
        box(cell, "boundary", 0, 0, right, ROW_HEIGHT)

    def column(self, bit, net):
        """The x of one bitline."""
        offset = self.bit.pins[net]
        if bit % 2 == 0:
            return snap(self.start + bit * self.bit.width + offset)
        return snap(self.start + (bit + 1) * self.bit.width - offset)

    def inputs(self):
        """Driver inputs as (net, layer, x, y)."""
        return [(net, layer, x, y) for net, (layer, x, y) in self.drive.inputs.items()]

    def tracks(self):
        """Row tracks as (net, layer, x, y), at the row's right end."""
        return [(net, "met1", self.width - END_INSET, y) for net, y in TRACKS.items()]

    def bitlines(self):
        """Bitlines as (net, bit, layer, x), each running the row's full height."""
        return [(net, bit, "met2", self.column(bit, net)) for bit in range(BITS) for net in self.bit.pins]

    def library(self):
        library = gdstk.Library("ustboost", unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        return library


def boost_row():
    """The row with its ports labelled, as the single-row netlist names them."""
    row = Row()
    cell = row.cell
    for net, layer, x, y in row.inputs() + row.tracks():
        label(cell, net, layer, x, y)
    for net, bit, layer, x in row.bitlines():
        label(cell, f"{net}{bit}", layer, x, 0)
    label(cell, "VSS", "met1", row.width - END_INSET, 0)
    label(cell, "VDD", "met1", row.width - END_INSET, ROW_HEIGHT)
    return row


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/boost_row.gds"
    row = boost_row()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    row.library().write_gds(output)
    cell_area = row.bit.width * ROW_HEIGHT
    print(f"layout: wrote {output}")
    print(f"layout: cell {row.bit.width:.3f} x {ROW_HEIGHT:.3f} um, {cell_area:.2f} um2")
    print(f"layout: driver {row.drive.width:.3f} x {ROW_HEIGHT:.3f} um, {row.drive.width * ROW_HEIGHT:.1f} um2")
    print(f"layout: row {row.width:.3f} x {ROW_HEIGHT:.3f} um, {row.width * ROW_HEIGHT:.1f} um2")


if __name__ == "__main__":
    main()
