"""Synthetic slice waveforms with known figures"""

import numpy as np

VDD = 1.2
PERIOD = 10e-9
STEP = 10e-12
BITS = 16


def edge(time, start, rise=100e-12):
    """A 0-to-1 ramp that starts at start and lasts rise."""
    return np.clip((time - start) / rise, 0.0, 1.0)


def pulse(time, start, stop, rise=100e-12):
    return edge(time, start, rise) - edge(time, stop, rise)


def slice_table(cycles, overshoots, boost=True, stored=0x5555, read_flip=0, energy_scale=1.0, q_drop=0, spikes=(), modes=None):
    """A table of a run of write ('w', data) and read ('r',) cycles, each in one 10 ns period.

    A write to another row ('o', data) drives WE and D alone, and leaves the simulated row as it is.

    Each write lifts WWL by the next overshoot (in % of VDD) for 2 ns, flips its cell nodes 3 ns after
    the edge and draws 1 mA for 1 ns from the supply. A read puts the stored word on Q, with the bits in
    read_flip inverted, and holds it until the next read, except the bits in q_drop, which fall
    0.3 ns after the falling CLK edge. The driver's gates stay between the rails, with P1 on from 0.25 ns
    to 1.25 ns and N1 off from 0.15 ns to 3.65 ns after the cycle starts (both at 50%), so they never
    conduct together. Each (offset, height) in spikes adds a 50 ps spike of height
    (in % of VDD) to the WWL of every write, offset seconds after its cycle starts. modes gives the
    (BOOST_EN, SIC_EN) levels that each cycle latches, in place of the fixed boost pins.
    """
    count = len(cycles)
    time = np.arange(0.0, count * PERIOD + 1.5e-9, STEP)
    table = {"time": time, "vdd": np.full(time.size, VDD)}
    lead = 1e-9
    clock = sum(pulse(time, lead + k * PERIOD, lead + k * PERIOD + PERIOD / 2) for k in range(count))
    table["clk"] = VDD * clock
    zero = np.zeros(time.size)
    table["we"], table["re"] = zero.copy(), zero.copy()
    table["boost_en"] = np.full(time.size, VDD if boost else 0.0)
    table["sic_en"] = np.full(time.size, VDD)
    table["wwl"], table["float"], table["idd"] = zero.copy(), zero.copy(), zero.copy()
    table["hdr_off"] = zero.copy()
    table["pg"] = np.full(time.size, VDD)
    table["ng"] = np.full(time.size, VDD)
    for name in ("kick", "tie", "pre"):
        table[name] = np.full(time.size, VDD)
    table["hdr"] = zero.copy()
    table["t2_done"] = zero.copy()
    data = np.zeros((BITS, time.size))
    nodes = np.zeros((BITS, time.size))
    outputs = np.zeros((BITS, time.size))
    lines = np.zeros((2 * BITS, time.size))
    state = stored
    for bit in range(BITS):
        nodes[bit] = VDD * (stored >> bit & 1)
    shots = iter(overshoots)

    for k, cycle in enumerate(cycles):
        start = lead + k * PERIOD
        hold = start + 0.5e-9
        window = (time >= hold - PERIOD) & (time < hold)
        if modes:
            table["boost_en"][window] = VDD * modes[k][0]
            table["sic_en"][window] = VDD * modes[k][1]
        if cycle[0] == "o":
            table["we"][window] = VDD
            for bit in range(BITS):
                data[bit][window] = VDD * (cycle[1] >> bit & 1)
        elif cycle[0] == "w":
            value = cycle[1]
            table["we"][window] = VDD
            for bit in range(BITS):
                data[bit][window] = VDD * (value >> bit & 1)
            shot = next(shots)
            table["wwl"] += VDD * pulse(time, start + 0.3e-9, start + 4e-9)
            table["wwl"] += VDD * shot / 100 * pulse(time, start + 1.5e-9, start + 3.5e-9)
            for offset, height in spikes:
                table["wwl"] += VDD * height / 100 * pulse(time, start + offset, start + offset + 20e-12, rise=10e-12)
            table["float"] += VDD * pulse(time, start + 1.2e-9, start + 3.5e-9)
            table["hdr_off"] += VDD * pulse(time, start + 1.2e-9, start + 3.5e-9)
            table["pg"] -= VDD * pulse(time, start + 0.2e-9, start + 1.2e-9)
            table["ng"] -= VDD * pulse(time, start + 0.1e-9, start + 3.6e-9)
            table["pre"] -= VDD * pulse(time, start + 0.2e-9, start + 1.2e-9)
            table["kick"] -= VDD * pulse(time, start + 1.2e-9, start + 1.6e-9)
            table["tie"] -= VDD * pulse(time, start + 1.6e-9, start + 3.5e-9)
            table["hdr"] += VDD * pulse(time, start + 1.2e-9, start + 3.5e-9)
            table["t2_done"] += VDD * pulse(time, start + 3.4e-9, start + 4.5e-9)
            table["idd"] += energy_scale * 1e-3 * pulse(time, start + 1e-9, start + 2e-9, rise=10e-12)
            for bit in range(BITS):
                one = value >> bit & 1
                line = bit if one else BITS + bit
                lines[line] += VDD * pulse(time, start + 1.4e-9, start + 4.6e-9)
                old = state >> bit & 1
                if one != old:
                    flip = edge(time, start + 3e-9, 0.4e-9)
                    nodes[bit] = nodes[bit] * (1 - flip) + VDD * one * flip
            state = value
        else:
            table["re"][window] = VDD
            word = state ^ read_flip
            for bit in range(BITS):
                outputs[bit][time >= start + 1e-9] = VDD * (word >> bit & 1)
                if q_drop >> bit & 1:
                    outputs[bit][time >= start + PERIOD / 2 + 0.3e-9] = 0.0
    for bit in range(BITS):
        table[f"d{bit}"] = data[bit]
        table[f"c{bit}"] = nodes[bit]
        table[f"cb{bit}"] = VDD - nodes[bit]
        table[f"q{bit}"] = outputs[bit]
        table[f"wbl{bit}"] = lines[bit]
        table[f"wblx{bit}"] = lines[BITS + bit]
    table["sel"] = table["we"].copy()
    for k, cycle in enumerate(cycles):
        if cycle[0] == "o":
            start = lead + k * PERIOD
            table["sel"][(time >= start + 0.5e-9 - PERIOD) & (time < start + 0.5e-9)] = 0.0
    table["wbl_data"] = lines[0] if cycles[0][0] == "w" and cycles[0][1] & 1 else lines[BITS]
    return table


