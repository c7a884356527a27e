"""Bench figures of the slice from its waveform tables"""

import numpy as np

from ustboost.waves import (WaveError, count_pulses, crossings, energy, first_crossing, peak,
                            settle_time, signal, value_at, window)

BITS = 16
PERIOD = 10e-9

# Driver gates in the boost bench: P1, N1, the kick and tie gates, the predriver and the header
DRIVER_GATES = ("pg", "ng", "kick", "tie", "pre", "hdr")

# Write-time chain at ss, -40 C, 1.20 V, in ns
SEGMENT_BUDGET = {
    "clk_to_p1_gate": 0.8,
    "wwl_rise": 0.8,
    "replica_and_code": 0.6,
    "float_to_p1": 0.4,
    "t2": 1.4,
    "restore": 0.4,
    "wwl_fall_and_cells": 0.6,
}


def supply(table):
    """The core supply of the run, which must be steady."""
    vdd = signal(table, "vdd")
    level = float(np.median(vdd))
    if level <= 0 or np.ptp(vdd) > 0.02 * level:
        raise WaveError("the core supply is not a steady positive level")
    return level


def high(table, name, when, vdd):
    """Logic level of a pin at one time, failing on a level between the rails."""
    level = value_at(table["time"], signal(table, name), when)
    if 0.3 * vdd < level < 0.7 * vdd:
        raise WaveError(f"{name} is at {level:.3f} V at {when:.4g} s, between the rails")
    return level > 0.5 * vdd


def word(table, prefix, when, vdd):
    """A 16-bit word from pins prefix0 to prefix15 at one time."""
    return sum(1 << bit for bit in range(BITS) if high(table, f"{prefix}{bit}", when, vdd))


def cycles(table, vdd):
    """Each rising CLK edge with its window, the latched cycle kind and data."""
    time = table["time"]
    clock = signal(table, "clk")
    edges = list(crossings(time, clock, 0.5 * vdd, 1))
    if not edges:
        raise WaveError("no rising CLK edge")
    found = []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else edge + PERIOD
        if end > time[-1]:
            raise WaveError(f"the waveform ends inside the cycle that starts at {edge:.4g} s")
        found.append({
            "edge": edge,
            "end": end,
            "write": high(table, "we", edge, vdd),
            "read": high(table, "re", edge, vdd),
            "data": word(table, "d", edge, vdd),
            "boost": high(table, "boost_en", edge, vdd) and high(table, "sic_en", edge, vdd),
        })
    return found


def data_bitline(cycle, bit):
    """The bitline that rises for the written value of one bit."""
    return f"wbl{bit}" if cycle["data"] >> bit & 1 else f"wblx{bit}"


def boost_window(table, cycle, vdd, end_name, end_direction, bits=range(BITS), boosted=True):
    """From the first data bitline of bits at 50% to the restore signal's 50% crossing.

    The restore couples N1's gate edge into the floating WWL, so the boost is read only up to the
    restore and the glitch after it is kept out of the overshoot. A write that is not boosted has
    no float, so its window runs from the clock edge, while its weak bitline may still be rising.
    """
    time = table["time"]
    rises = []
    for bit in bits:
        found = crossings(time, signal(table, data_bitline(cycle, bit)), 0.5 * vdd, 1)
        rises += [when for when in found if cycle["edge"] < when < cycle["end"]]
    if not rises:
        raise WaveError(f"no data bitline rises in the write at {cycle['edge']:.4g} s")
    stop = first_crossing(time, signal(table, end_name), 0.5 * vdd, end_direction, cycle["edge"], cycle["end"])
    if not boosted:
        return cycle["edge"], stop
    start = min(rises)
    if start >= stop:
        raise WaveError(f"the restore comes before the first data bitline rises in the write at {cycle['edge']:.4g} s")
    return start, stop


