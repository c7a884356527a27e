"""Figures of the array write bench and the array's bitline wire"""

import re

import numpy as np

from ustboost.waves import WaveError, signal, value_at

ROWS = 16
BITS = 16
SELECTED = 5
WRITTEN = 0x5555
BITLINES = ("WBL", "WBLX", "RBL")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


def stored(row, bit):
    """Start data of the bench: 0x5555 in even rows and 0xAAAA in odd rows."""
    return bit % 2 == row % 2


def level(value, vdd, name):
    """Logic level of one node, failing on a level between the rails."""
    if 0.3 * vdd < value < 0.7 * vdd:
        raise WaveError(f"{name} ends at {value:.3f} V, between the rails")
    return value > 0.5 * vdd


def array_figures(table):
    """Read-back errors of the written row and bits disturbed in the other rows."""
    time = table["time"]
    vdd = float(np.median(signal(table, "vdd")))
    if vdd <= 0:
        raise WaveError("the core supply is not positive")
    wwl = signal(table, "wwl")
    if np.max(wwl) < 0.9 * vdd:
        raise WaveError("the selected row's WWL never rises")

    # read data, latched as RWL_EN falls
    rwl_en = signal(table, "rwl_en")
    falls = np.nonzero((rwl_en[:-1] > 0.5 * vdd) & (rwl_en[1:] <= 0.5 * vdd))[0]
    if len(falls) != 1:
        raise WaveError(f"the bench needs one read, found {len(falls)} falling RWL_EN edges")
    latched = time[falls[0] + 1]
    end = time[-1]
    if end - latched < 0.3e-9:
        raise WaveError("the waveform ends before the read data settles")
    read = sum(1 << bit for bit in range(BITS)
               if level(value_at(time, signal(table, f"q{bit}"), end), vdd, f"q{bit}"))
    read_errors = bin(read ^ WRITTEN).count("1")

    # Check the start data of the written row too, since a row that already held the new data
    # would read back right without any write.
    disturbed = 0
    for row in range(ROWS):
        for bit in range(BITS):
            node = signal(table, f"c{row}_{bit}")
            start = level(node[0], vdd, f"row {row} bit {bit} at the start")
            if start != stored(row, bit):
                raise WaveError(f"row {row} bit {bit} does not start at its bench data")
            if row == SELECTED:
                continue

            # Count a node that crosses mid-rail at any time, since one that flips back before the
            # end of the run has still lost its data for a while.
            if np.any((node > 0.5 * vdd) != start):
                disturbed += 1
            else:
                level(node[-1], vdd, f"row {row} bit {bit}")
    return {"read_errors": read_errors, "disturbed_bits": disturbed, "failed_bits": read_errors + disturbed}


def farads(text):
    """A SPICE capacitance such as 0.16f, 1.2fF or 3e-15, in F."""
    match = VALUE.fullmatch(text)
    if not match:
        raise WaveError(f"capacitor value '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def bitline_wire(path, rows=ROWS):
    """Wire capacitance a row of each bitline kind, worst column, in fF, from an extracted netlist.

    Every capacitor with a bitline on one side counts, coupling capacitors included, and is shared
    among the rows that the bitline crosses.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    # Start the body on the line after .subckt, so that a first port named C... is not read as a capacitor
    match = re.search(r"^\.subckt\s+rf_array\b[^\n]*\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise WaveError(f"{path} holds no rf_array subcircuit")
    totals = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise WaveError(f"{path}: capacitor line '{line.strip()}' is not 'name node node value'")
        try:
            value = farads(fields[3])
        except WaveError as error:
            raise WaveError(f"{path}: {error}") from error
        for node in fields[1:3]:
            totals[node.upper()] = totals.get(node.upper(), 0.0) + value
    figures = {}
    for kind in BITLINES:
        found = [totals.get(f"{kind}{bit}") for bit in range(BITS)]
        missing = [f"{kind}{bit}" for bit, value in enumerate(found) if value is None]
        if missing:
            raise WaveError(f"{path} has no capacitance on {', '.join(missing)}")
        figures[f"{kind.lower()}_wire_ff"] = 1e15 * max(found) / rows
    return figures
