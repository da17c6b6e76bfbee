# ------------------------------------------------------------------------------
# test_currents.py    Quiescent current, leakage shift, leakage and area
# ------------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import pytest

from radtripsizer import currents, equations, layout, netlist, ngspice, record
from standin import sized as standin

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "currents"
CORE    = ROOT / "cells" / "uvlo_core_n4.sizing.json"
CORE_K9 = ROOT / "cells" / "uvlo_core_k9.sizing.json"

# provisional divider: 2 x 40 um units, rising trip near 2.90 V at VINREF 1.023 V
DIVIDER = json.loads((CASES / "divider.json").read_text())


def _vt(temp_c):
    return equations.K_OVER_Q * equations.kelvin(temp_c)


@pytest.fixture(scope="module")
def core_runs(tmp_path_factory):
    """Quiescent table, core-current check and leakage shift of uvlo_core."""
    runs = tmp_path_factory.mktemp("core")
    sized = record.load(CORE)
    table = currents.quiescent_table(sized, DIVIDER, runs)
    current = currents.current_check(sized, DIVIDER, ROOT / "cells" / "uvlo_core_n4.spice",
                                     runs, table)
    shift = currents.leakage_shift(sized, runs, table["resistances"], table["vbe"])
    return {"record": sized, "table": table, "current": current, "shift": shift, "runs": runs}


def _no_ql(path):
    """The tiled N = 8, K = 9 core without its QL units, as a leakage_balance = false
    variant of uvlo_k9 sizes it: the same strings, unit and fit."""
    sized = record.load(path)
    sized["array"]["off_units"] = 0
    sized["array"].pop("leakage", None)
    sized["cell"] = "core_k9_no_ql"
    return sized


# ------------------------------------------------------------------------------
# Core equations by hand
# ------------------------------------------------------------------------------

def test_core_current_by_hand():
    """VIN 1.28 V, VBE1 0.6 V, R2 376 kohm: (1.28 - 0.6) / 376k = 1.8085 uA.

    IC1 is set to twice IC2 and to the law current, so VBE1 is exactly 0.6 V,
    and R1 is chosen so that Q2 carries the rest: IC2 R1 = VT ln(N IC1/IC2).
    """
    total = (1.28 - 0.6) / 376e3
    ic1, ic2 = 2 * total / 3, total / 3
    r1 = _vt(27.0) * math.log(4 * 2) / ic2
    point = currents.core_point(1.28, 4, r1, 376e3, 0.6, ic1, 1.0, 27.0)
    assert point["core_a"] == pytest.approx(1.8085106e-6, rel=1e-6)
    assert point["ic1_a"] == pytest.approx(ic1, rel=1e-9)
    assert point["ic2_a"] == pytest.approx(ic2, rel=1e-9)
    assert point["vbe1_v"] == pytest.approx(0.6, abs=1e-9)


def test_core_current_with_base_current_by_hand():
    """With beta = 100 each emitter carries 1.01 IC, through R2 and Q2's through R1."""
    beta, m, temp = 100.0, 1.02, 125.0
    ic1, ic2 = 2.0e-6, 1.2e-6
    gain = 1 + 1 / beta
    r2 = 250e3
    r1 = m * _vt(temp) * math.log(8 * ic1 / ic2) / (ic2 * gain)
    vin = 0.55 + m * _vt(temp) * math.log(ic1 / 1.0e-6) + (ic1 + ic2) * gain * r2
    point = currents.core_point(vin, 8, r1, r2, 0.55, 1.0e-6, m, temp, beta)
    assert point["ic1_a"] == pytest.approx(ic1, rel=1e-9)
    assert point["ic2_a"] == pytest.approx(ic2, rel=1e-9)
    assert point["core_a"] == pytest.approx((ic1 + ic2) * gain, rel=1e-9)


