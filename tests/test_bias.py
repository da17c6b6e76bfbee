# ------------------------------------------------------------------------------
# test_bias.py    Divider, cascodes, MH and the core's operating points
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from radtripsizer import bias, record

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "bias"

# The prediction takes VINREF at VBC = 0, so it leaves out the Early effect
# at VBC near -0.2 V and the rhigh body bias along the string: about 1 mV.
TRIP_AGREEMENT_MV = 2.0


def row(corner, temp_c, **values):
    return {"corner": corner, "temp_c": temp_c, **values}


# ------------------------------------------------------------------------------
# Trips
# ------------------------------------------------------------------------------

def test_trips_by_hand():
    """RA + RB = 180 units over RC = 100 and RH = 10, VINREF = 1 V."""
    rise, fall = bias.trips(80, 100, 100, 10, 1.0, 10e3)
    assert rise == pytest.approx(2.8, abs=1e-12)
    assert fall == pytest.approx(290 / 110, abs=1e-12)


def test_trips_with_base_current_and_switch_by_hand():
    # 1 nA through the 1.8 Mohm upper leg adds 1.8 mV to both trips; MH of
    # 100 ohm across RH of 100 kohm adds 99.9 ohm to the lower leg when on
    rise, fall = bias.trips(80, 100, 100, 10, 1.0, 10e3, base_a=1e-9, switch_ohm=100.0)
    lower_on = 1e6 + 1e5 * 100 / (1e5 + 100)
    assert rise == pytest.approx((1.8e6 + lower_on) / lower_on + 1.8e-3, abs=1e-12)
    assert fall == pytest.approx(290 / 110 + 1.8e-3, abs=1e-12)


# ------------------------------------------------------------------------------
# Count search
# ------------------------------------------------------------------------------

# VINREF = 1 V in 100 kohm units within 0.9 to 1.1 Mohm: the only divider is
# 6 upper, 3 RC and 1 RH units, with a rising trip of 3.0 V (100 mV high) and
# a falling trip of 2.5 V (hysteresis 500 mV, 350 mV from 150 mV).
SMALL = {"vinref_v": 1.0, "unit_ohm": 100e3, "trip_v": 2.9, "hysteresis_mv": 150.0,
         "total_ohm": 1.0e6, "span": 0.1}


@pytest.mark.parametrize("tolerance_mv, passes", [(100.01, True), (99.99, False)])
def test_count_search_trip_tolerance(tolerance_mv, passes):
    if passes:
        counts = bias.choose_counts(**SMALL, trip_tolerance_mv=tolerance_mv,
                                    hysteresis_tolerance_mv=400.0)
        assert (counts["upper"], counts["rc"], counts["rh"]) == (6, 3, 1)
        assert counts["trip_error_mv"] == pytest.approx(100.0)
    else:
        with pytest.raises(bias.BiasError, match="rising trip 3.0000 V misses 2.9000 V by 100.00 mV"):
            bias.choose_counts(**SMALL, trip_tolerance_mv=tolerance_mv,
                               hysteresis_tolerance_mv=400.0)


@pytest.mark.parametrize("tolerance_mv, passes", [(350.01, True), (349.99, False)])
def test_count_search_hysteresis_tolerance(tolerance_mv, passes):
    if passes:
        counts = bias.choose_counts(**SMALL, trip_tolerance_mv=101.0,
                                    hysteresis_tolerance_mv=tolerance_mv)
        assert counts["hysteresis_mv"] == pytest.approx(500.0)
    else:
        with pytest.raises(bias.BiasError, match="best hysteresis 500.00 mV"):
            bias.choose_counts(**SMALL, trip_tolerance_mv=101.0,
                               hysteresis_tolerance_mv=tolerance_mv)


def test_count_search_at_the_core_point():
    """Divider of uvlo_core: both errors inside 2 mV, total inside 2 Mohm +- 10 %."""
    counts = bias.choose_counts(1.02319, 6001.667, 2.90, 150.0, base_a=1.602e-9, switch_ohm=220.2)
    rise, fall = bias.trips(counts["upper"], 0, counts["rc"], counts["rh"], 1.02319, 6001.667,
                            1.602e-9, 220.2)
    assert abs(rise - 2.90) * 1e3 <= bias.TRIP_TOLERANCE_MV
    assert abs((rise - fall) * 1e3 - 150.0) <= bias.HYSTERESIS_TOLERANCE_MV
    assert counts["trip_rise_v"] == pytest.approx(rise)
    assert 1.8e6 <= counts["total_ohm"] <= 2.2e6


def test_count_search_fails_without_a_divider():
    with pytest.raises(bias.BiasError, match="no divider"):
        bias.choose_counts(1.0, 5e6, 2.9, 150.0)


def test_unit_is_the_largest_that_fits():
    length = bias.choose_unit(1.02319, 2.0, 2.90, 150.0, base_a=1.602e-9)
    chosen = bias.sizing.unit_resistance_hand(2.0, length)
    for target in bias.DIVIDER_UNIT_OHMS:
        unit_ohm = bias.sizing.unit_resistance_hand(2.0, bias.sizing.unit_length_hand(2.0, target))
        if unit_ohm > chosen * 1.001:
            with pytest.raises(bias.BiasError):
                bias.choose_counts(1.02319, unit_ohm, 2.90, 150.0, base_a=1.602e-9)