def unselected_table(stored=0x5555, data=0xAAAA, bump=0.0, dip=0.0, flipped=0, swing=True):
    """One write of data on the columns of a row that is not selected and stores stored.

    WWL rises to bump and VVDD falls by dip (both in % of VDD) while the bitlines are high, and the bits
    in flipped lose their data then.
    """
    table = slice_table([("w", data)], [0], stored=stored)
    time = table["time"]
    lead = 1e-9
    table["sel"][:] = 0.0
    table["wwl"] = VDD * bump / 100 * pulse(time, lead + 1.5e-9, lead + 3.5e-9)
    table["vdd"] = np.full(time.size, VDD)
    table["vvdd"] = VDD * (1 - dip / 100 * pulse(time, lead + 1.5e-9, lead + 3.5e-9))
    for bit in range(BITS):
        one = stored >> bit & 1
        level = VDD * one * np.ones(time.size)
        if flipped >> bit & 1:
            level = np.where((time > lead + 2e-9) & (time < lead + 3e-9), VDD - level, level)
        table[f"c{bit}"] = level
        table[f"cb{bit}"] = VDD - level
        if not swing:
            table[f"wbl{bit}"][:] = 0.0
            table[f"wblx{bit}"][:] = 0.0
    return table


def cosim_table(cycles, overshoots, read_errors=0, reads_checked=3, unknown=0, read_flip=0):
    """A co-simulation run: the slice table with SEL high for this row's cycles and the controller's
    check counts on their bus pins for the whole run."""
    table = slice_table(cycles, overshoots, read_flip=read_flip)
    time = table["time"]
    lead = 1e-9
    for k, cycle in enumerate(cycles):
        if cycle[0] == "r":
            start = lead + k * PERIOD
            table["sel"][(time >= start + 0.5e-9 - PERIOD) & (time < start + 0.5e-9)] = VDD
    for bit in range(4):
        table[f"read_errors{bit}"] = np.full(time.size, VDD * (read_errors >> bit & 1))
        table[f"reads_checked{bit}"] = np.full(time.size, VDD * (reads_checked >> bit & 1))
    table["unknown"] = np.full(time.size, VDD * unknown)
    return table


