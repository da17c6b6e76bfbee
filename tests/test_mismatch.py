# ------------------------------------------------------------------------------
# test_mismatch.py    HBT term, core Monte Carlo, RSS table and its checks
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from radtripsizer import kit, mismatch, record

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
CELLS = ROOT / "cells"

VT_27C_MV = 25.864925785892996


def _record(layout="tiles", n=8, k=25, g=7.0, gain=2.84):
    return {
        "cell":          "core_x",
        "array":         {"layout": layout, "n": n, "k": k, "nx": n if layout == "devices" else 1,
                          "off_units": 0},
        "resistor_unit": {"w_um": 2.0, "l_um": 10.0, "r_ohm": 7000.0},
        "r1":            {"units": 16, "r_ohm": 112000.0},
        "r2":            {"units": 64, "r_ohm": 448000.0},
        "bias":          {"dvbe_v": 0.054},
        "equations":     {"g": g, "divider_gain": gain, "vinref_v": 1.02},
    }


# made-up rhigh model text in the kit's R3_CMC form
MODEL = """
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0
+weff=w-0.04e-6
NR1 1 bn 2 dt rmod_rhigh L=leff W=weff
.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+xw=-0.04
{mismatch}
.ends rhigh
"""
MISMATCH = "+smm_rsh=5  ; relative\n+smm_w=0.01 ; absolute\n+smm_l=0.01 ; absolute"


# ------------------------------------------------------------------------------
# First-order HBT term
# ------------------------------------------------------------------------------

def test_formula_by_hand():
    # G = 7, K = 25, Q2 = 200: 0.1 VT sqrt(64/25 + 49/200) at 27 C
    result = mismatch.sigma_vin_formula(_record())
    assert (result["q1_count"], result["q2_count"]) == (25, 200)
    assert result["vt_mv"] == pytest.approx(VT_27C_MV, rel=1e-9)
    assert result["sigma_vin_mv"] == pytest.approx(4.331892, rel=1e-6)
    assert result["trip_sigma_mv"] == pytest.approx(12.302575, rel=1e-6)


def test_formula_tiles_against_devices():
    tiles = mismatch.sigma_vin_formula(_record("tiles", 8, 25))
    devices = mismatch.sigma_vin_formula(_record("devices", 8, 25))
    assert devices["q2_count"] == 25

    # 0.1 VT sqrt(64/25 + 49/25)
    assert devices["sigma_vin_mv"] == pytest.approx(5.498959, rel=1e-6)
    assert devices["sigma_vin_mv"] > tiles["sigma_vin_mv"]


def test_formula_of_a_garbled_record_fails():
    bad = _record()
    bad["equations"]["g"] = float("nan")
    with pytest.raises(mismatch.MismatchError, match="G is not a finite number"):
        mismatch.sigma_vin_formula(bad)


def test_area_sigma_is_the_kits():
    path = kit.root() / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod_mismatch.lib"
    block = re.search(r"^\.subckt npn13G2 c b e bn$(.*?)^\.ends", path.read_text(errors="replace"),
                      re.MULTILINE | re.DOTALL)
    assert block, "no npn13G2 subcircuit in the kit's mismatch model"
    found = re.findall(r"qarea='agauss\(1,\s*([0-9.]+)", block.group(1))
    assert [float(value) for value in found] == [mismatch.AREA_SIGMA]


# ------------------------------------------------------------------------------
# Monte Carlo output
# ------------------------------------------------------------------------------

def test_samples_read_in_seed_order():
    text = (CASES / "mc_good.out").read_text()
    assert mismatch.mc_samples(text, [1, 2, 3]) == [1.07621, 1.052286, 1.072934]


def test_garbled_output_fails():
    text = (CASES / "mc_garbled.out").read_text()
    with pytest.raises(mismatch.MismatchError, match="'vinref_2' has an unreadable value"):
        mismatch.mc_samples(text, [1, 2, 3])