def overshoot_pct(table, cycle, vdd, end_name, end_direction, bits=range(BITS)):
    """Highest WWL above VDD while the boost acts, the whole-cycle peak, and the restore glitch.

    Returns the plateau overshoot in % of VDD, the cycle's highest WWL in V, and the glitch (highest
    WWL after the restore less the WWL at the restore) in % of VDD.
    """
    time, wwl = table["time"], signal(table, "wwl")
    start, stop = boost_window(table, cycle, vdd, end_name, end_direction, bits, cycle["boost"])
    plateau = peak(time, wwl, start, stop)
    top = peak(time, wwl, cycle["edge"], cycle["end"])
    at_stop = value_at(time, wwl, stop)
    glitch = max(peak(time, wwl, stop, cycle["end"]), at_stop) - at_stop
    return 100.0 * (plateau - vdd) / vdd, top, 100.0 * glitch / vdd


def read_errors(table, found, index, written, vdd):
    """Wrong bits of Q at the falling edge of a read, and bits lost before the next read."""
    if written is None:
        raise WaveError("a read comes before any write, so its data is unknown")
    time = table["time"]
    cycle = found[index]
    sample = first_crossing(time, signal(table, "clk"), 0.5 * vdd, -1, cycle["edge"], cycle["end"])
    later_reads = [other["edge"] for other in found[index + 1:] if other["read"]]
    until = later_reads[0] if later_reads else time[-1]
    held = (time > sample) & (time < until)
    wrong = lost = 0
    for bit in range(BITS):
        output = signal(table, f"q{bit}")
        level = value_at(time, output, sample)
        expected = bool(written >> bit & 1)
        if 0.1 * vdd < level < 0.9 * vdd or (level > 0.5 * vdd) != expected:
            wrong += 1

        # Q must hold the read data from the falling edge until the next read
        elif np.any((output[held] > 0.5 * vdd) != expected):
            lost += 1
    return wrong, lost


def mode_name(table, cycle, vdd):
    """The mode that a write latches from BOOST_EN and SIC_EN."""
    boost = high(table, "boost_en", cycle["edge"], vdd)
    collapse = high(table, "sic_en", cycle["edge"], vdd)
    if collapse:
        return "boost" if boost else "collapse"
    return "reserved" if boost else "off"


def rw_figures(table):
    """Errors, energy and the per-write pulse checks of the write and read-back bench."""
    vdd = supply(table)
    time = table["time"]
    wwl = signal(table, "wwl")
    float_net = signal(table, "float")
    header_off = signal(table, "hdr_off")
    current = signal(table, "idd")
    voltage = signal(table, "vdd")
    figures = {}
    errors = lost_total = 0
    written = None
    energies, peaks, overshoots = [], [], []
    write_number = read_number = 0

    found = cycles(table, vdd)
    for index, cycle in enumerate(found):
        if cycle["write"] and cycle["read"]:
            raise WaveError(f"WE and RE are both high at {cycle['edge']:.4g} s")
        if cycle["write"]:
            write_number += 1
            label = f"write{write_number}"
            written = cycle["data"]
            figures[f"{label}_wwl_pulses"] = count_pulses(time, wwl, 0.5 * vdd, cycle["edge"], cycle["end"])
            figures[f"{label}_float_pulses"] = count_pulses(time, float_net, 0.5 * vdd, cycle["edge"], cycle["end"])
            figures[f"{label}_hdr_off_pulses"] = count_pulses(time, header_off, 0.25 * vdd, cycle["edge"], cycle["end"])
            fall = first_crossing(time, signal(table, data_bitline(cycle, 0)), 0.5 * vdd, -1,
                                  cycle["edge"], cycle["end"])
            figures[f"{label}_wwl_at_wbl_fall_pct"] = 100.0 * value_at(time, wwl, fall) / vdd
            spent = energy(time, voltage, current, cycle["edge"], cycle["end"])
            figures[f"{label}_energy_pj"] = spent * 1e12
            energies.append(spent * 1e12)
            # the bench saves bit 0's bitlines alone
            over, top, _ = overshoot_pct(table, cycle, vdd, "hdr_off", -1, bits=(0,))
            overshoots.append(over)
            peaks.append(top)
        elif cycle["read"]:
            read_number += 1
            wrong, lost = read_errors(table, found, index, written, vdd)
            figures[f"read{read_number}_errors"] = wrong
            figures[f"read{read_number}_lost_bits"] = lost
            errors += wrong + lost
            lost_total += lost

    if write_number == 0 or read_number == 0:
        raise WaveError("the bench needs at least one write and one read")
    figures["errors"] = errors
    figures["lost_bits"] = lost_total
    figures["write_energy_pj"] = max(energies)
    figures["wwl_peak_v"] = max(peaks)
    figures["overshoot_pct"] = min(overshoots)
    return figures


