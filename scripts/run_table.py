#!/usr/bin/env python3
"""Run table of a sign-off run"""

import glob
import os
import re
import statistics
import sys

ITERATIONS = re.compile(r"^Total iterations = (\d+)", re.M)
TRANSIENT = re.compile(r"^Transient iterations = (\d+)", re.M)
FET = re.compile(r"sky130_fd_pr__[np]fet\w*", re.I)


class RunError(ValueError):
    """A run folder that cannot give its row of the table."""


def subcircuits(lines):
    """Each subcircuit's instance lines, and the lines outside any subcircuit."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (found[current] if current else top).append(words)
    return found, top


def joined(path):
    """The lines of a netlist with '+' continuations joined."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def count_fets(instances, found, memo):
    """Transistor instances under a list of instances, kit cells expanded.

    A kit device with m= is one instance to the simulator, so it counts once.
    """
    total = 0
    for words in instances:
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise RunError(f"instance {words[0]} names no cell")
        cell = names[-1].lower()
        if FET.fullmatch(cell):
            total += 1
        elif cell in found:
            if cell not in memo:
                memo[cell] = count_fets(found[cell], found, memo)
            total += memo[cell]
        else:
            raise RunError(f"instance {words[0]} uses {cell}, which no file of the run defines")
    return total


def transistors(folder):
    lines = joined(os.path.join(folder, "cells.spice")) + joined(os.path.join(folder, "run.sp"))
    found, top = subcircuits(lines)
    return count_fets(top, found, {})


def run_row(folder):
    """Transistors, total and transient iterations, and wall seconds of one run."""
    log_path = os.path.join(folder, "run.log")
    try:
        with open(log_path) as handle:
            log = handle.read()
    except OSError as error:
        raise RunError(f"cannot read {log_path}: {error}") from error
    total, transient = ITERATIONS.search(log), TRANSIENT.search(log)
    if not total or not transient:
        raise RunError(f"{log_path} has no iteration counts")
    seconds = os.path.getmtime(log_path) - os.path.getmtime(os.path.join(folder, "run.sp"))
    return transistors(folder), int(total.group(1)), int(transient.group(1)), seconds


def main(argv):
    if len(argv) < 2:
        print("usage: run_table.py BUILD_FOLDER [BUILD_FOLDER ...]", file=sys.stderr)
        return 2
    print("| Bench | Runs | Transistor instances | Operating-point iterations | Transient iterations "
          "| Minutes a run (mean, longest) | Core-minutes |")
    print("|---|---|---|---|---|---|---|")
    grand = 0.0
    for build in argv[1:]:
        benches = sorted(glob.glob(os.path.join(build, "spec", "*")))
        if not benches:
            print(f"run_table: no bench runs under {build}", file=sys.stderr)
            return 1
        for bench in benches:
            rows = []
            for folder in sorted(glob.glob(os.path.join(bench, "*"))):
                if os.path.isdir(folder):
                    try:
                        rows.append(run_row(folder))
                    except RunError as error:
                        print(f"run_table: {error}", file=sys.stderr)
                        return 1
            if not rows:
                continue
            counts = sorted({row[0] for row in rows})
            op = [row[1] - row[2] for row in rows]
            tran = [row[2] for row in rows]
            minutes = [row[3] / 60 for row in rows]
            grand += sum(minutes)
            count = f"{counts[0]}" if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
            print(f"| `{os.path.basename(bench)}` | {len(rows)} | {count} "
                  f"| {min(op)} to {max(op)} | {min(tran)} to {max(tran)} "
                  f"| {statistics.mean(minutes):.1f}, {max(minutes):.1f} | {sum(minutes):.0f} |")
    print(f"| all | | | | | | {grand:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