def test_balance_by_hand():
    """At balance IC1 = IC2 = VT ln N / R1, and VIN = VBE1 + 2 I R2."""
    r1, r2, temp = 73.4e3, 376e3, 27.0
    law = _vt(temp) * math.log(4) / r1
    core = {"n": 4, "r1_ohm": r1, "r2_ohm": r2, "vbe_law_v": 0.7, "law_a": law,
            "m": 1.0, "temp_c": temp, "beta": math.inf}
    vin, slope = currents.balance(core)
    assert vin == pytest.approx(0.7 + 2 * law * r2, abs=1e-9)
    assert slope > 0


def test_divider_by_hand():
    """PGOOD high: VIN = VDD (RC + RH) / (RA + RB + RC + RH) without base current."""
    core = {"n": 4, "r1_ohm": 73.4e3, "r2_ohm": 376e3, "vbe_law_v": 0.75, "law_a": 0.5e-6,
            "m": 1.0, "temp_c": 27.0, "beta": math.inf}
    high = currents.quiescent_point(3.63, True, DIVIDER, 28e3, core)
    assert high["vin_v"] == pytest.approx(3.63 * 51 / 137, rel=1e-9)
    assert high["divider_a"] == pytest.approx(high["vin_v"] / (51 * 28e3), rel=1e-12)
    low = currents.quiescent_point(2.5, False, DIVIDER, 28e3, core)
    assert low["vin_v"] == pytest.approx(2.5 * 47 / 133, rel=1e-9)


def test_base_current_loads_the_tap():
    """The base current times the tap's Thevenin resistance comes off VIN."""
    core = {"n": 4, "r1_ohm": 73.4e3, "r2_ohm": 376e3, "vbe_law_v": 0.75, "law_a": 0.5e-6,
            "m": 1.0, "temp_c": 27.0, "beta": 50.0}
    point = currents.quiescent_point(3.63, True, DIVIDER, 28e3, core)
    upper, lower = 86 * 28e3, 51 * 28e3
    base = (point["ic1_a"] + point["ic2_a"]) / 50.0
    expected = 3.63 * lower / (upper + lower) - base * upper * lower / (upper + lower)
    assert point["vin_v"] == pytest.approx(expected, abs=1e-9)
    assert point["total_a"] == pytest.approx(point["core_a"] + point["divider_a"], rel=1e-12)


def test_trips_and_pgood():
    rising, falling = currents.divider_trips(DIVIDER, 1.023)
    assert rising == pytest.approx(1.023 * 133 / 47)
    assert falling == pytest.approx(1.023 * 137 / 51)
    assert currents.pgood_state(2.5, rising, falling) is False
    assert currents.pgood_state(3.3, rising, falling) is True
    with pytest.raises(currents.CurrentsError, match="hysteresis band"):
        currents.pgood_state(2.85, rising, falling)


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------

def _row(corner, total):
    return {"corner": corner, "temp_c": 125.0, "vdd_v": 3.63, "total_a": total}


@pytest.mark.parametrize("values", [(5.0e-6, 5.2e-6), (5.2e-6, 5.0e-6)])
def test_worst_takes_the_greatest_in_either_order(values):
    rows = [_row("a", values[0]), _row("b", values[1])]
    assert currents.worst(rows)["total_a"] == 5.2e-6


@pytest.mark.parametrize("bad", [None, float("nan"), "5e-6"])
def test_worst_fails_on_a_missing_value(bad):
    with pytest.raises(currents.CurrentsError, match="no finite"):
        currents.worst([_row("a", 5.0e-6), _row("b", bad)])


def test_worst_fails_without_points():
    with pytest.raises(currents.CurrentsError, match="no quiescent points"):
        currents.worst([])


# ------------------------------------------------------------------------------
# Checks and their tolerances
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("relative, passes", [(0.0299, True), (-0.0299, True),
                                              (0.0301, False), (-0.0301, False)])
def test_core_current_tolerance(relative, passes):
    predicted = 3.5e-6
    simulated = predicted * (1 + relative)
    if passes:
        assert currents.check_core_current(predicted, simulated) == pytest.approx(relative)
    else:
        with pytest.raises(currents.CurrentsError, match="tolerance 3 %"):
            currents.check_core_current(predicted, simulated)


