"""Tests of the run table on a hand-written run folder"""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

from run_table import RunError, run_row  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "run_demo")


def test_counts_transistor_instances_through_subcircuits():
    count, total, transient, _ = run_row(CASE)
    # pair: two inverters of 2 and one load instance with m=3, plus one more inverter on a continued line
    assert count == 2 * 2 + 1 + 2
    assert (total, transient) == (1500, 1460)


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_fails_without_iteration_counts(copy):
    (copy / "run.log").write_text("Total analysis time (seconds) = 12\n")
    with pytest.raises(RunError):
        run_row(str(copy))


def test_fails_on_a_cell_that_no_file_defines(copy):
    (copy / "run.sp").write_text("demo\nXdut a y vdd 0 missing_cell\n.end\n")
    with pytest.raises(RunError):
        run_row(str(copy))
