"""Boosted write row layout"""

import math
import os
import sys

import gdstk

from bitcell import Bitcell
from draw import BITS, DRIVER_STRAP, GLOBAL_TRACKS, PORTS_LEFT, RAIL_Y, TRACK_WIDTH, box, label, snap, tie_row
from wwl_driver import driver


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