def node_settle(table, name, final_high, vdd, after, before):
    """When a storage node last enters 10% of the rail it ends at."""
    band = (0.9 * vdd, 2.0 * vdd) if final_high else (-vdd, 0.1 * vdd)
    return settle_time(table["time"], signal(table, name), band[0], band[1], after, before)


def write_time(table, cycle, vdd):
    """Clock edge to both nodes of every cell at 90% of their swing, with WWL back low."""
    last = settle_time(table["time"], signal(table, "wwl"), -vdd, 0.1 * vdd, cycle["edge"], cycle["end"])
    for bit in range(BITS):
        value = bool(cycle["data"] >> bit & 1)
        last = max(last, node_settle(table, f"c{bit}", value, vdd, cycle["edge"], cycle["end"]))
        last = max(last, node_settle(table, f"cb{bit}", not value, vdd, cycle["edge"], cycle["end"]))
    return last - cycle["edge"], last


def segments(table, cycle, vdd, end):
    """The write-time chain of a boosted write, in ns, ending at the write time."""
    time = table["time"]
    start, stop = cycle["edge"], cycle["end"]
    gate = signal(table, "pg")
    pull_down = signal(table, "ng")
    p1_on = first_crossing(time, gate, 0.5 * vdd, -1, start, stop)
    wwl_up = first_crossing(time, signal(table, "wwl"), 0.9 * vdd, 1, start, stop)
    float_up = first_crossing(time, signal(table, "float"), 0.5 * vdd, 1, start, stop)
    p1_off = first_crossing(time, gate, 0.9 * vdd, 1, float_up, stop)
    t2_done = first_crossing(time, signal(table, "t2_done"), 0.5 * vdd, 1, p1_off, stop)
    n1_on = first_crossing(time, pull_down, 0.5 * vdd, 1, t2_done, stop)
    marks = [start, p1_on, wwl_up, float_up, p1_off, t2_done, n1_on, end]
    values = {name: 1e9 * (marks[index + 1] - marks[index]) for index, name in enumerate(SEGMENT_BUDGET)}

    rises = [first_crossing(time, signal(table, data_bitline(cycle, bit)), 0.1 * vdd, 1, float_up, stop)
             for bit in range(BITS)]
    values["p1_gate_to_wbl_skew"] = 1e9 * (min(rises) - p1_off)
    return values


def overlap_time(time, low_side, high_side, level, after, before):
    """Time inside the window with low_side below level while high_side is above it."""
    inside = (time > after) & (time < before)
    marks = [after, before, *time[inside]]
    for values in (low_side, high_side):
        for direction in (1, -1):
            marks += [when for when in crossings(time, values, level, direction) if after < when < before]
    marks = np.unique(marks)

    # Judge each span at its midpoint. Both sides are linear between two marks and cross level at none.
    middle = 0.5 * (marks[1:] + marks[:-1])
    both = (np.interp(middle, time, low_side) < level) & (np.interp(middle, time, high_side) > level)
    return float(np.sum(np.diff(marks)[both]))