def test_missing_sample_fails():
    text = (CASES / "mc_missing.out").read_text()
    with pytest.raises(mismatch.MismatchError, match="'vinref_3' is missing"):
        mismatch.mc_samples(text, [1, 2, 3])


def test_empty_output_fails():
    with pytest.raises(mismatch.MismatchError, match="'vinref_1' is missing"):
        mismatch.mc_samples("", [1, 2])


@pytest.mark.parametrize("count", [1, 0, -3, 2.0])
def test_too_few_samples_fail(count):
    with pytest.raises(mismatch.MismatchError, match="at least 2 samples"):
        mismatch.seeds(1, count)


def test_summary_of_one_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="at least 2 samples, not 1"):
        mismatch.summarize([1.02], [1], 2.84)


def test_summary_of_a_non_finite_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="seed 2 is not a finite number"):
        mismatch.summarize([1.02, float("inf"), 1.03], [1, 2, 3], 2.84)


def test_summary_of_equal_samples_fails():
    with pytest.raises(mismatch.MismatchError, match="not drawn for each seed"):
        mismatch.summarize([1.02, 1.02, 1.02], [1, 2, 3], 2.84)


def test_summary_by_hand():
    result = mismatch.summarize([1.01, 1.02, 1.03], [4, 5, 6], 3.0)
    assert result["mean_v"] == pytest.approx(1.02)
    assert result["sigma_vin_mv"] == pytest.approx(10.0)
    assert result["trip_sigma_mv"] == pytest.approx(30.0)
    assert result["seeds"] == [4, 5, 6]


# ------------------------------------------------------------------------------
# Monte Carlo runs
# ------------------------------------------------------------------------------

def test_run_without_a_netlist_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no netlist"):
        mismatch.mc_run(_record(), tmp_path / "none.spice", tmp_path)


def test_run_without_a_crossing_fails(tmp_path):
    # collector loads that never balance, so no sample can be found
    path = tmp_path / "core_x.spice"
    path.write_text(".subckt core_x VIN C1 C2 VSS\nR1 C1 VSS 1k\nR2 C2 VSS 2k\n"
                    "R3 VIN VSS 1k\n.ends core_x\n")
    with pytest.raises(mismatch.MismatchError, match=r"core_x_mc.*measure\s+coarse"):
        mismatch.mc_run(_record(), path, tmp_path, count=2, name="core_x_mc")


def test_seeds_redraw_and_repeat(tmp_path):
    data = record.load(CELLS / "uvlo_core.sizing.json")
    path = CELLS / "uvlo_core.spice"
    first = mismatch.mc_run(data, path, tmp_path, count=2, first_seed=1, name="first")
    second = mismatch.mc_run(data, path, tmp_path, count=2, first_seed=2, name="second")
    assert first["samples_v"][1] == second["samples_v"][0]
    assert first["samples_v"][0] != first["samples_v"][1]


def test_core_monte_carlo_against_formula(tmp_path):
    # one real 40-sample run of the K = 1, N = 4 core, about 10 s
    data = record.load(CELLS / "uvlo_core.sizing.json")
    result = mismatch.mc_run(data, CELLS / "uvlo_core.spice", tmp_path)
    formula = mismatch.sigma_vin_formula(data)
    assert result["count"] == 40 and len(set(result["samples_v"])) == 40
    mismatch.check_hbt(formula["trip_sigma_mv"], result["trip_sigma_mv"])


# ------------------------------------------------------------------------------
# Calibration and the HBT check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("predicted", [12.0, 8.0, 11.99, 8.01])
def test_check_hbt_inside(predicted):
    assert abs(mismatch.check_hbt(predicted, 10.0)) <= 0.2


@pytest.mark.parametrize("predicted, sign", [(12.01, r"\+20\.1 %"), (7.99, r"-20\.1 %")])
def test_check_hbt_past(predicted, sign):
    with pytest.raises(mismatch.MismatchError, match=sign):
        mismatch.check_hbt(predicted, 10.0)


