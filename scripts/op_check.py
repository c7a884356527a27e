#!/usr/bin/env python3
"""Idle-state operating point against ngspice's own"""

import glob
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "op_check")
CORNERS = [("tt", 1.5), ("ss_cold", 1.2), ("ff_hot", 1.5), ("fs_cold", 1.2), ("sf_hot", 1.8)]
BENCHES = {
    "boost": [],
    "rw": [],
    "droop": [],
    "mc": ["--samples", "0"],
    "latch": ["--at", "skew=0.5n"],
    "modes": [],
    "unselected": [],
}
IDLE = re.compile(r"^\.include\s+benches/idle_\w+\.inc\s*$", re.M)

# two ngspice runs at a time, each on one thread
WORKERS = 2


def expand(path):
    """A deck with its bench includes written out, so that its control block can be edited."""
    lines = []
    for line in open(os.path.join(ROOT, path)):
        match = re.match(r"\.include\s+(benches/\S+)", line)
        if match and not IDLE.match(line):
            lines.extend(expand(match.group(1)))
        else:
            lines.append(line)
    return lines


def state_nodes(deck):
    """The nodes that the deck's idle-state include sets."""
    match = IDLE.search(deck)
    if not match:
        return []
    include = match.group(0).split()[1]
    text = open(os.path.join(ROOT, include)).read()
    return sorted(set(re.findall(r"v\(([^)]+)\)", text)))


def write_decks():
    """Each bench twice: with its idle state, and with the include removed."""
    decks = {}
    for bench in BENCHES:
        deck = "".join(expand(f"benches/{bench}.sp"))
        nodes = state_nodes(deck)
        saves = "".join(f".save v({node})\n" for node in nodes)
        probes = "".join(f"meas tran state_{node.replace('.', '_')} find v({node}) at=0\n" for node in nodes)
        deck = re.sub(r"^\.control\n", saves + ".control\n", deck, count=1, flags=re.M)
        deck = re.sub(r"^run\n", "run\n" + probes, deck, count=1, flags=re.M)
        for variant in ("idle", "default"):
            text = deck if variant == "idle" else IDLE.sub("* idle state left to ngspice", deck)
            path = os.path.join(OUT, variant, f"{bench}.sp")
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as handle:
                handle.write(text)
        decks[bench] = nodes
    return decks


def write_configs():
    """The project's configuration with each variant's decks."""
    text = open(os.path.join(ROOT, "signoff", "ustboost.toml")).read()
    for variant in ("idle", "default"):
        config = re.sub(r'deck = "benches/(\w+)\.sp"', rf'deck = "{OUT}/{variant}/\1.sp"', text)
        with open(os.path.join(OUT, f"{variant}.toml"), "w") as handle:
            handle.write(config)


def run(job):
    variant, bench, corner, vdd = job
    out = os.path.join(OUT, "runs", variant, f"{bench}_{corner}")
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", os.path.join(OUT, f"{variant}.toml"), bench, "--corner", corner,
               "--at", f"vdd={vdd}", "--out", out] + BENCHES[bench]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    os.makedirs(out, exist_ok=True)
    with open(out + ".log", "w") as log:
        log.write(result.stdout + result.stderr)
    # signoff shortens its summary line, so read the figures from the run's own logs
    figures = {}
    for log in glob.glob(os.path.join(out, "spec", bench, "*", "*.log")):
        for name, value in re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)\s*$", open(log).read(), re.M):
            figures[name] = float(value)
    print(f"op_check: {variant} {bench} {corner} finished with {len(figures)} figures", flush=True)
    return job, figures


def tolerance(name, vdd, figures):
    """Allowed difference of one figure: 0.1% of VDD for levels, 20 ps for times."""
    if name == "droop_pct":
        return 0.1 * 100.0 / max(figures.get("overshoot_pct", 10.0), 1.0)
    if name.endswith("_pct"):
        return 0.1
    if name.endswith("_v"):
        return 0.001 * vdd
    if name.endswith("_ns"):
        return 0.02
    if name.endswith("_pj"):
        return 0.001 * abs(figures[name])
    return 0.0


def compare(vdd, idle, default):
    """Failures, figure differences, the worst figure, and the state nodes where ngspice's own point differs."""
    failures, differences, stranded = [], [], []
    worst = ("", 0.0, 0.0)
    if not idle or not default:
        return ["a run printed no figures"], differences, stranded, worst
    for name in sorted(set(idle) | set(default)):
        if name not in idle or name not in default:
            failures.append(f"{name} printed by one run only")
        elif name.startswith("state_"):
            if 0.1 * vdd < idle[name] < 0.9 * vdd:
                failures.append(f"{name} at {idle[name]:.3f} V")
            if 0.1 * vdd < default[name] < 0.9 * vdd or (idle[name] > 0.5 * vdd) != (default[name] > 0.5 * vdd):
                stranded.append(name)
        else:
            difference = abs(idle[name] - default[name])
            allowed = tolerance(name, vdd, default)
            if allowed and difference / allowed > worst[2]:
                worst = (name, difference, difference / allowed)
            if difference > allowed:
                differences.append(f"{name} differs by {difference:.4g}")
    return failures, differences, stranded, worst


def main():
    os.chdir(ROOT)
    os.makedirs(OUT, exist_ok=True)
    nodes = write_decks()
    write_configs()
    jobs = [(variant, bench, corner, vdd) for bench in BENCHES for corner, vdd in CORNERS
            for variant in ("idle", "default")]
    print(f"op_check: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = {job: figures for job, figures in pool.map(run, jobs)}

    # one row a bench and corner
    print("| Bench | Corner | VDD | State nodes | Elsewhere in ngspice's point | Worst figure | Difference "
          "| Share of limit | Verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for bench in BENCHES:
        for corner, vdd in CORNERS:
            idle = results[("idle", bench, corner, vdd)]
            default = results[("default", bench, corner, vdd)]
            failures, differences, stranded, (name, difference, share) = compare(vdd, idle, default)

            # A figure may differ only where ngspice's own point starts a latch elsewhere
            if not stranded:
                failures += differences
            if failures:
                verdict = "; ".join(failures[:3])
            elif differences:
                verdict = "differs, with another start state in ngspice's own point"
            else:
                verdict = "match"
            failed += bool(failures)
            print(f"| {bench} | {corner} | {vdd:.2f} | {len(nodes[bench])} | {len(stranded)} | {name or '-'} | "
                  f"{difference:.3g} | {share:.0%} | {verdict} |")
    if failed:
        print(f"op_check: {failed} of {len(BENCHES) * len(CORNERS)} points differ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