def boost_figures(table):
    """Overshoot, peak, write time and its chain over the bench's writes, with P1 and N1's overlap
    and the highest gate voltage of the driver."""
    vdd = supply(table)
    time = table["time"]
    names = ["aaaa", "ffff", "0000", "0000_again"]
    writes = [cycle for cycle in cycles(table, vdd) if cycle["write"]]
    if len(writes) != len(names):
        raise WaveError(f"the boost bench needs {len(names)} writes, found {len(writes)}")
    gates = {name: signal(table, name) for name in DRIVER_GATES}
    figures = {}
    overshoots, peaks, glitches, times, overlaps = [], [], [], [], []
    worst_chain = None
    for name, cycle in zip(names, writes):
        overlap = overlap_time(time, gates["pg"], gates["ng"], 0.5 * vdd, cycle["edge"], cycle["end"])
        figures[f"p1_n1_overlap_{name}_ns"] = overlap * 1e9
        overlaps.append(overlap)
        over, top, glitch = overshoot_pct(table, cycle, vdd, "t2_done", 1)
        figures[f"overshoot_{name}_pct"] = over
        figures[f"glitch_{name}_pct"] = glitch
        overshoots.append(over)
        peaks.append(top)
        glitches.append(glitch)
        elapsed, end = write_time(table, cycle, vdd)
        figures[f"write_time_{name}_ns"] = elapsed * 1e9
        if cycle["boost"] and (not times or elapsed > max(times)):
            worst_chain = segments(table, cycle, vdd, end)
        times.append(elapsed)
    figures["overshoot_pct"] = min(overshoots)
    figures["peak_v"] = max(peaks)
    figures["restore_glitch_pct"] = max(glitches)
    figures["write_time_ns"] = max(times) * 1e9
    figures["p1_n1_overlap_ns"] = max(overlaps) * 1e9
    figures["gate_peak_v"] = max(float(np.max(values)) for values in gates.values())
    if worst_chain:
        for name, value in worst_chain.items():
            figures[f"{name}_ns"] = value
    return figures


def modes_figures(table):
    """Read-back errors and the WWL pulse of each write, by the mode it was written in."""
    vdd = supply(table)
    time = table["time"]
    wwl = signal(table, "wwl")
    found = cycles(table, vdd)
    figures = {}
    written = mode = None
    for index, cycle in enumerate(found):
        if cycle["write"] and cycle["read"]:
            raise WaveError(f"WE and RE are both high at {cycle['edge']:.4g} s")
        if cycle["write"]:
            written, mode = cycle["data"], mode_name(table, cycle, vdd)
            if f"{mode}_errors" in figures:
                raise WaveError(f"the bench writes twice in mode {mode}")
            rise = first_crossing(time, wwl, 0.5 * vdd, 1, cycle["edge"], cycle["end"])
            fall = first_crossing(time, wwl, 0.5 * vdd, -1, rise, cycle["end"])
            figures[f"{mode}_wwl_pulses"] = count_pulses(time, wwl, 0.5 * vdd, cycle["edge"], cycle["end"])
            figures[f"{mode}_wwl_pulse_ns"] = 1e9 * (fall - rise)
            figures[f"{mode}_errors"] = None
        elif cycle["read"]:
            if mode is None or figures[f"{mode}_errors"] is not None:
                raise WaveError(f"the read at {cycle['edge']:.4g} s follows no write of its own")
            wrong, lost = read_errors(table, found, index, written, vdd)
            figures[f"{mode}_errors"] = wrong + lost
    missing = [name for name, value in figures.items() if value is None]
    if missing or not figures:
        raise WaveError("every write of the modes bench needs a read-back")
    return figures


def unselected_figures(table):
    """Bits of an unselected row disturbed by a write on its columns, its WWL bump and VVDD dip."""
    vdd = supply(table)
    time = table["time"]
    found = cycles(table, vdd)
    if len(found) != 1 or not found[0]["write"]:
        raise WaveError("the unselected bench needs one write cycle")
    cycle = found[0]
    if high(table, "sel", cycle["edge"], vdd):
        raise WaveError("SEL is high at the edge, so the row is selected")

    # the columns must really swing, or the row is never disturbed
    swung = 0
    for bit in range(BITS):
        rising = [when for when in crossings(time, signal(table, data_bitline(cycle, bit)), 0.5 * vdd, 1)
                  if cycle["edge"] < when < cycle["end"]]
        swung += bool(rising)
    if swung < BITS:
        raise WaveError(f"only {swung} of {BITS} data bitlines rise in the write")

    start = time >= cycle["edge"]
    disturbed = 0
    for bit in range(BITS):
        node, other = signal(table, f"c{bit}")[start], signal(table, f"cb{bit}")[start]
        if np.any((node > other) != (node[0] > other[0])):
            disturbed += 1
    return {
        "disturbed_bits": disturbed,
        "wwl_bump_pct": 100.0 * peak(time, signal(table, "wwl"), cycle["edge"], cycle["end"]) / vdd,
        "vvdd_dip_pct": 100.0 * (vdd - float(np.min(window(time, signal(table, "vvdd"), cycle["edge"], cycle["end"])[1]))) / vdd,
    }


