#!/usr/bin/env python3
"""Plot of the first boosted write of a boost bench run"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ustboost.figures import supply  # noqa: E402
from ustboost.waves import crossings, load_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_write.py waves.txt plot.png", file=sys.stderr)
        return 2
    print(f"plot: reading {argv[1]}")
    table = load_table(argv[1])
    vdd = supply(table)
    time = table["time"]
    edge = crossings(time, table["clk"], 0.5 * vdd, 1)[0]
    keep = (time >= edge - 0.5e-9) & (time <= edge + 7e-9)
    shown = (time[keep] - edge) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.plot(shown, table["wwl"][keep], label="WWL", color="tab:red", linewidth=1.6)
    top.plot(shown, table["pg"][keep], label="P1 gate", color="tab:gray", linewidth=0.9)
    top.plot(shown, table["wbl0"][keep], label="WBL0", color="tab:blue", linewidth=0.9)
    top.plot(shown, table["wblx0"][keep], label="WBLX0", color="tab:cyan", linewidth=0.9)
    top.axhline(vdd, color="black", linewidth=0.5, linestyle=":")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Boosted write of 0xAAAA over 0x5555 at VDD = {vdd:.2f} V")

    bottom.plot(shown, table["c0"][keep], color="tab:green", label="bit 0 Q")
    bottom.plot(shown, table["cb0"][keep], color="tab:purple", label="bit 0 QB")
    bottom.plot(shown, table["vvdd"][keep], color="tab:orange", linestyle="--", label="VVDD")
    bottom.set_xlabel("time after CLK (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8, ncol=2)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.set_xlim(np.min(shown), np.max(shown))

    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    print(f"plot: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