@pytest.mark.parametrize("measured", [0.0, -1.0, float("nan")])
def test_check_hbt_of_a_bad_measure_fails(measured):
    with pytest.raises(mismatch.MismatchError, match="measured sigma"):
        mismatch.check_hbt(10.0, measured)


def test_calibration_by_hand():
    factor = mismatch.calibration_factor(13.8, 12.0)
    assert factor == pytest.approx(1.15)
    assert mismatch.predicted_hbt_mv(_record(), factor) == pytest.approx(1.15 * 12.302575, rel=1e-6)


def test_calibration_is_the_geometric_mean_in_any_order():
    # ratios 1.15, 1.10 and 1.375: the mean of their logs is that of 1.2026
    rows = [{"array": "tiles", "n": 8, "k": 9, "formula_mv": 20.0, "mc_mv": 23.0},
            {"array": "tiles", "n": 8, "k": 25, "formula_mv": 12.0, "mc_mv": 13.2},
            {"array": "tiles", "n": 8, "k": 49, "formula_mv": 8.0, "mc_mv": 11.0}]
    factor = (1.15 * 1.10 * 1.375) ** (1 / 3)
    for order in (rows, rows[::-1]):
        (option,) = mismatch.calibrate(order)
        assert option["factor"] == pytest.approx(factor)
        checks = {check["k"]: check for check in option["checks"]}
        assert checks[9]["predicted_mv"] == pytest.approx(20.0 * factor)
        assert all(check["passed"] for check in checks.values())


@pytest.mark.parametrize("mc_49, passes", [(8.0 * 1.2 * 1.2 ** 0.5 / 0.8, False),
                                           (10.9, True)])
def test_calibration_holds_each_k_within_20_percent(mc_49, passes):
    rows = [{"array": "tiles", "n": 8, "k": 9, "formula_mv": 20.0, "mc_mv": 20.0},
            {"array": "tiles", "n": 8, "k": 25, "formula_mv": 12.0, "mc_mv": 12.0},
            {"array": "tiles", "n": 8, "k": 49, "formula_mv": 8.0, "mc_mv": mc_49}]
    (option,) = mismatch.calibrate(rows)
    assert option["checks"][2]["passed"] is passes
    if not passes:
        with pytest.raises(mismatch.MismatchError, match="at K = 49"):
            mismatch.calibration_file([option], 100, 1, 10.0)


def test_calibration_without_every_point_fails():
    rows = [{"array": "tiles", "n": 8, "k": 9, "formula_mv": 20.0, "mc_mv": 23.0},
            {"array": "tiles", "n": 8, "k": 49, "formula_mv": 8.0, "failed": "crossing"}]
    (option,) = mismatch.calibrate(rows)
    assert option["failed"] == "no Monte Carlo at K = 25, 49"
    with pytest.raises(mismatch.MismatchError, match="no Monte Carlo"):
        mismatch.calibration_file([option], 100, 1, 10.0)


def test_calibration_file_names_its_generator():
    rows = [{"array": "devices", "n": 8, "k": k, "formula_mv": 10.0, "mc_mv": 11.0}
            for k in (9, 25, 49)]
    table = mismatch.calibration_file(mismatch.calibrate(rows), 100, 1, 10.0)
    assert "radtripsizer.mismatch" in table["generator"]
    assert table["options"][0]["factor"] == 1.1 and table["samples"] == 100


# ------------------------------------------------------------------------------
# Resistor terms
# ------------------------------------------------------------------------------

def test_unit_sigma_from_the_model_by_hand():
    # W 1.96 um drawn into the model, 1.92 um effective, L 10 um
    result = mismatch.rhigh_unit_sigma(2.0, 10.0, MODEL.format(mismatch=MISMATCH))
    sheet = 0.05 / math.sqrt(1.96 * 10)
    across = 0.01 / math.sqrt(10) / 1.92
    along = 0.01 / math.sqrt(1.96) / 10
    assert result["sigma"] == pytest.approx(math.hypot(sheet, across, along), rel=1e-12)
    assert result["sigma"] == pytest.approx(0.01143564, rel=1e-6)