def powerup_table(spurious=False, run_high=False, read_flip=0, edges=3):
    """A 20 ns supply ramp, the clock from 42 ns, an idle cycle, a write of 0xAAAA and its read.

    The supply draws 10 uA throughout and 1 mA more for 1 ns in the idle cycle. spurious adds a WWL
    pulse at 30 ns, run_high leaves the run flag high at the first edge, and the bits in read_flip
    are read inverted.
    """
    time = np.arange(0.0, 72.6e-9, STEP)
    table = {"time": time, "vdd": VDD * np.clip(time / 20e-9, 0.0, 1.0)}
    first = 42e-9
    table["clk"] = VDD * sum(pulse(time, first + k * PERIOD, first + k * PERIOD + PERIOD / 2) for k in range(edges))
    table["idd"] = 10e-6 + 1e-3 * pulse(time, first + 2e-9, first + 3e-9, rise=10e-12)
    zero = np.zeros(time.size)
    table["we"] = VDD * pulse(time, first + 1e-9, first + PERIOD + 1e-9)
    table["re"] = VDD * pulse(time, first + PERIOD + 1e-9, first + 2 * PERIOD + 1e-9)
    table["sel"] = VDD * edge(time, first + 1e-9)
    table["boost_en"] = np.full(time.size, VDD)
    table["sic_en"] = np.full(time.size, VDD)
    table["wwl"] = VDD * pulse(time, first + PERIOD + 0.3e-9, first + PERIOD + 4e-9)
    if spurious:
        table["wwl"] += VDD * pulse(time, 30e-9, 31e-9)
    table["run_flag"] = np.full(time.size, VDD if run_high else 0.0)
    table["vvdd"] = table["vdd"].copy()
    word = 0xAAAA ^ read_flip
    for bit in range(BITS):
        table[f"d{bit}"] = VDD * (0xAAAA >> bit & 1) * np.ones(time.size)
        table[f"q{bit}"] = np.where(time >= first + 2 * PERIOD + 1e-9, VDD * (word >> bit & 1), zero)
    return table


def write_table(table, path):
    """Write a table as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments="")


def array_table(read=0x5555, flips=(), selected_start=None, step=20e-12):
    """The array bench: row 5 of 16 written from 0xAAAA to 0x5555 and read back, the other rows holding
    0x5555 (even) or 0xAAAA (odd).

    WWL of row 5 is high from 2 ns to 6.75 ns and the cells of row 5 flip at 5 ns. RWL_EN is high from
    10 ns to 12 ns and Q shows read from 11 ns. Each (row, bit, start, stop) in flips inverts that cell
    from start to stop, or to the end for a stop of None. selected_start replaces row 5's start data.
    """
    time = np.arange(0.0, 13.5e-9 + step / 2, step)
    table = {"time": time, "vdd": np.full(time.size, VDD)}
    table["wwl"] = VDD * (pulse(time, 2e-9, 6.75e-9) + 0.1 * pulse(time, 4.5e-9, 6.75e-9))
    table["rwl_en"] = VDD * pulse(time, 10e-9, 12e-9)
    for bit in range(BITS):
        table[f"q{bit}"] = VDD * (read >> bit & 1) * edge(time, 11e-9)
    for row in range(16):
        word = 0x5555 if row % 2 == 0 else 0xAAAA
        if row == 5 and selected_start is not None:
            word = selected_start
        for bit in range(BITS):
            node = VDD * (word >> bit & 1) * np.ones(time.size)
            if row == 5:
                flip = edge(time, 5e-9, 0.4e-9)
                node = node * (1 - flip) + VDD * (0x5555 >> bit & 1) * flip
            table[f"c{row}_{bit}"] = node
    for row, bit, start, stop in flips:
        node = table[f"c{row}_{bit}"]
        turned = edge(time, start) - (edge(time, stop) if stop is not None else 0.0)
        table[f"c{row}_{bit}"] = node + (VDD - 2 * node) * turned
    return table