def test_divider_split_and_dummies():
    counts = {"upper": 209, "rc": 114, "rh": 10}
    unit = {"w_um": 2.0, "l_um": 8.36, "r_ohm": 6000.0}
    chosen = bias.divider(counts, 117, unit, 1.02319, 0.0, 0.0, 2.9, 150.0)
    assert (chosen["ra"], chosen["rb"], chosen["rc"], chosen["rh"]) == (92, 117, 114, 10)
    assert chosen["dummies"] == 18
    assert chosen["vcas_minus_vin_v"] == pytest.approx(2.6 * 117 / 333, abs=1e-4)
    for rb in (0, 209):
        with pytest.raises(bias.BiasError, match="does not fit"):
            bias.divider(counts, rb, unit, 1.02319, 0.0, 0.0, 2.9, 150.0)


# ------------------------------------------------------------------------------
# Worst cases and checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["vbc_q1", "vbc_q2", "vce_q1", "vce_ql"])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_in_either_order(key, order):
    rows = [row("tt", 27.0, **{key: -0.10}), row("ss_bcs_bcs", -40.0, **{key: -0.02}),
            row("ff_wcs_wcs", 125.0, **{key: -0.30})][::order]
    picked = bias.worst(rows, key)
    assert (picked["corner"], picked["temp_c"]) == ("ss_bcs_bcs", -40.0)


@pytest.mark.parametrize("value", [None, "abc", math.nan])
def test_worst_fails_on_a_missing_or_garbled_value(value):
    rows = [row("tt", 27.0, vbc_q1=-0.1), row("ss_bcs_bcs", -40.0, vbc_q1=value)]
    if value is None:
        del rows[1]["vbc_q1"]
    with pytest.raises(bias.BiasError, match="vbc_q1 at ss_bcs_bcs"):
        bias.worst(rows, "vbc_q1")


def test_worst_fails_without_rows():
    with pytest.raises(bias.BiasError, match="no rows"):
        bias.worst([], "vce_q1")


def table(vbc=-0.1, vce=0.9):
    return [row("tt", 27.0, vbc_q1=-0.2, vbc_q2=-0.2, vce_q1=0.8, vce_q2=0.8),
            row("ss_bcs_bcs", -40.0, vbc_q1=vbc, vbc_q2=-0.3, vce_q1=0.7, vce_q2=vce)]


@pytest.mark.parametrize("vbc, passes", [(-0.0005, True), (0.0005, False)])
def test_vbc_limit(vbc, passes):
    if passes:
        assert bias.check_operating_point(table(vbc=vbc), roles=("q1", "q2"))
    else:
        with pytest.raises(bias.BiasError, match=r"VBC of Q1 0.0005 V at ss_bcs_bcs, -40 C"):
            bias.check_operating_point(table(vbc=vbc), roles=("q1", "q2"))


@pytest.mark.parametrize("vce, passes", [(0.9995, True), (1.0005, False)])
def test_vce_limit(vce, passes):
    if passes:
        assert bias.check_operating_point(table(vce=vce), roles=("q1", "q2"))
    else:
        with pytest.raises(bias.BiasError, match=r"VCE of Q2 1.0005 V at ss_bcs_bcs, -40 C"):
            bias.check_operating_point(table(vce=vce), roles=("q1", "q2"))


def test_off_unit_vce_is_not_held_to_the_vce_line():
    """QL with its base on its emitter sits at VC1, well above 1.0 V at 3.63 V."""
    rows = table()
    for item in rows:
        item.update({"vbc_ql": -1.2, "vce_ql": 1.75})
    assert bias.check_operating_point(rows)
    rows[0]["vbc_ql"] = 0.001
    with pytest.raises(bias.BiasError, match="VBC of QL"):
        bias.check_operating_point(rows)


def test_operating_point_fails_without_off_unit_figures():
    with pytest.raises(bias.BiasError, match="vbc_ql"):
        bias.check_operating_point(table())


