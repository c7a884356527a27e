"""Tests of the boost, margin and mismatch model on capacitor networks and synthetic block runs"""

import math

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError
from model.boost import ModelError, flipped_bits, overshoot_pct, plateau_level, worst_pattern
from model.margin import (bit_fail_target, fail_probability, normal_quantile, normal_tail, trip_level,
                          trip_statistics, write_vmin)
from ustboost.waves import WaveError

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "model"
VDD = 1.2
KICK = 0.06
COLUMNS = ["time", "i(vsense)", "v(vvdd)", "v(wwl)", "v(wbl0)", "v(wblx0)", "v(xrow.p1_gate)", "v(bl_en)",
           "v(wbl_reference)", "v(wwl_launch)", "v(t2_done)"]


def network_run(path, step, ground_ff, coupling_ff, bitlines_rise, late_fc=0.0, enable_at=2.4e-9):
    """A row run of a WWL with a grounded capacitance and 16 couplings to data bitlines.

    WWL floats at VDD + KICK until the reference bitline moves, then is held and lifted by step
    as the bitline rises, and the file holds the current that the holding source gives it.
    """
    time = np.arange(0.0, 3.6e-9, 2e-12)
    rise = np.clip((time - 2.5e-9) / 0.3e-9, 0.0, 1.0)
    bitline = VDD * rise
    wwl = VDD + KICK + step * rise
    data = bitline if bitlines_rise else np.zeros_like(time)
    charge = ground_ff * 1e-15 * wwl + 16 * coupling_ff * 1e-15 * (wwl - data)

    # A charge that the cells push in after the bitlines are up, such as a flipping node still rising
    if bitlines_rise:
        charge -= late_fc * 1e-15 * np.clip((time - 2.9e-9) / 0.3e-9, 0.0, 1.0)
    current = np.gradient(charge, time)
    enable = VDD * np.clip((time - enable_at) / 0.05e-9, 0.0, 1.0)
    columns = [time, current, np.full_like(time, 0.8), wwl, np.zeros_like(time), data,
               np.full_like(time, VDD), enable, bitline, np.full_like(time, VDD + KICK),
               VDD * np.clip((time - 3.2e-9) / 0.1e-9, 0.0, 1.0)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(COLUMNS), comments="")


def network_parts(folder, ground_ff=40.0, flip_ff=0.3, hold_ff=0.3, steps=(0.04, 0.22), late_fc=0.0):
    steps = [ratio * VDD for ratio in steps]
    for number, step in enumerate(steps):
        network_run(folder / f"row_fixed_{number}.txt", step, ground_ff, flip_ff, False)
        network_run(folder / f"row_flip_{number}.txt", step, ground_ff, flip_ff, True, late_fc)
        network_run(folder / f"row_hold_{number}.txt", step, ground_ff, hold_ff, True, late_fc)
    return blocks.row_parts(folder, VDD, steps)


def network_answer(ground_ff, coupling_ff):
    """Floating WWL of the network: lifted from VDD + KICK by 16 Cc VDD / (Cg + 16 Cc)."""
    return VDD + KICK + 16 * coupling_ff * VDD / (ground_ff + 16 * coupling_ff)


def test_capacitor_network_gives_its_known_level(tmp_path):
    print("model: capacitor network of 40 fF and 16 x 0.3 fF")
    parts = network_parts(tmp_path)
    level = plateau_level(parts, 16, VDD)
    assert level == pytest.approx(network_answer(40.0, 0.3), abs=1e-3)
    assert overshoot_pct(level, VDD) == pytest.approx(15.71, abs=0.1)
    assert parts["launch"] == pytest.approx(VDD + KICK, abs=3e-3)


def test_factor_two_in_the_row_capacitance_moves_the_level_past_the_tolerance(tmp_path):
    print("model: the grounded capacitance doubled")
    (tmp_path / "single").mkdir()
    (tmp_path / "double").mkdir()
    single = plateau_level(network_parts(tmp_path / "single", ground_ff=40.0), 16, VDD)
    double = plateau_level(network_parts(tmp_path / "double", ground_ff=80.0), 16, VDD)
    assert double == pytest.approx(network_answer(80.0, 0.3), abs=1e-3)
    assert overshoot_pct(single, VDD) - overshoot_pct(double, VDD) > 1.5