def core_figures(table):
    """Overshoot of the row alone while its bench holds the float, and the whole-run peak."""
    vdd = supply(table)
    time, wwl = table["time"], signal(table, "wwl")
    start = first_crossing(time, signal(table, "wbl_data"), 0.5 * vdd, 1)
    stop = first_crossing(time, signal(table, "float"), 0.5 * vdd, -1, start)
    plateau = peak(time, wwl, start, stop)
    return {"overshoot_pct": 100.0 * (plateau - vdd) / vdd, "peak_v": float(np.max(wwl))}


def droop_figures(table):
    """Droop of the floating WWL over 10 ns after its peak."""
    vdd = supply(table)
    time = table["time"]
    wwl = signal(table, "wwl")
    float_net = signal(table, "float")
    float_up = first_crossing(time, float_net, 0.5 * vdd, 1)
    rise = first_crossing(time, signal(table, "wbl_data"), 0.5 * vdd, 1, float_up)
    times = time[(time >= rise) & (time <= rise + 1e-9)]
    if times.size == 0:
        raise WaveError("no samples in the nanosecond after the bitline rise")
    top_index = int(np.argmax(np.interp(times, time, wwl)))
    top_time = float(times[top_index])
    top = value_at(time, wwl, top_time)
    later = top_time + 10e-9
    if value_at(time, float_net, later) < 0.5 * vdd:
        raise WaveError("FLOAT falls before 10 ns after the WWL peak")
    if top <= vdd:
        raise WaveError("the WWL does not rise above VDD")
    return {
        "overshoot_pct": 100.0 * (top - vdd) / vdd,
        "droop_pct": 100.0 * (top - value_at(time, wwl, later)) / (top - vdd),
    }


def unwritten_bits(table, cycle, vdd):
    """Bits whose cell nodes do not hold the written data at the end of the cycle."""
    failed = []
    for bit in range(BITS):
        one = bool(cycle["data"] >> bit & 1)
        node = value_at(table["time"], signal(table, f"c{bit}"), cycle["end"])
        other = value_at(table["time"], signal(table, f"cb{bit}"), cycle["end"])
        written = node > 0.9 * vdd and other < 0.1 * vdd if one else node < 0.1 * vdd and other > 0.9 * vdd
        if not written:
            failed.append(bit)
    return failed


def only_write(table, vdd, bench):
    """The single write cycle of a one-write bench."""
    writes = [cycle for cycle in cycles(table, vdd) if cycle["write"]]
    if len(writes) != 1:
        raise WaveError(f"the {bench} bench needs one write, found {len(writes)}")
    return writes[0]


def mc_figures(table):
    """Failed bits and the worst split at restore of one boosted write."""
    vdd = supply(table)
    time = table["time"]
    cycle = only_write(table, vdd, "mismatch")
    restore = first_crossing(time, signal(table, "wwl"), 0.5 * vdd, -1, cycle["edge"], cycle["end"])
    splits = []
    for bit in range(BITS):
        one = bool(cycle["data"] >> bit & 1)
        rising, falling = (f"c{bit}", f"cb{bit}") if one else (f"cb{bit}", f"c{bit}")
        split = value_at(time, signal(table, rising), restore) - value_at(time, signal(table, falling), restore)
        splits.append(100.0 * split / vdd)
    return {"failed_bits": len(unwritten_bits(table, cycle, vdd)), "worst_flip_pct": min(splits)}


def single_change(table, name, vdd):
    """Time and direction (+1 or -1) of the one crossing of mid-rail by an input."""
    time, value = table["time"], signal(table, name)
    changes = [(when, 1) for when in crossings(time, value, 0.5 * vdd, 1)]
    changes += [(when, -1) for when in crossings(time, value, 0.5 * vdd, -1)]
    if len(changes) != 1:
        raise WaveError(f"{name} must change exactly once, it changes {len(changes)} times")
    return changes[0]