@pytest.mark.parametrize("headroom, passes", [(2.5995, True), (2.6005, False)])
def test_headroom_limit(headroom, passes):
    rows = [row("tt", 27.0, headroom_v=2.2), row("ss_bcs_bcs", -40.0, headroom_v=headroom)]
    if passes:
        assert bias.check_headroom(rows) == pytest.approx(2.6 - headroom)
    else:
        with pytest.raises(bias.BiasError, match="headroom 2.6005 V exceeds 2.6 V at ss_bcs_bcs"):
            bias.check_headroom(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_ratio_takes_the_worst_in_either_order(order):
    rows = [row("tt", 27.0, ron_ohm=200.0, unit_ohm=6000.0),
            row("ss_bcs_bcs", 125.0, ron_ohm=300.0, unit_ohm=5000.0),
            row("ff_bcs_bcs", -40.0, ron_ohm=150.0, unit_ohm=6500.0)][::order]
    ratio, picked = bias.switch_ratio(rows, 100)
    assert ratio == pytest.approx(300.0 / 500e3)
    assert picked["corner"] == "ss_bcs_bcs"


@pytest.mark.parametrize("ratio, passes",
                         [(0.9995e-3, True), (1.0005e-3, False), (math.nan, False)])
def test_switch_limit(ratio, passes):
    worst = row("ss_bcs_bcs", 125.0, ron_ohm=300.0)
    if passes:
        assert bias.check_switch(ratio, worst) == ratio
    else:
        with pytest.raises(bias.BiasError, match="MH on-resistance"):
            bias.check_switch(ratio, worst)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_bench_log_reads():
    rows = bias.read_bench((CASES / "bench_tt.out").read_text(), "tt", False)
    assert [r["temp_c"] for r in rows] == [-40.0, 27.0, 125.0]
    assert rows[0]["vce_q1"] == pytest.approx(1.0256444916)
    assert rows[0]["vbc_q1"] == pytest.approx(-5.604370572e-02)
    assert rows[0]["trip_rise_v"] == pytest.approx(2.899664)
    assert rows[0]["headroom_v"] > 1.1


@pytest.mark.parametrize("case, message", [("bench_garbled.out", "unreadable value"),
                                           ("bench_missing.out", "'vce_q1_125' is missing")])
def test_bench_log_garbled_or_missing_fails(case, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.read_bench((CASES / case).read_text(), "tt", False)


def test_bench_log_without_off_units_fails_for_an_array_with_them():
    with pytest.raises(bias.BiasError, match="vbc_ql_on_m40"):
        bias.read_bench((CASES / "bench_tt.out").read_text(), "tt", True)


def test_bench_log_with_crossed_trips_fails():
    text = (CASES / "bench_tt.out").read_text()
    text = text.replace("trip_fall_27 = 2.7495050000e+00", "trip_fall_27 = 2.9500000000e+00")
    with pytest.raises(bias.BiasError, match="falling trip of 2.95 V"):
        bias.read_bench(text, "tt", False)


def test_bench_log_with_a_short_sweep_fails():
    text = (CASES / "bench_tt.out").read_text()
    text = text.replace("vdd_end_125 = 3.6300000000e+00", "vdd_end_125 = 3.0000000000e+00")
    with pytest.raises(bias.BiasError, match="ends its sweep at 3.0 V"):
        bias.read_bench(text, "tt", False)


# ------------------------------------------------------------------------------
# Sized records against ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module", params=["uvlo_core", "uvlo_core_k9"])
def sized(request, tmp_path_factory):
    cell = request.param
    sizing_record = record.load(ROOT / "cells" / f"{cell}.sizing.json")
    result = bias.size(sizing_record, ROOT / "cells" / f"{cell}.spice",
                       tmp_path_factory.mktemp(f"bias_{cell}"))
    return sizing_record, result


def test_divider_meets_its_tolerances(sized):
    _, result = sized
    divider = result["divider"]
    assert abs(divider["trip_error_mv"]) <= bias.TRIP_TOLERANCE_MV
    assert abs(divider["hysteresis_error_mv"]) <= bias.HYSTERESIS_TOLERANCE_MV


def test_predicted_trips_against_the_bench(sized):
    _, result = sized
    typical = next(r for r in result["rows"] if r["corner"] == "tt" and r["temp_c"] == 27.0)
    divider = result["divider"]
    assert abs(typical["trip_rise_v"] - divider["trip_rise_v"]) * 1e3 <= TRIP_AGREEMENT_MV
    assert abs(typical["trip_fall_v"] - divider["trip_fall_v"]) * 1e3 <= TRIP_AGREEMENT_MV


def test_every_vbc_at_most_zero(sized):
    _, result = sized
    for role in result["roles"]:
        assert bias.worst(result["rows"], f"vbc_{role}")[f"vbc_{role}"] <= bias.VBC_LIMIT_V


def test_headroom_and_switch_hold(sized):
    _, result = sized
    bias.check_headroom(result["rows"])
    worst = bias.worst(result["rows"], "switch_ratio")
    bias.check_switch(worst["switch_ratio"], worst)


def test_summary_prints_both_errors(sized):
    _, result = sized
    lines = bias.summary(result)
    assert lines[1].startswith("trip_rise") and "error" in lines[1]
    assert lines[2].startswith("hysteresis") and "error" in lines[2]
    assert any(line.startswith("vce_q1") for line in lines)


@pytest.mark.xfail(strict=True, raises=bias.BiasError,
                   reason="VCE of Q1 at 3.63 V reads 1.04 V (K = 9) and 1.08 V (K = 1) at "
                   "ff_wcs_wcs and -40 C once RB holds VBC <= 0 at 2.60 V, ss_bcs_bcs and -40 C. "
                   "VCAS follows VDD, so no RB meets both limits")
def test_operating_point_check(sized):
    _, result = sized
    bias.check(result)
