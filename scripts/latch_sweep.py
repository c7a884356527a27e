#!/usr/bin/env python3
"""Input setup and hold sweep of the slice"""

import glob
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ustboost.figures import latch_figures  # noqa: E402
from ustboost.waves import WaveError, load_table  # noqa: E402

# Source skews in ns: positive turns the inputs over after the edge, negative brings them in before it
POINTS = [
    ("ss_cold", 1.2, [-0.3, -0.25, -0.2, -0.15, -0.1, 0.1, 0.2, 0.4]),
    ("tt", 1.5, [-0.3, -0.1, 0.1, 0.125, 0.15, 0.175, 0.2, 0.4]),
    ("ff_hot", 1.8, [-0.3, -0.1, 0.1, 0.125, 0.15, 0.175, 0.2, 0.4]),
]
OUT = "build/latch"


def run(point):
    corner, vdd, skew = point
    name = f"{corner}_{skew:+.3f}"
    out = os.path.join(OUT, name)
    command = ["signoff", "sim", "signoff/ustboost.toml", "latch", "--corner", corner,
               "--at", f"vdd={vdd}", "--at", f"skew={skew}n", "--out", out]
    with open(out + ".log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    print(f"latch: {name} finished", flush=True)
    found = glob.glob(os.path.join(out, "spec", "latch", "*", "waves.txt"))
    if len(found) != 1:
        return point, None, f"no waveform, see {out}.log"
    try:
        return point, latch_figures(load_table(found[0])), ""
    except WaveError as error:
        return point, None, str(error)


def main():
    os.makedirs(OUT, exist_ok=True)
    points = [(corner, vdd, skew) for corner, vdd, skews in POINTS for skew in skews]
    print(f"latch: {len(points)} runs")
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        results = list(pool.map(run, points))

    # one row a run, skews at the pins
    print("| Corner | VDD | Source skew (ns) | Rising D (ns) | Falling D (ns) | WE (ns) | SEL (ns) "
          "| Rising bits lost | Falling bits lost | WWL pulses |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    missing = 0
    for (corner, vdd, skew), figures, reason in results:
        if figures is None:
            missing += 1
            print(f"| {corner} | {vdd:.2f} | {skew:+.3f} | no value: {reason} |")
            continue
        print(f"| {corner} | {vdd:.2f} | {skew:+.3f} | {figures['rise_skew_ns']:+.3f} | "
              f"{figures['fall_skew_ns']:+.3f} | {figures['we_skew_ns']:+.3f} | {figures['sel_skew_ns']:+.3f} | "
              f"{figures['rise_failed_bits']} | {figures['fall_failed_bits']} | {figures['wwl_pulses']} |")
    if missing:
        print(f"latch: {missing} runs gave no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