@pytest.mark.parametrize("simulated", [float("nan"), float("inf")])
def test_core_current_check_fails_on_a_bad_figure(simulated):
    with pytest.raises(currents.CurrentsError):
        currents.check_core_current(3.5e-6, simulated)


@pytest.mark.parametrize("predicted_mv, error_mv, passes", [
    (4.0, 0.599, True), (4.0, -0.599, True), (4.0, 0.611, False), (4.0, -0.611, False),
    (-4.0, 0.599, True), (-4.0, -0.611, False),
    (0.0, 0.0049, True), (0.0, -0.0051, False),
])
def test_shift_tolerance(predicted_mv, error_mv, passes):
    """15 % of the prediction plus 5 uV: 0.605 mV at 4 mV, 5 uV at zero."""
    predicted, simulated = predicted_mv * 1e-3, (predicted_mv + error_mv) * 1e-3
    if passes:
        assert currents.check_shift(predicted, simulated) == pytest.approx(error_mv * 1e-3)
    else:
        with pytest.raises(currents.CurrentsError, match="misses the predicted"):
            currents.check_shift(predicted, simulated)


def test_shift_check_fails_on_a_bad_figure():
    with pytest.raises(currents.CurrentsError, match="not finite"):
        currents.check_shift(4e-3, float("nan"))


def test_shift_sign_and_size():
    """5.4 nA more on Q2's collector over 1.35 uA/V moves balance up by 4 mV."""
    assert currents.predicted_shift(0.77e-9, 6.17e-9, 1.35e-6) == pytest.approx(4.0e-3)
    assert currents.predicted_shift(6.17e-9, 0.77e-9, 1.35e-6) == pytest.approx(-4.0e-3)
    with pytest.raises(currents.CurrentsError, match="not positive"):
        currents.predicted_shift(0.77e-9, 6.17e-9, 0.0)


@pytest.mark.parametrize("total, passes", [(299.9e-9, True), (300.1e-9, False)])
def test_leakage_budget(total, passes):
    if passes:
        assert currents.check_leakage(total) == pytest.approx(0.1e-9)
    else:
        with pytest.raises(currents.CurrentsError, match="exceeds the budget"):
            currents.check_leakage(total)


@pytest.mark.parametrize("total", [float("nan"), -1e-9])
def test_leakage_check_fails_on_a_bad_figure(total):
    with pytest.raises(currents.CurrentsError, match="not a current"):
        currents.check_leakage(total)


def test_junction_sides_count_ql_on_q1():
    sized = standin(n=8, k=9, off_units=63)
    assert currents.junction_sides(sized, 1.0, 1.0) == (72.0, 72.0)
    # devices array: 4 units and 3 off devices of 5 units' leakage against 4 devices
    sized = standin(n=8, k=4, layout="devices", off_units=3)
    assert currents.junction_sides(sized, 1.0, 5.0) == (19.0, 20.0)


# ------------------------------------------------------------------------------
# Inputs and ngspice output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda d: d.pop("rh"),
    lambda d: d.update(rc=0),
    lambda d: d.update(ra=True),
    lambda d: d.update(rb=2.5),
    lambda d: d["unit"].pop("l_um"),
    lambda d: d["unit"].update(w_um=-2.0),
    lambda d: d.pop("unit"),
])
def test_garbled_divider_fails(change):
    divider = copy.deepcopy(DIVIDER)
    change(divider)
    with pytest.raises(currents.CurrentsError):
        currents.check_divider(divider)


@pytest.mark.parametrize("devices", [[("nmos", 6.0)], [("jfet", 6.0, 1.0)],
                                     [("pmos", 0.0, 1.0)], ["nmos"]])
def test_garbled_mos_list_fails(devices):
    with pytest.raises(currents.CurrentsError):
        currents.check_mos(devices)


def test_core_log_as_read():
    figures = ngspice.parse((CASES / "core_ok.out").read_text(), currents.CORE_FIGURES)
    found = currents.core_figures(figures, 3.63)
    assert found["core_a"] == pytest.approx(3.5496236e-6)