def test_factor_two_in_the_coupling_moves_the_level_past_the_tolerance(tmp_path):
    print("model: the pass devices' coupling halved")
    (tmp_path / "full").mkdir()
    (tmp_path / "half").mkdir()
    full = plateau_level(network_parts(tmp_path / "full", flip_ff=0.3, hold_ff=0.3), 16, VDD)
    half = plateau_level(network_parts(tmp_path / "half", flip_ff=0.15, hold_ff=0.15), 16, VDD)
    assert overshoot_pct(full, VDD) - overshoot_pct(half, VDD) > 1.5


@pytest.mark.parametrize("flip_ff, hold_ff, worst", [(0.3, 0.2, "none"), (0.2, 0.3, "all")])
def test_worst_pattern_is_found_in_both_orders(tmp_path, flip_ff, hold_ff, worst):
    print(f"model: flipping bits couple {flip_ff} fF, holding bits {hold_ff} fF")
    parts = network_parts(tmp_path, flip_ff=flip_ff, hold_ff=hold_ff)
    writes = [("all", 0x5555, 0xAAAA), ("half", 0xAAAA, 0xFFFF), ("none", 0x0000, 0x0000)]
    forward = worst_pattern(parts, writes, VDD)
    backward = worst_pattern(parts, writes[::-1], VDD)
    assert forward[0] == backward[0] == worst
    assert forward[1] == pytest.approx(backward[1])
    levels = {name: plateau_level(parts, flipped_bits(old, new), VDD) for name, old, new in writes}
    assert forward[1] == min(levels.values())
    assert max(levels.values()) - min(levels.values()) > 0.01


@pytest.mark.parametrize("late_fc", [2.0, -2.0])
def test_plateau_is_the_highest_level_of_the_window(tmp_path, late_fc):
    print(f"model: {late_fc} fC pushed in after the bitlines are up")
    parts = network_parts(tmp_path, late_fc=late_fc)
    total = 44.8
    early = network_answer(40.0, 0.3)
    late = early + late_fc / total
    assert plateau_level(parts, 16, VDD) == pytest.approx(max(early, late), abs=1e-3)


def test_flipped_bits_counts_changes():
    assert flipped_bits(0x5555, 0xAAAA) == 16
    assert flipped_bits(0xAAAA, 0xFFFF) == 8
    assert flipped_bits(0x0000, 0x0000) == 0


def test_missing_row_run_fails(tmp_path):
    print("model: one row run left out")
    network_parts(tmp_path)
    (tmp_path / "row_hold_1.txt").unlink()
    with pytest.raises(BlockError):
        blocks.row_parts(tmp_path, VDD, [0.04 * VDD, 0.22 * VDD])


def test_garbled_row_run_fails(tmp_path):
    print("model: a row run with a word in a number column")
    network_parts(tmp_path)
    (tmp_path / "row_flip_0.txt").write_text((CASES / "garbled_row.txt").read_text())
    with pytest.raises((BlockError, WaveError)):
        blocks.row_parts(tmp_path, VDD, [0.04 * VDD, 0.22 * VDD])


def test_row_run_without_its_lift_fails(tmp_path):
    print("model: a row run that never lifts WWL")
    network_parts(tmp_path)
    network_run(tmp_path / "row_flip_1.txt", 0.0, 40.0, 0.3, True)
    with pytest.raises(BlockError):
        blocks.row_parts(tmp_path, VDD, [0.04 * VDD, 0.22 * VDD])


def test_row_run_taken_over_after_its_bitlines_move_fails(tmp_path):
    print("model: BL_EN late against the bitlines")
    network_parts(tmp_path)
    network_run(tmp_path / "row_flip_0.txt", 0.04 * VDD, 40.0, 0.3, True, enable_at=2.6e-9)
    with pytest.raises(BlockError):
        blocks.row_parts(tmp_path, VDD, [0.04 * VDD, 0.22 * VDD])


