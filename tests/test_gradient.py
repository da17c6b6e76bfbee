# ------------------------------------------------------------------------------
# test_gradient.py    Trip shift of a sheet gradient across R1 and R2
# ------------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import pytest

from radtripsizer import gradient, layout, ngspice

ROOT        = Path(__file__).resolve().parents[1]
RECORD      = ROOT / "cells" / "uvlo_core.sizing.json"
INTERLEAVED = ROOT / "tests" / "cases" / "gradient" / "uvlo_core_interleaved.txt"
ROLES       = {"d": "dummy", "1": "r1", "2": "r2"}


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def interleaved():
    rows = [line for line in INTERLEAVED.read_text().splitlines() if line and line[0] != "#"]
    return [[ROLES[code] for code in row] for row in rows]


def small(record):
    """One row d 1 2 2 d: R1 at x = 3 um, R2 at 6 and 9 um (pitch 3 um)."""
    record = copy.deepcopy(record)
    record["r1"]["units"], record["r2"]["units"] = 1, 2
    return record, [["dummy", "r1", "r2", "r2", "dummy"]]


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_changes_by_hand(record):
    # origin at the mean of 3, 6 and 9 um: R1 moves by -3 um, the R2 units by 0 and +3 um
    record, plan = small(record)
    found = gradient.changes(record, plan, 1e-4, "x")
    assert found["r1"] == pytest.approx([-3e-4])
    assert found["r2"] == pytest.approx([0.0, 3e-4])
    assert gradient.changes(record, plan, 1e-4, "y") == {"r1": [0.0], "r2": [0.0, 0.0]}


def test_trip_shift_by_hand(record):
    # R1 -3e-4, R2 +1.5e-4: G DVBE (4.5e-4) + m kT/q (3e-4), times the divider gain
    small_record, plan = small(record)
    bias, found = record["bias"], record["equations"]
    thermal = bias["m_27c"] * 8.617333e-5 * 300.15
    vin = found["g"] * bias["dvbe_v"] * 4.5e-4 + thermal * 3e-4
    expected = vin * found["divider_gain"] * 1e3
    assert gradient.trip_shift_mv(small_record, plan, 1e-4, "x") == pytest.approx(expected,
                                                                                 rel=1e-6)
    assert gradient.trip_shift_mv(small_record, plan, -1e-4, "x") == pytest.approx(-expected,
                                                                                  rel=1e-6)


def test_common_centroid_rows_have_no_first_order_shift(record):
    plan = layout.resistor_plan(record)
    for axis in gradient.AXES:
        assert gradient.trip_shift_mv(record, plan, axis=axis) == pytest.approx(0.0, abs=1e-12)


def test_interleaved_rows_shift_by_their_centroids(record, interleaved):
    # R1 and R2 centroids of the rows before the repair lie 0.119 um apart in x
    # and 0.129 um in y, so 1 % per 100 um moves the trip by some 17 to 18 uV
    x = gradient.trip_shift_mv(record, interleaved, axis="x")
    y = gradient.trip_shift_mv(record, interleaved, axis="y")
    assert -0.020 < x < -0.014 and 0.015 < y < 0.021


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

def test_interleaved_shift_against_ngspice(record, interleaved, tmp_path):
    hand = gradient.trip_shift_mv(record, interleaved, axis="x")
    simulated = gradient.simulated_shift_mv(record, interleaved, tmp_path, axis="x")
    assert simulated == pytest.approx(hand, rel=0.1)


def test_common_centroid_shift_against_ngspice(record, tmp_path):
    plan = layout.resistor_plan(record)
    assert abs(gradient.simulated_shift_mv(record, plan, tmp_path, axis="y")) < 0.002


# ------------------------------------------------------------------------------
# Worst axis and bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shifts, worst", [
    ({"x_mv": -0.02, "y_mv": 0.01}, (0.02, "x")),
    ({"x_mv": 0.01, "y_mv": -0.02}, (0.02, "y")),
])
def test_worst_axis_in_both_orders(shifts, worst):
    assert gradient.worst_mv(shifts) == worst


@pytest.mark.parametrize("shifts", [{"x_mv": 0.01}, {"x_mv": 0.01, "y_mv": math.nan},
                                    {"x_mv": "0.01", "y_mv": 0.0}])
def test_missing_or_garbled_shift_fails(shifts):
    with pytest.raises(gradient.GradientError, match="gradient shift along"):
        gradient.worst_mv(shifts)


@pytest.mark.parametrize("axis, value, words", [
    ("z", 1e-4,     "not one of x, y"),
    ("x", math.inf, "not a finite number"),
    ("x", "1e-4",   "not a finite number"),
])
def test_bad_axis_or_gradient_fails(record, axis, value, words):
    with pytest.raises(gradient.GradientError, match=words):
        gradient.trip_shift_mv(record, layout.resistor_plan(record), value, axis)


def test_plan_of_other_counts_fails(record, interleaved):
    short = copy.deepcopy(interleaved)
    short[0][short[0].index("r1")] = "dummy"
    with pytest.raises(gradient.GradientError, match="plan holds 13 R1 units, the record 14"):
        gradient.trip_shift_mv(record, short)


def test_failed_run_fails(record, tmp_path, monkeypatch):
    def broken(*args):
        raise ngspice.SimulationError("figure 'vin_graded' is missing from the output")
    monkeypatch.setattr(ngspice, "run", broken)
    with pytest.raises(gradient.GradientError, match="gradient run failed: figure 'vin_graded'"):
        gradient.simulated_shift_mv(record, layout.resistor_plan(record), tmp_path)