def latch_figures(table):
    """Bits lost in one write whose inputs turn over close to the clock edge, by data direction.

    Each skew is the time from the CLK pin to an input pin at mid-rail, negative before the edge.
    """
    vdd = supply(table)
    time = table["time"]
    cycle = only_write(table, vdd, "latch")
    failed = unwritten_bits(table, cycle, vdd)
    figures = {"failed_bits": len(failed)}
    skews = {1: [], -1: []}
    lost = {1: 0, -1: 0}
    for bit in range(BITS):
        when, direction = single_change(table, f"d{bit}", vdd)
        skews[direction].append(when - cycle["edge"])
        lost[direction] += bit in failed
    for direction, label in ((1, "rise"), (-1, "fall")):
        if not skews[direction]:
            raise WaveError(f"no data input has a {label} edge")

        # the input closest to the edge sets the margin on either side
        figures[f"{label}_skew_ns"] = min(skews[direction], key=abs) * 1e9
        figures[f"{label}_failed_bits"] = lost[direction]
    for name in ("we", "sel"):
        figures[f"{name}_skew_ns"] = (single_change(table, name, vdd)[0] - cycle["edge"]) * 1e9
    figures["wwl_pulses"] = count_pulses(time, signal(table, "wwl"), 0.5 * vdd, cycle["edge"], cycle["end"])
    return figures


def bus(table, prefix, width, when, vdd):
    """An unsigned number from pins prefix{width-1} to prefix0 at one time."""
    return sum(1 << bit for bit in range(width) if high(table, f"{prefix}{bit}", when, vdd))


def cosim_figures(table):
    """Read-back errors of the slice driven by the controller, at its pins and in the logic.

    Q is read at the slice pins at the falling edge of each read, against the last word written
    while this row was selected, and the controller's own check of its captured data is read from
    its error count at the end of the run.
    """
    vdd = supply(table)
    time = table["time"]
    found = cycles(table, vdd)
    figures = {}
    written = None
    errors = lost_total = 0
    selected_writes = other_writes = reads = 0
    overshoots = []

    for index, cycle in enumerate(found):
        selected = high(table, "sel", cycle["edge"], vdd)
        if cycle["write"] and cycle["read"]:
            raise WaveError(f"WE and RE are both high at {cycle['edge']:.4g} s")
        if cycle["write"] and selected:
            selected_writes += 1
            written = cycle["data"]
            over, _, _ = overshoot_pct(table, cycle, vdd, "hdr_off", -1, bits=(0,))
            figures[f"write{selected_writes}_overshoot_pct"] = over
            overshoots.append(over)
        elif cycle["write"]:
            other_writes += 1
        elif cycle["read"]:
            if not selected:
                raise WaveError(f"a read at {cycle['edge']:.4g} s does not select the simulated row")
            reads += 1
            wrong, lost = read_errors(table, found, index, written, vdd)
            figures[f"read{reads}_errors"] = wrong
            figures[f"read{reads}_lost_bits"] = lost
            errors += wrong + lost
            lost_total += lost

    # Read the controller's own check at the end of the run
    end = time[-1]
    logic_errors = bus(table, "read_errors", 4, end, vdd)
    checked = bus(table, "reads_checked", 4, end, vdd)
    unknown = int(high(table, "unknown", end, vdd))
    if (selected_writes, other_writes, reads) != (3, 1, 3):
        raise WaveError(f"the slice saw {selected_writes} writes to its row, {other_writes} to another "
                        f"and {reads} reads, against 3, 1 and 3")
    figures["pin_errors"] = errors
    figures["lost_bits"] = lost_total
    figures["logic_errors"] = logic_errors
    figures["logic_reads_checked"] = checked
    figures["unknown_pins"] = unknown
    figures["errors"] = errors + logic_errors + unknown + abs(reads - checked)
    figures["overshoot_pct"] = min(overshoots)
    return figures


