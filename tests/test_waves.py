"""Tests of the waveform measurements"""

import os

import numpy as np
import pytest

from ustboost.waves import (WaveError, count_pulses, crossings, energy, first_crossing, load_table, peak,
                            settle_time, value_at)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_load_reads_columns_by_lower_case_name():
    table = load_table(case("ramp.txt"))
    assert sorted(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == pytest.approx(0.6)


@pytest.mark.parametrize("name", ["garbled.txt", "backwards.txt", "header_only.txt", "missing.txt"])
def test_load_fails_on_bad_files(name):
    with pytest.raises(WaveError):
        load_table(case(name))


def test_crossing_times_are_interpolated_and_keep_their_direction():
    table = load_table(case("ramp.txt"))
    time = table["time"]
    assert crossings(time, table["v(a)"], 0.3, 1) == pytest.approx([0.5e-9])
    assert crossings(time, table["v(a)"], 0.3, -1).size == 0
    assert crossings(time, table["v(b)"], 0.3, -1) == pytest.approx([2.5e-9])
    assert first_crossing(time, table["v(a)"], 0.9, 1) == pytest.approx(1.5e-9)


def test_first_crossing_fails_outside_its_window():
    table = load_table(case("ramp.txt"))
    with pytest.raises(WaveError):
        first_crossing(table["time"], table["v(a)"], 0.3, 1, after=1e-9)
    with pytest.raises(WaveError):
        crossings(table["time"], table["v(a)"], 0.3, 0)


def test_pulses_peak_and_value():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time % 4e-9) < 2e-9, 1.0, 0.0) + 0.2 * np.sin(time / 10e-9 * np.pi)
    assert count_pulses(time, value, 0.5, 1e-9, 10e-9) == 2
    assert peak(time, value, 0, 10e-9) == pytest.approx(1.2, abs=2e-3)
    assert value_at(time, time * 1e9, 2.5e-9) == pytest.approx(2.5)
    with pytest.raises(WaveError):
        value_at(time, value, 11e-9)


def test_settle_time_is_the_last_entry_into_the_band():
    time = np.linspace(0, 10e-9, 10001)
    value = np.interp(time, [0, 2e-9, 3e-9, 4e-9, 6e-9, 10e-9], [0, 1.2, 0.6, 0.6, 1.2, 1.2])
    assert settle_time(time, value, 1.08, 2.4, 0, 10e-9) == pytest.approx(5.6e-9, abs=2e-12)
    with pytest.raises(WaveError):
        settle_time(time, value, -1, 0.12, 0, 10e-9)


def test_energy_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time <= 4e-9), 1e-3, 0.0)
    voltage = np.full(time.size, 1.5)
    assert energy(time, voltage, current, 0, 10e-9) == pytest.approx(3e-12, rel=2e-3)
    assert energy(time, voltage, current, 3e-9, 10e-9) == pytest.approx(1.5e-12, rel=2e-3)
