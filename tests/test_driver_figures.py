"""Tests of the driver figures of the boost bench"""

import numpy as np
import pytest

from synthetic import PERIOD, VDD, pulse, slice_table, write_table
from ustboost.figures import boost_figures, overlap_time
from ustboost.post import main
from ustboost.waves import WaveError

BOOST = [("w", 0xAAAA), ("w", 0xFFFF), ("w", 0x0000), ("w", 0x0000)]
NAMES = ["aaaa", "ffff", "0000", "0000_again"]
LEAD = 1e-9
GATES = ("pg", "ng", "kick", "tie", "pre", "hdr")


def gate_table(early=(0, 0, 0, 0), late=(0, 0, 0, 0)):
    """The boost table with N1's gate overlapping P1's on-time at each write's start and end, in ns.

    P1's gate is below 50% from 0.25 ns to 1.25 ns after each cycle starts. N1's gate now falls
    through 50% at 0.25 ns plus early, and rises through 50% again at 1.25 ns less late for 1 ns,
    before its own rise at 3.65 ns.
    """
    table = slice_table(BOOST, [10, 10, 10, 10])
    time = table["time"]
    gate = np.full(time.size, VDD)
    for k, (start_overlap, end_overlap) in enumerate(zip(early, late)):
        start = LEAD + k * PERIOD
        gate -= VDD * pulse(time, start + (0.2 + start_overlap) * 1e-9, start + 3.6e-9)
        bump = start + (1.2 - end_overlap) * 1e-9
        gate += VDD * pulse(time, bump, bump + 1e-9)
    table["ng"] = gate
    return table


def test_overlap_of_two_known_spans_with_interpolated_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    low_side = np.array([1.0, 0.0, 0.0, 0.0, 1.0, 1.0])
    high_side = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0])

    # low_side is below 0.5 from 0.5 to 3.5, and high_side above it from 1.5 to 4.5
    assert overlap_time(time, low_side, high_side, 0.5, 0.0, 5.0) == pytest.approx(2.0)
    assert overlap_time(time, high_side, low_side, 0.5, 0.0, 5.0) == pytest.approx(1.0)
    assert overlap_time(time, low_side, high_side, 0.5, 2.25, 5.0) == pytest.approx(1.25)


def test_the_synthetic_driver_has_no_overlap_and_rails_only():
    figures = boost_figures(slice_table(BOOST, [10, 10, 10, 10]))
    assert figures["p1_n1_overlap_ns"] == pytest.approx(0.0, abs=1e-6)
    for name in NAMES:
        assert figures[f"p1_n1_overlap_{name}_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(VDD, abs=1e-9)


@pytest.mark.parametrize("early, late, overlap", [(0.12, 0.0, 0.12), (0.0, 0.3, 0.3), (0.1, 0.3, 0.4)])
def test_overlap_adds_both_edges_of_a_write(early, late, overlap):
    figures = boost_figures(gate_table(early=[early] * 4, late=[late] * 4))
    for name in NAMES:
        assert figures[f"p1_n1_overlap_{name}_ns"] == pytest.approx(overlap, abs=0.002)
    assert figures["p1_n1_overlap_ns"] == pytest.approx(overlap, abs=0.002)


@pytest.mark.parametrize("late", [(0.1, 0.2, 0.3, 0.4), (0.4, 0.3, 0.2, 0.1), (0.1, 0.5, 0.2, 0.3)])
def test_overlap_takes_the_longest_write_in_either_order(late):
    figures = boost_figures(gate_table(late=late))
    for name, value in zip(NAMES, late):
        assert figures[f"p1_n1_overlap_{name}_ns"] == pytest.approx(value, abs=0.002)
    assert figures["p1_n1_overlap_ns"] == pytest.approx(max(late), abs=0.002)


def test_overlap_before_the_first_edge_is_outside_every_write():
    table = slice_table(BOOST, [10, 10, 10, 10])

    # pull P1's gate low for 0.4 ns before the first edge, while N1's gate is high
    table["pg"] -= VDD * pulse(table["time"], 0.3e-9, 0.7e-9)
    assert boost_figures(table)["p1_n1_overlap_ns"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", GATES)
@pytest.mark.parametrize("start", [0.2e-9, 2e-9 + LEAD + PERIOD])
def test_gate_peak_finds_each_gate_inside_or_outside_a_write(name, start):
    table = slice_table(BOOST, [10, 10, 10, 10])
    time = table["time"]
    table[name] = np.maximum(table[name], 1.15 * VDD * pulse(time, start, start + 0.5e-9))

    # add an undershoot deeper than the peak, which must not count
    table["tie"] = table["tie"] - 2.3 * VDD * pulse(time, 5e-9, 5.5e-9)
    assert boost_figures(table)["gate_peak_v"] == pytest.approx(1.15 * VDD, abs=1e-3)


@pytest.mark.parametrize("lifts", [(10, 20), (20, 10)])
def test_gate_peak_takes_the_highest_gate_in_either_order(lifts):
    table = slice_table(BOOST, [10, 10, 10, 10])
    time = table["time"]
    for name, lift, start in zip(("pg", "tie"), lifts, (3e-9, 23e-9)):
        table[name] = np.maximum(table[name], (1 + lift / 100) * VDD * pulse(time, start, start + 0.5e-9))
    assert boost_figures(table)["gate_peak_v"] == pytest.approx(1.2 * VDD, abs=1e-3)


@pytest.mark.parametrize("name", GATES)
def test_a_missing_gate_column_fails(name):
    table = slice_table(BOOST, [10, 10, 10, 10])
    del table[name]
    with pytest.raises(WaveError, match=name):
        boost_figures(table)


def test_post_prints_the_driver_figures_from_a_file(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write_table(gate_table(late=(0.1, 0.2, 0.3, 0.4)), path)
    assert main(["post.py", "boost", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1_n1_overlap_ns"]) == pytest.approx(0.4, abs=0.002)
    assert float(printed["gate_peak_v"]) == pytest.approx(VDD, abs=1e-6)


@pytest.mark.parametrize("garble", ["word", "row"])
def test_post_fails_on_a_garbled_file(tmp_path, capsys, garble):
    path = tmp_path / "waves.txt"
    write_table(slice_table(BOOST, [10, 10, 10, 10]), path)
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    if garble == "word":
        fields[lines[0].split().index("kick")] = "1.2e+0x"
    else:
        fields = fields[:-1]
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert main(["post.py", "boost", str(path)]) == 1
    assert capsys.readouterr().out == ""