def test_unit_sigma_without_model_mismatch_is_five_percent_um():
    result = mismatch.rhigh_unit_sigma(2.0, 10.0, MODEL.format(mismatch=""))
    assert result["sigma"] == pytest.approx(0.05 / math.sqrt(20))
    assert "no rhigh mismatch" in result["source"]


@pytest.mark.parametrize("text, words", [
    ("", "0 rhigh subcircuits"),
    (MODEL.format(mismatch="+smm_rsh=5"), "only part of its mismatch"),
    (MODEL.format(mismatch=MISMATCH).replace("+xw=-0.04\n", ""), "no width offset"),
    (MODEL.format(mismatch=MISMATCH + "\n+smm_w=0.02"), "'smm_w' 2 times"),
])
def test_garbled_model_fails(text, words):
    with pytest.raises(mismatch.MismatchError, match=words):
        mismatch.rhigh_unit_sigma(2.0, 10.0, text)


def test_kit_model_has_rhigh_mismatch():
    assert "kit rhigh mismatch model" in mismatch.rhigh_unit_sigma(2.0, 10.0)["source"]


def test_r2_r1_term_by_hand():
    # s 1.1436 %, sqrt(1/16 + 1/64), G DVBE = 8 x 54 mV, D = 2.84
    term = mismatch.r2_r1_term(_record(g=8.0), MODEL.format(mismatch=MISMATCH))
    assert term["sigma_mv"] == pytest.approx(3.921549, rel=1e-6)
    assert term["unit"] == "mV at VDD"
    assert (term["inputs"]["n1"], term["inputs"]["n2"]) == (16, 64)


def test_divider_term_by_hand():
    # D = 3, (2/3) sqrt(1/20 + 1/10) 1 % of 2.9 V
    term = mismatch.divider_term(20, 10, 0.01, 2.9)
    assert term["inputs"]["D"] == pytest.approx(3.0)
    assert term["sigma_mv"] == pytest.approx(7.487768, rel=1e-6)


@pytest.mark.parametrize("upper, lower", [(0, 10), (20, 0), (20.0, 10)])
def test_divider_without_units_fails(upper, lower):
    with pytest.raises(mismatch.MismatchError, match="leg needs at least one unit"):
        mismatch.divider_term(upper, lower, 0.01, 2.9)


# ------------------------------------------------------------------------------
# RSS table and total
# ------------------------------------------------------------------------------

def test_rss_table_in_both_orders():
    terms = [mismatch.given_term("a", 3.0, "hand"), mismatch.latch_load_term(4.0),
             mismatch.mirrors_term(0.0)]
    for order in (terms, terms[::-1]):
        table = mismatch.rss_table(order)
        assert table["total_mv"] == pytest.approx(5.0)
        assert table["largest"] == "latch_load"
        shares = {row["name"]: row["share"] for row in table["rows"]}
        assert shares == pytest.approx({"a": 0.36, "latch_load": 0.64, "mirrors": 0.0})


@pytest.mark.parametrize("terms, words", [
    ([], "no terms"),
    ([{"sigma_mv": 1.0}], "no name or sigma_mv"),
    ([{"name": "a", "sigma_mv": -1.0}], "negative"),
    ([{"name": "a", "sigma_mv": float("nan")}], "not a finite number"),
    ([{"name": "a", "sigma_mv": 1.0}, {"name": "a", "sigma_mv": 2.0}], "given twice"),
])
def test_bad_rss_table_fails(terms, words):
    with pytest.raises(mismatch.MismatchError, match=words):
        mismatch.rss_table(terms)


def test_check_total_inside():
    assert mismatch.check_total(17.99) == pytest.approx(0.01)


@pytest.mark.parametrize("total", [18.01, float("nan")])
def test_check_total_past(total):
    with pytest.raises(mismatch.MismatchError, match="RSS total"):
        mismatch.check_total(total)