def powerup_figures(table):
    """Spurious sequences through a supply ramp, and the first write and read after it.

    The clock stays low until after the ramp, then gives an idle cycle, a write and a read.
    """
    time = table["time"]
    voltage = signal(table, "vdd")
    vdd = float(voltage[-1])
    if vdd <= 0 or np.ptp(voltage[time > time[-1] - 30e-9]) > 0.02 * vdd:
        raise WaveError("the supply is not steady after its ramp")
    edges = list(crossings(time, signal(table, "clk"), 0.5 * vdd, 1))
    if len(edges) != 3:
        raise WaveError(f"the power-up bench needs three clock edges, found {len(edges)}")
    idle, write, read = edges
    if time[-1] < read + PERIOD:
        raise WaveError("the waveform ends inside the read cycle")

    found = cycles(table, vdd)
    if found[0]["write"] or found[0]["read"] or not found[1]["write"] or not found[2]["read"]:
        raise WaveError("the power-up bench needs an idle cycle, a write and a read")
    wrong, lost = read_errors(table, found, 2, found[1]["data"], vdd)

    return {
        "errors": wrong + lost,
        "wwl_pulses_before_write": count_pulses(time, signal(table, "wwl"), 0.5 * vdd, time[0], write),
        "run_flag_at_first_edge_pct": 100.0 * value_at(time, signal(table, "run_flag"), idle) / vdd,
    }


def codes_figures(table):
    """The write and read-back figures, and how long before the next edge each write is fully over.

    A write is over once the run flag and every delay output (T1_DONE, T2_DONE, T2_END) are back
    below 10% of VDD. The margin is from that time to the next rising CLK edge.
    """
    figures = rw_figures(table)
    vdd = supply(table)
    time = table["time"]
    margins = []
    writes = [cycle for cycle in cycles(table, vdd) if cycle["write"]]
    for number, cycle in enumerate(writes, start=1):
        over = cycle["edge"]
        for name in ("run_flag", "t1_done", "t2_done", "t2_end"):
            values = signal(table, name)
            inside = (time > cycle["edge"]) & (time < cycle["end"])
            high_times = time[inside & (values >= 0.1 * vdd)]
            if high_times.size == 0:
                raise WaveError(f"{name} never rises in the write at {cycle['edge']:.4g} s")
            if values[inside][-1] >= 0.1 * vdd:
                raise WaveError(f"{name} is still high at the edge after the write at {cycle['edge']:.4g} s")
            over = max(over, float(high_times[-1]))
        figures[f"write{number}_over_ns"] = (over - cycle["edge"]) * 1e9
        margins.append(cycle["end"] - over)
    figures["end_margin_ns"] = min(margins) * 1e9
    return figures


def idle_figures(table):
    """Supply current with the clock stopped and with the clock running and no access.

    The standby current is the mean over the 10 ns before the first edge, which comes 60 ns after
    the idle-state start, and the clocked idle current the mean over the two idle cycles. No WWL
    pulse may come in either.
    """
    vdd = supply(table)
    time = table["time"]
    voltage, current = signal(table, "vdd"), signal(table, "idd")
    edges = list(crossings(time, signal(table, "clk"), 0.5 * vdd, 1))
    if len(edges) != 2:
        raise WaveError(f"the idle bench needs two clock edges, found {len(edges)}")
    end = edges[-1] + PERIOD
    if time[-1] < end:
        raise WaveError("the waveform ends inside the last idle cycle")
    return {
        "standby_current_ua": 1e6 * energy(time, voltage, current, edges[0] - 10e-9, edges[0]) / vdd / 10e-9,
        "idle_cycle_current_ua": 1e6 * energy(time, voltage, current, edges[0], end) / vdd / (end - edges[0]),
        "wwl_pulses": count_pulses(time, signal(table, "wwl"), 0.5 * vdd, time[0], end),
    }


BENCHES = {"rw": rw_figures, "boost": boost_figures, "droop": droop_figures, "mc": mc_figures,
           "latch": latch_figures, "modes": modes_figures, "unselected": unselected_figures,
           "core": core_figures, "powerup": powerup_figures,
           "codes": codes_figures, "idle": idle_figures}
