# ------------------------------------------------------------------------------
# test_branches.py    Settled branch currents at the budget point
# ------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from radtripsizer import branches

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "cells" / "uvlo_core.sizing.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


def _point(record, **change):
    point = dict(record["currents"]["budget_point"])
    point.update(change)
    return point


# ------------------------------------------------------------------------------
# Device selection and inputs
# ------------------------------------------------------------------------------

def test_devices_keep_only_branches_on_the_run_nodes():
    tables = [{"MA": {"device": "sg13_hv_pmos", "w_um": 1, "l_um": 2, "count": 2,
                      "pins": "GA HB VDD VDD"},
               "MB": {"device": "sg13_hv_nmos", "w_um": 1, "l_um": 2, "count": 1,
                      "pins": "PL CLR VSS VSS"}}]
    lines, names = branches.devices(tables)
    assert names == ["MA"]
    assert lines == ["XMA_1 GA HB VDD VDD sg13_hv_pmos w=1e-6 l=2e-6",
                     "XMA_2 GA HB VDD VDD sg13_hv_pmos w=1e-6 l=2e-6"]


@pytest.mark.parametrize("tables", [
    [{}],
    [None],
    [{"MA": {"device": "sg13_hv_pmos", "w_um": 1, "l_um": 2, "count": 1, "pins": "GA HB VDD"}}],
    [{"MA": {"device": "sg13_hv_pmos", "l_um": 2, "count": 1, "pins": "GA HB VDD VDD"}}],
], ids=["empty", "missing", "three pins", "no width"])
def test_devices_refuse_a_garbled_table(tables):
    with pytest.raises(branches.BranchError):
        branches.devices(tables)


@pytest.mark.parametrize("change", [
    {"pgood": False}, {"corner": "nokit_ss"}, {"ic1_a": -1e-9}, {"ic2_a": float("nan")},
    {"vdd_v": None},
], ids=["pgood low", "unknown corner", "negative current", "nan current", "no supply"])
def test_settled_refuses_a_bad_point(record, tmp_path, change):
    with pytest.raises(branches.BranchError):
        branches.settled(record, _point(record, **change), tmp_path)


def test_settled_refuses_a_record_without_its_tables(record, tmp_path):
    broken = copy.deepcopy(record)
    del broken["block"]["devices"]["MD2"]
    with pytest.raises(branches.BranchError, match="MD2"):
        branches.settled(broken, _point(record), tmp_path)
    with pytest.raises(branches.BranchError):
        branches.settled({"frontend": {}}, _point(record), tmp_path)


# ------------------------------------------------------------------------------
# Remainder of the supply current
# ------------------------------------------------------------------------------

def _run_reading(monkeypatch, supply_a, clamp_a):
    monkeypatch.setattr(branches.ngspice, "run",
                        lambda *args, **kwargs: {"supply_a": supply_a, "clamp_a": clamp_a})


def test_settled_takes_the_collector_currents_and_the_clamp_off_the_supply(
        record, tmp_path, monkeypatch):
    point = _point(record, ic1_a=2e-6, ic2_a=1e-6)
    _run_reading(monkeypatch, 4.5e-6, 0.5e-6)
    found = branches.settled(record, point, tmp_path)
    assert found["gain_a"] == pytest.approx(1.0e-6)
    assert found["clamp_a"] == pytest.approx(0.5e-6)
    # the same currents on the other collectors give the same remainder
    _run_reading(monkeypatch, 4.5e-6, 0.5e-6)
    swapped = branches.settled(record, _point(record, ic1_a=1e-6, ic2_a=2e-6), tmp_path)
    assert swapped["gain_a"] == pytest.approx(found["gain_a"])


def test_settled_allows_the_solver_residue_and_no_more(record, tmp_path, monkeypatch):
    point = _point(record, ic1_a=2e-6, ic2_a=1e-6)
    _run_reading(monkeypatch, 3.5e-6 - 0.9e-9, 0.5e-6)
    assert branches.settled(record, point, tmp_path)["gain_a"] == 0.0
    _run_reading(monkeypatch, 3.5e-6 - 1.1e-9, 0.5e-6)
    with pytest.raises(branches.BranchError):
        branches.settled(record, point, tmp_path)
    _run_reading(monkeypatch, 4e-6, -1e-12)
    with pytest.raises(branches.BranchError):
        branches.settled(record, point, tmp_path)


# ------------------------------------------------------------------------------
# Against the record
# ------------------------------------------------------------------------------

def test_record_carries_the_settled_branches(record):
    found = record["currents"]["branches"]
    assert found["gain_a"] > 0 and found["clamp_a"] > 0
    names = [line["name"] for line in record["budgets"]]
    assert "gain branches, settled" in names and "clamp pull-up, settled" in names


def test_settled_run_at_the_budget_point(record, tmp_path):
    """The run itself at the record's budget point gives the record's figures."""
    found = branches.settled(record, _point(record), tmp_path)
    assert found["gain_a"] == pytest.approx(record["currents"]["branches"]["gain_a"], rel=1e-3)
    assert found["clamp_a"] == pytest.approx(record["currents"]["branches"]["clamp_a"],
                                             rel=1e-3)
    assert {"MR1", "MR2", "MD2", "MEQ", "MSW1", "MSW2"} <= set(found["devices"])
