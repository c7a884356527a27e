"""Tests of the array bench figures and bitline wire"""

import os
import shutil

import numpy as np
import pytest

from synthetic import VDD, array_table, write_table
from ustboost.array import array_figures, bitline_wire, farads
from ustboost.post import main
from ustboost.waves import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases", "array")


def case(name):
    return os.path.join(CASES, name)


def test_a_clean_write_and_read_has_no_failed_bit():
    assert array_figures(array_table()) == {"read_errors": 0, "disturbed_bits": 0, "failed_bits": 0}


@pytest.mark.parametrize("wrong, count", [(0x8001, 2), (0x0007, 3), (0x5555, 8)])
def test_every_wrong_bit_read_from_the_selected_row_counts(wrong, count):
    figures = array_figures(array_table(read=0x5555 ^ wrong))
    assert figures["read_errors"] == count
    assert figures["disturbed_bits"] == 0
    assert figures["failed_bits"] == count


def test_disturbed_bits_in_unselected_rows_add_to_the_read_errors():
    flips = [(0, 0, 4e-9, None), (15, 15, 5e-9, None), (3, 7, 6e-9, None)]
    figures = array_figures(array_table(read=0x5554, flips=flips))
    assert figures["disturbed_bits"] == 3
    assert figures["read_errors"] == 1
    assert figures["failed_bits"] == 4


@pytest.mark.parametrize("row, bit", [(4, 2), (6, 3)])
def test_a_bit_that_flips_back_before_the_end_is_disturbed(row, bit):
    figures = array_figures(array_table(flips=[(row, bit, 5e-9, 6e-9)]))
    assert figures["disturbed_bits"] == 1


def test_a_bit_of_the_selected_row_counts_through_the_read_alone():
    # leave bit 3 of row 5 at its old one, and read it so
    figures = array_figures(array_table(read=0x5555 | 0x0008, flips=[(5, 3, 5e-9, None)]))
    assert figures == {"read_errors": 1, "disturbed_bits": 0, "failed_bits": 1}


@pytest.mark.parametrize("start", [0x5555, 0xAAAB])
def test_a_selected_row_that_does_not_start_at_its_bench_data_fails(start):
    with pytest.raises(WaveError, match="row 5"):
        array_figures(array_table(selected_start=start))


def test_an_unselected_row_that_does_not_start_at_its_bench_data_fails():
    table = array_table()
    table["c9_4"] = VDD - table["c9_4"]
    with pytest.raises(WaveError, match="row 9 bit 4"):
        array_figures(table)


@pytest.mark.parametrize("name", ["vdd", "wwl", "rwl_en", "q7", "c3_4", "c5_0", "c15_15"])
def test_a_missing_column_fails(name):
    table = array_table()
    del table[name]
    with pytest.raises(WaveError, match=name):
        array_figures(table)


def test_a_read_output_between_the_rails_fails():
    table = array_table()
    table["q6"] = np.full(table["time"].size, 0.5 * VDD)
    with pytest.raises(WaveError, match="q6"):
        array_figures(table)


def test_a_cell_that_ends_between_the_rails_fails():
    table = array_table()
    table["c2_1"] = np.linspace(0.0, 0.4 * VDD, table["time"].size)
    with pytest.raises(WaveError, match="row 2 bit 1"):
        array_figures(table)


def test_a_selected_wwl_that_never_rises_fails():
    table = array_table()
    table["wwl"] = 0.5 * table["wwl"]
    with pytest.raises(WaveError, match="WWL"):
        array_figures(table)


@pytest.mark.parametrize("reads", [0, 2])
def test_a_bench_without_exactly_one_read_fails(reads):
    table = array_table()
    time = table["time"]
    if reads == 0:
        table["rwl_en"][:] = 0.0
    else:
        table["rwl_en"][(time > 7e-9) & (time < 8e-9)] = VDD
    with pytest.raises(WaveError, match="one read"):
        array_figures(table)


def test_a_run_that_ends_before_the_read_settles_fails():
    table = array_table()
    keep = table["time"] < 12.2e-9
    with pytest.raises(WaveError, match="settles"):
        array_figures({name: values[keep] for name, values in table.items()})


@pytest.mark.parametrize("name", ["rising.spice", "falling.spice"])
def test_bitline_wire_takes_the_worst_column_in_either_order(name):
    figures = bitline_wire(case(name))
    assert figures["wbl_wire_ff"] == pytest.approx(3.0, abs=1e-9)
    assert figures["wblx_wire_ff"] == pytest.approx(2.0, abs=1e-9)
    assert figures["rbl_wire_ff"] == pytest.approx(1.5, abs=1e-9)


def test_bitline_wire_shares_the_column_among_the_rows_given():
    assert bitline_wire(case("rising.spice"), rows=8)["wbl_wire_ff"] == pytest.approx(6.0, abs=1e-9)


def test_bitline_wire_reads_a_first_port_that_begins_with_c():
    assert bitline_wire(case("c_port.spice"))["wbl_wire_ff"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("text, value", [("0.16f", 0.16e-15), ("1.2fF", 1.2e-15), ("3e-15", 3e-15),
                                         ("0.002p", 2e-15), ("2.5F", 2.5e-15), (".5n", 0.5e-9),
                                         ("1meg", 1e6), ("4m", 4e-3)])
def test_capacitance_values_take_spice_scale_factors(text, value):
    assert farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.5q", "f", "1.2.3f", "", "1e"])
def test_a_capacitance_that_is_not_a_number_fails(text):
    with pytest.raises(WaveError):
        farads(text)


@pytest.mark.parametrize("name, message", [("no_array.spice", "rf_array"), ("missing_rbl.spice", "RBL9"),
                                           ("garbled_value.spice", "1.5q"), ("short_line.spice", "C7"),
                                           ("missing.spice", "cannot read")])
def test_bitline_wire_fails_on_a_bad_netlist(name, message):
    with pytest.raises(WaveError, match=message):
        bitline_wire(case(name))


def test_post_gives_the_array_figures_and_wire(tmp_path, capsys):
    write_table(array_table(read=0x5554), tmp_path / "waves.txt")
    shutil.copy(case("rising.spice"), tmp_path / "cells.spice")
    assert main(["post.py", "array", str(tmp_path / "waves.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["failed_bits"]) == 1
    assert float(printed["wbl_wire_ff"]) == pytest.approx(3.0, abs=1e-5)


@pytest.mark.parametrize("netlist", ["garbled_value.spice", None])
def test_post_fails_on_a_garbled_run(tmp_path, capsys, netlist):
    path = tmp_path / "waves.txt"
    write_table(array_table(), path)
    if netlist:
        shutil.copy(case(netlist), tmp_path / "cells.spice")
    else:
        shutil.copy(case("rising.spice"), tmp_path / "cells.spice")
        lines = path.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    assert main(["post.py", "array", str(path)]) == 1
    assert capsys.readouterr().out == ""