def test_level_outside_the_runs_fails(tmp_path):
    print("model: a boost beyond the highest lift")
    parts = network_parts(tmp_path, flip_ff=1.5, hold_ff=1.5)
    with pytest.raises(ModelError):
        plateau_level(parts, 16, VDD)


def test_empty_cell_run_fails():
    with pytest.raises((BlockError, WaveError)):
        blocks.cell_trips(blocks.read_table(CASES / "empty_cell.txt"), rows=1)


def split_curve(wwl, trip, stored_high):
    sign = 1.0 if stored_high else -1.0
    return sign * np.tanh(40.0 * (trip - wwl))


def test_trip_level_reads_the_sign_change_of_either_stored_value():
    wwl = np.linspace(0.3, 1.8, 301)
    assert trip_level(wwl, split_curve(wwl, 0.9, True), True) == pytest.approx(0.9, abs=1e-3)
    assert trip_level(wwl, split_curve(wwl, 0.7, False), False) == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(ModelError):
        trip_level(wwl, split_curve(wwl, 0.7, False), True)
    assert trip_level(wwl, np.ones_like(wwl), True) is None


def test_trip_statistics_need_spread_and_every_flip():
    assert trip_statistics([0.9, 1.0] * 8) == pytest.approx((0.95, 0.05164), abs=1e-4)
    with pytest.raises(ModelError):
        trip_statistics([0.9] * 16)
    with pytest.raises(ModelError):
        trip_statistics([0.9, 0.905] * 8)
    with pytest.raises(ModelError):
        trip_statistics([0.9, 1.0] * 7 + [None, 0.95])


def test_normal_tail_and_quantile():
    assert normal_tail(0.0) == pytest.approx(0.5)
    assert normal_tail(5.0) == pytest.approx(2.8665e-7, rel=1e-3)
    assert normal_tail(-1.0) == pytest.approx(0.841345, rel=1e-5)
    assert normal_quantile(2.8665e-7) == pytest.approx(5.0, abs=1e-3)
    assert fail_probability(1.2, 1.0, 0.1) == pytest.approx(normal_tail(2.0))


def test_bit_target_of_a_4kb_array():
    target = bit_fail_target()
    assert target == pytest.approx(3.067e-7, rel=1e-3)
    assert (1 - target) ** 32768 == pytest.approx(0.99, rel=1e-6)
    assert normal_quantile(target) == pytest.approx(4.99, abs=0.01)


def test_write_vmin_interpolates_in_both_orders():
    supplies = [1.0, 1.1, 1.2, 1.3]
    margins = [3.0, 4.0, 5.0, 6.0]
    assert write_vmin(supplies, margins, 4.5) == (pytest.approx(1.15), False)
    assert write_vmin(supplies[::-1], margins[::-1], 4.5) == (pytest.approx(1.15), False)
    assert write_vmin([1.0, 1.1, 1.2], [2.0, 6.0, 5.0], 4.0) == (pytest.approx(1.05), False)
    assert write_vmin(supplies, margins, 2.0) == (pytest.approx(1.0), True)
    with pytest.raises(ModelError):
        write_vmin(supplies, margins, 7.0)


def test_slice_without_its_bitline_estimates_fails():
    print("model: the slice's bitline wire estimates left out")
    with pytest.raises(BlockError):
        blocks.bitline_loads(CASES / "no_wire")
    assert blocks.bitline_loads(CASES.parent.parent.parent)["wblx7"] == "11.1f"


def test_benches_without_a_t2_code_fail():
    with pytest.raises(BlockError):
        blocks.t2_code(CASES / "no_wire")
    assert blocks.t2_code(CASES.parent.parent.parent) == [1, 1, 0]


def test_write_vmin_stops_above_a_supply_where_a_cell_never_flipped():
    supplies = [1.2, 1.0, 0.9, 0.8]
    margins = [8.0, 6.0, 4.0, -math.inf]
    vmin, bounded = write_vmin(supplies, margins, 5.0)
    assert vmin == pytest.approx(0.95)
    assert not bounded
    vmin, bounded = write_vmin(supplies, [8.0, 6.0, -math.inf, -math.inf], 5.0)
    assert vmin == pytest.approx(1.0)
    assert not bounded
