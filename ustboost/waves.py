"""Waveform tables and edge measurements"""

import math

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that cannot give the figure asked for."""


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveError(f"{path} repeats a column name")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number} has {len(fields)} columns, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path} line {number} is not numeric") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    table = {name: data[:, column] for column, name in enumerate(names)}
    if "time" not in table:
        raise WaveError(f"{path} has no time column")
    if np.any(np.diff(table["time"]) <= 0):
        raise WaveError(f"{path} has a time column that does not increase")
    return table


def signal(table, name):
    """Return one column, failing on a name the table does not hold."""
    key = name.lower()
    if key not in table:
        raise WaveError(f"no signal {name} in the waveform table")
    return table[key]


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise WaveError("direction must be +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = value[index], value[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, value, level, direction, after=-math.inf, before=math.inf):
    """The first crossing inside (after, before), failing when there is none."""
    found = [t for t in crossings(time, value, level, direction) if after < t < before]
    if not found:
        kind = "rising" if direction == 1 else "falling"
        raise WaveError(f"no {kind} crossing of {level:.4g} between {after:.4g} and {before:.4g} s")
    return found[0]


def count_pulses(time, value, level, after, before):
    """Rising crossings of level inside the window."""
    return int(sum(1 for t in crossings(time, value, level, 1) if after < t < before))


def value_at(time, value, when):
    """Linear interpolation of value at one time inside the table."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def window(time, value, after, before):
    """The samples inside [after, before], failing on an empty window."""
    keep = (time >= after) & (time <= before)
    if not np.any(keep):
        raise WaveError(f"no samples between {after:.4g} and {before:.4g} s")
    return time[keep], value[keep]


def peak(time, value, after, before):
    """Largest value inside the window."""
    return float(np.max(window(time, value, after, before)[1]))


def settle_time(time, value, low, high, after, before):
    """Last time the signal enters the band [low, high] and stays there until before."""
    times, values = window(time, value, after, before)
    inside = (values >= low) & (values <= high)
    if not inside[-1]:
        raise WaveError(f"signal is outside [{low:.4g}, {high:.4g}] at {before:.4g} s")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    edge = low if values[last] < low else high
    start, end = values[last], values[last + 1]
    share = (edge - start) / (end - start)
    return float(times[last] + share * (times[last + 1] - times[last]))


def energy(time, supply_voltage, supply_current, after, before):
    """Energy delivered by a supply over the window, from its voltage and the current it sources."""
    keep = (time >= after) & (time <= before)
    if np.count_nonzero(keep) < 2:
        raise WaveError(f"too few samples between {after:.4g} and {before:.4g} s for an energy")
    power = supply_voltage[keep] * supply_current[keep]
    steps = np.diff(time[keep])
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * steps))