@pytest.mark.parametrize("case, message", [("core_garbled.out", "unreadable"),
                                           ("core_missing.out", "missing"),
                                           ("core_twice.out", "printed 2 times")])
def test_core_log_faults(case, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse((CASES / case).read_text(), currents.CORE_FIGURES)


@pytest.mark.parametrize("name, value", [("core_current", -3.5e-6), ("divider_current", 0.0),
                                         ("vin_tap", 3.7)])
def test_core_figures_of_a_dead_core_fail(name, value):
    figures = {"core_current": 3.5e-6, "divider_current": 1.5e-6, "vin_tap": 1.35}
    figures[name] = value
    with pytest.raises(currents.CurrentsError, match="core bench reads"):
        currents.core_figures(figures, 3.63)


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = currents.unit_deck("res_typ", record.load(CORE), DIVIDER, [27.0])
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("print"))
    with pytest.raises(currents.CurrentsError, match="missing"):
        currents._figures("currents_rhigh_res_typ", deck, tmp_path, ["r_core_27"])


def test_missing_netlist_fails(tmp_path):
    guess = {"vin_v": 1.35, "ve_v": 0.75}
    with pytest.raises(currents.CurrentsError, match="no core netlist"):
        currents.core_bench(record.load(CORE), DIVIDER, tmp_path / "none.spice", guess, tmp_path)


# ------------------------------------------------------------------------------
# Bench netlist
# ------------------------------------------------------------------------------

def test_bench_core_rewires_each_substrate():
    sized = standin(n=8, k=9, off_units=63)
    text = currents.bench_core(sized).splitlines()
    generated = "\n".join(netlist.lines(sized)).splitlines()
    assert any(line.startswith(".subckt") and line.endswith("VIN C1 C2 VSS S1 S2") for line in text)
    rows = [line.split() for line in text if line.startswith("XQ")]
    bodies = {(row[0].split("_")[0], row[4]) for row in rows}
    assert bodies == {("XQ1", "S1"), ("XQL", "S1"), ("XQ2", "S2"), ("XQD", "VSS")}
    assert len(rows) == len([line for line in generated if line.startswith("XQ")])
    resistors = [line for line in text if line.startswith("XR")]
    assert resistors == [line for line in generated if line.startswith("XR")]


def test_bench_core_fails_on_an_unknown_body(monkeypatch):
    monkeypatch.setattr(netlist, "lines", lambda sized: [".subckt x VIN C1 C2 VSS",
                                                         "XQ1_1 C1 VIN E SUB npn13G2 Nx=1"])
    with pytest.raises(currents.CurrentsError, match="body on VSS"):
        currents.bench_core(standin())


# ------------------------------------------------------------------------------
# Area budget
# ------------------------------------------------------------------------------

def test_area_lines_by_hand():
    sized = standin(n=4, k=1, r1=8, r2=38)
    budget = currents.area_budget(sized, DIVIDER, [("nmos", 6.0, 1.0)])
    lines = {line["name"]: line["area_um2"] for line in budget["lines"]}
    plan = layout.array_plan(sized)
    assert lines["array"] == pytest.approx(plan["width"] * plan["height"])
    assert lines["array"] + lines["array guard ring"] == pytest.approx(
        layout.array_box(sized)["area_um2"])

    # 137 divider units of 3.0 x 44.7 um in 3 rows of 46 and two dummies
    assert lines["divider units"] == pytest.approx(3 * 48 * 3.0 * 44.7)

    # a 6/1 device with 0.5 um source and drain and 1 um all round
    assert lines["MOS devices"] == pytest.approx((6 + 2) * (1 + 1 + 2))
    assert budget["total_um2"] == pytest.approx(sum(lines.values()))
    assert "total" in currents.area_lines(budget)[-1]


def test_area_without_mos_devices_has_no_ring():
    budget = currents.area_budget(standin(), DIVIDER)
    lines = {line["name"]: line["area_um2"] for line in budget["lines"]}
    assert lines["MOS devices"] == 0 and lines["MOS guard ring"] == 0


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

