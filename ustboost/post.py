"""Print a bench's figures from the waveforms its deck wrote"""

import os
import sys

from ustboost.array import array_figures, bitline_wire
from ustboost.figures import BENCHES as SLICE_BENCHES
from ustboost.waves import WaveError, load_table

BENCHES = dict(SLICE_BENCHES, array=array_figures)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}} [waves.txt]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"post: reading {path}", file=sys.stderr)
    try:
        figures = BENCHES[argv[1]](load_table(path))
        if argv[1] == "array":
            figures.update(bitline_wire(os.path.join(os.path.dirname(path), "cells.spice")))
    except WaveError as error:
        print(f"post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
