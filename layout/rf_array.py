"""Register-file array layout"""

import os
import sys

import gdstk

from boost_row import Row
from draw import BITS, RAIL_WIDTH, ROW_HEIGHT, box, label, snap, square

ROWS = 16

# supply spines right of the rows, VSS first, each fed from every rail of its net
SPINE_GAP = 0.6
SPINE_PITCH = 0.6
SPINE_WIDTH = 0.3


def row_y(row, y):
    """Height in the array of a height in one row; odd rows are mirrored about their VDD rail."""
    return snap(row * ROW_HEIGHT + y if row % 2 == 0 else (row + 1) * ROW_HEIGHT - y)


def rf_array():
    """Sixteen rows stacked in mirrored pairs, sharing their rails, with every port labelled."""
    row = Row()
    top = gdstk.Cell("rf_array")
    height = ROWS * ROW_HEIGHT

    # rows, odd ones mirrored onto the VDD rail of the row below
    for index in range(ROWS):
        if index % 2 == 0:
            top.add(gdstk.Reference(row.cell, (0, index * ROW_HEIGHT)))
        else:
            top.add(gdstk.Reference(row.cell, (0, (index + 1) * ROW_HEIGHT), x_reflection=True))

    # join the rails of each supply on its own met2 spine
    spines = {"VSS": snap(row.width + SPINE_GAP), "VDD": snap(row.width + SPINE_GAP + SPINE_PITCH)}
    for net, x in spines.items():
        first = 0 if net == "VSS" else 1
        rails = [rail * ROW_HEIGHT for rail in range(first, ROWS + 1, 2)]
        box(top, "met2", x - SPINE_WIDTH / 2, rails[0] - RAIL_WIDTH / 2, x + SPINE_WIDTH / 2,
            rails[-1] + RAIL_WIDTH / 2)
        for y in rails:
            box(top, "met1", row.width, y - RAIL_WIDTH / 2, x + SPINE_WIDTH / 2, y + RAIL_WIDTH / 2)
            square(top, "via", x, y, 0.15)
        label(top, net, "met2", x, rails[0])
    right = snap(spines["VDD"] + SPINE_WIDTH / 2)

    # ports of each row, and each bitline once at the bottom edge
    for index in range(ROWS):
        for net, layer, x, y in row.inputs() + row.tracks():
            label(top, f"{net}{index}", layer, x, row_y(index, y))
    for net, bit, layer, x in row.bitlines():
        label(top, f"{net}{bit}", layer, x, 0)

    box(top, "boundary", 0, 0, right, height)
    library = gdstk.Library("ustboost", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library, row, right, height


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rf_array.gds"
    library, row, right, height = rf_array()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    bits = ROWS * BITS
    print(f"layout: wrote {output}")
    print(f"layout: array {right:.3f} x {height:.3f} um, {right * height:.1f} um2, "
          f"{right * height / bits:.2f} um2 a bit over {bits} bits")


if __name__ == "__main__":
    main()