def test_quiescent_table_covers_every_point(core_runs):
    rows = core_runs["table"]["rows"]
    assert len(rows) == 3 * 9 * 3
    assert {row["corner"] for row in rows} == set(currents.CORNERS)
    assert all(row["pgood"] == (row["vdd_v"] > 3.0) for row in rows)
    top = core_runs["table"]["worst"]
    assert top["total_a"] == max(row["total_a"] for row in rows)

    # the hot, low-resistance corner at the top of the supply draws most
    assert (top["temp_c"], top["vdd_v"]) == (125.0, 3.63) and top["corner"].endswith("_bcs")


def test_core_current_against_ngspice(core_runs):
    check = core_runs["current"]
    assert abs(check["error"]) < 0.01
    assert check["predicted"]["vin_v"] == pytest.approx(check["simulated"]["vin_v"], abs=1e-3)


def test_halved_r2_misses_ngspice(core_runs):
    """A prediction made with R2 off by a factor of 2 fails the check."""
    sized = core_runs["record"]
    table = core_runs["table"]
    core = currents.core_arguments(sized, table["resistances"], table["vbe"],
                                   "hbt_typ", "res_bcs", 125.0)
    core["r2_ohm"] *= 2
    unit = table["resistances"]["res_bcs"][125.0]["divider"]
    wrong = currents.quiescent_point(3.63, True, DIVIDER, unit, core)
    with pytest.raises(currents.CurrentsError, match="misses the predicted"):
        currents.check_core_current(wrong["core_a"], core_runs["current"]["simulated"]["core_a"])


def test_leakage_shift_of_the_small_core(core_runs):
    shift = core_runs["shift"]
    assert shift["q2_side_a"] == pytest.approx(4 * shift["q1_side_a"])
    assert shift["predicted_v"] > 0


def test_leakage_shift_without_ql(tmp_path):
    """N = 8, K = 9 without QL shifts by some 4 mV at VIN; a factor 2 must fail."""
    sized = _no_ql(CORE_K9)
    resistances = currents.unit_resistances(sized, DIVIDER, tmp_path, [125.0], ["res_typ"])
    vbes = currents.vbe_corners(sized, resistances, tmp_path, [125.0], ["hbt_typ"])
    shift = currents.leakage_shift(sized, tmp_path, resistances, vbes)
    assert 2e-3 < shift["predicted_v"] < 8e-3
    for factor in (0.5, 2.0):
        with pytest.raises(currents.CurrentsError, match="misses the predicted"):
            currents.check_shift(shift["predicted_v"] * factor, shift["simulated"]["shift_v"])


def test_vbe_fit_of_another_record_fails(tmp_path):
    """A record whose fit no longer matches the kit fails at hbt_typ."""
    sized = record.load(CORE)
    sized["vbe_fit"]["a0"] += 1e-3
    resistances = currents.unit_resistances(sized, DIVIDER, tmp_path, [27.0], ["res_typ"])
    with pytest.raises(currents.CurrentsError, match="misses the record's fit"):
        currents.vbe_corners(sized, resistances, tmp_path, [27.0], ["hbt_typ"])


def test_vbe_shifts_need_the_typical_corner(tmp_path):
    sized = record.load(CORE)
    resistances = currents.unit_resistances(sized, DIVIDER, tmp_path, [27.0], ["res_typ"])
    with pytest.raises(currents.CurrentsError, match="need the hbt_typ corner"):
        currents.vbe_corners(sized, resistances, tmp_path, [27.0], ["hbt_wcs"])


def test_leakage_line_with_mos_devices(tmp_path):
    sized = record.load(CORE)
    devices = [("nmos", 6.0, 1.0), ("pmos", 10.0, 2.0), ("nmos", 6.0, 1.0)]
    line = currents.leakage_line(sized, tmp_path, devices, corners=("tt", "ff_bcs_bcs"))
    rows = {row["corner"]: row for row in line["rows"]}
    assert rows["ff_bcs_bcs"]["mos_a"] > rows["tt"]["mos_a"] > 0
    assert line["worst"]["corner"] == "ff_bcs_bcs"
    assert line["worst"]["total_a"] < currents.LEAKAGE_BUDGET_A
