# ------------------------------------------------------------------------------
# test_budgets.py    Budget lines, HBT calibration and the chosen design
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from radtripsizer import budgets, mismatch, record

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "budgets"
CHOSEN = ROOT / "cells" / "uvlo_core.sizing.json"


@pytest.fixture(scope="module")
def chosen():
    return record.load(CHOSEN)


# ------------------------------------------------------------------------------
# HBT calibration
# ------------------------------------------------------------------------------

def test_committed_calibration_has_every_option():
    table = budgets.calibration_table()
    found = {(entry["layout"], entry["n"]) for entry in table["options"]}
    assert found == {("tiles", 4), ("tiles", 8), ("devices", 8), ("devices", 10)}
    assert "radtripsizer.mismatch" in table["generator"]


def test_calibration_factor_of_the_option():
    table = {"options": [{"layout": "tiles", "n": 8, "factor": 1.1},
                         {"layout": "devices", "n": 8, "factor": 0.9}]}
    assert budgets.calibration_factor({"layout": "devices", "n": 8}, table)[0] == 0.9
    assert budgets.calibration_factor({"layout": "tiles", "n": 8}, table)[0] == 1.1


@pytest.mark.parametrize("factor", [0.31, 2.99])
def test_calibration_factor_just_inside_its_range(factor):
    table = {"options": [{"layout": "tiles", "n": 8, "factor": factor}]}
    assert budgets.calibration_factor({"layout": "tiles", "n": 8}, table)[0] == factor


@pytest.mark.parametrize("factor", [0.3, 3.0, "1.0", None])
def test_calibration_factor_out_of_range_fails(factor):
    table = {"options": [{"layout": "tiles", "n": 8, "factor": factor}]}
    with pytest.raises(budgets.BudgetError, match="reads"):
        budgets.calibration_factor({"layout": "tiles", "n": 8}, table)


def test_calibration_of_another_option_fails():
    table = {"options": [{"layout": "tiles", "n": 8, "factor": 1.0}]}
    with pytest.raises(budgets.BudgetError, match="no HBT calibration"):
        budgets.calibration_factor({"layout": "tiles", "n": 4}, table)


@pytest.mark.parametrize("name, words", [("missing.json", "cannot be read"),
                                         ("garbled.json", "garbled"),
                                         ("no_options.json", "no option list")])
def test_bad_calibration_file_fails(name, words):
    with pytest.raises(budgets.BudgetError, match=words):
        budgets.calibration_table(CASES / name)


# ------------------------------------------------------------------------------
# Lines by hand
# ------------------------------------------------------------------------------

def _rows(values):
    return [{"corner": corner, "temp_c": temp, "headroom_v": value}
            for corner, temp, value in values]


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_worst_slow_cold_point(order):
    rows = _rows([("ss_wcs_wcs", -40.0, 2.10), ("ss_bcs_bcs", -40.0, 2.20),
                  ("ff_wcs_wcs", -40.0, 2.50), ("ss_wcs_wcs", 27.0, 2.40)])[::order]
    operating = {"rows": rows, "vsg_bench_v": 1.1}
    # 2.20 V at the bench's 1.1 V becomes 2.35 V with a VSG of 1.25 V
    assert budgets.headroom_ss_cold(operating, 1.25) == pytest.approx(2.35)


def test_headroom_without_a_slow_cold_point_fails():
    operating = {"rows": _rows([("ff_wcs_wcs", -40.0, 2.5)]), "vsg_bench_v": 1.1}
    with pytest.raises(budgets.BudgetError, match="no ss point"):
        budgets.headroom_ss_cold(operating, 1.25)


def test_drift_terms_by_hand():
    """MH from 220 to 326 ohm under 114 units of 6 kohm moves 2.9 V by 0.45 mV."""
    divider = {"trip_rise_v": 2.9, "rc": 114, "ra": 92, "rb": 117,
               "unit": {"r_ohm": 6000.0}, "base_current_a": 1.6e-9}
    block = {"divider": divider, "mh": {"ron_worst_ohm": 326.0, "ron_typ_ohm": 220.0},
             "currents": {"leakage_shift": {"vdd_shift_v": -0.5e-3}}}
    terms = budgets.drift_terms({"equations": {"drift_vdd_mv": 0.9}}, block)
    assert terms["curvature_mv"] == 0.9
    assert terms["leakage_mv"] == pytest.approx(0.5)
    assert terms["mh_mv"] == pytest.approx(2.9 * 106 / (114 * 6000 + 220) * 1e3, rel=1e-9)
    assert terms["mh_mv"] == pytest.approx(0.449, abs=0.001)
    assert terms["base_mv"] == pytest.approx(1.6e-9 * 209 * 6000 * 1e3)


def test_mos_list_repeats_each_count():
    block = {"frontend": {"devices": {
                 "MP1": {"device": "sg13_hv_pmos", "w_um": 0.7, "l_um": 20.0, "count": 1},
                 "MN3": {"device": "sg13_hv_nmos", "w_um": 0.3, "l_um": 10.0, "count": 2}}},
             "block": {"devices": {
                 "MD1": {"device": "sg13_hv_nmos", "w_um": 10.0, "l_um": 1.0, "count": 1}}},
             "cascode": {"w_um": 10.0, "l_um": 1.0}, "mh": {"w_um": 7.0, "l_um": 0.45}}
    assert budgets.mos_devices(block) == [("pmos", 0.7, 20.0), ("nmos", 0.3, 10.0),
                                          ("nmos", 0.3, 10.0), ("nmos", 10.0, 1.0),
                                          ("nmos", 10.0, 1.0), ("nmos", 10.0, 1.0),
                                          ("nmos", 7.0, 0.45)]


# ------------------------------------------------------------------------------
# Chosen design
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=mismatch.MismatchError,
                   reason="the swing limiter MEQ lowers the load's current gain, so the gain-stage "
                   "line reads 12.7 mV and the RSS total 21.6 mV against the 18 mV budget (inside "
                   "the 25 mV limit); the front-end search allots its 4 mV without the limiter's "
                   "share (The uvlo block netlist, section 1.1)")
def test_chosen_design_meets_the_sigma_budget(chosen):
    """Recomputed from the record's terms, so a hand-edited total cannot pass."""
    terms = [{"name": row["name"], "sigma_mv": row["sigma_mv"]} for row in chosen["mismatch"]["rows"]]
    total = mismatch.rss_table(terms)["total_mv"]
    assert total == pytest.approx(chosen["mismatch"]["total_mv"], rel=1e-4)
    assert {row["name"] for row in chosen["mismatch"]["rows"]} == \
        {"hbt", "r2_r1", "divider", "latch_load", "mirrors", "prelatch"}
    mismatch.check_total(total)


def test_sigma_line_is_marked_past_its_target(chosen):
    line = next(line for line in chosen["budgets"] if line["name"] == "trip sigma at VDD")
    assert line["met"] is (line["value"] <= 18.0)
    assert line["value"] == pytest.approx(chosen["mismatch"]["total_mv"], rel=1e-4)


def test_steered_line_is_the_record_figure_against_its_limit(chosen):
    line = next(line for line in chosen["budgets"] if line["name"] == "VSG(MP1) steered, hot")
    assert line["value"] == chosen["frontend"]["vsg_mp1_steered_v"]
    assert line["target"] == 1.40 and line["met"] is (line["value"] <= 1.40)


def test_every_budget_line_is_in_the_record(chosen):
    names = [line["name"] for line in chosen["budgets"]]
    for name in ("trip sigma at VDD", "quiescent current", "core current", "divider current",
                 "gain branches, settled", "clamp pull-up, settled", "leakage at 125 C", "VBC of every npn13G2",
                 "VCE of Q1 and Q2 at 3.63 V", "headroom at ss, -40 C",
                 "VSG(MP1) steered, hot", "delay, worst step",
                 "gain stage near a trip", "pre-latch offset", "post-latch over pre-latch", "drift",
                 "MH on-resistance over RC", "R1/R2 gradient shift", "area", "ramp run time", "signoff run in CI"):
        assert name in names


def test_budget_table_prints_a_miss():
    block = {"budgets": [budgets._line("delay, worst step", 1212.0, "ns", 700.0, False, "x"),
                         budgets._line("drift", 3.9, "mV", 10.0, True, "y")]}
    text = budgets.table(block)
    assert "MISSED" in text.splitlines()[1] and "met" in text.splitlines()[2]


def test_operating_table_prints_every_point(chosen):
    lines = budgets.operating_table(chosen).splitlines()
    assert len(lines) == 2 + 27
    assert "VBC_QL" in lines[1] and "VCE_Q1" in lines[1]
