# ------------------------------------------------------------------------------
# test_sizing.py    Sizing of uvlo_core and the checks it makes
# ------------------------------------------------------------------------------
import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest

from radtripsizer import equations, netlist, record, sizing, spec, tech

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "uvlo_n4.toml")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return sizing.size(SPEC, tmp_path_factory.mktemp("runs"))


# ------------------------------------------------------------------------------
# rhigh unit
# ------------------------------------------------------------------------------

def test_unit_hand_calculation():
    """1360 ohm/sq over 12.84 um by (2.0 - 0.08) um, plus two heads of 80 ohm um / 2 um."""
    assert sizing.unit_resistance_hand(2.0, 12.84) == pytest.approx(9175.0, abs=0.1)


@pytest.mark.parametrize("w_um, l_um", [(2.0, 12.84), (3.0, 25.0)])
def test_unit_resistance_against_hand(tmp_path, w_um, l_um):
    simulated = sizing.unit_resistance(w_um, l_um, tmp_path)
    assert simulated == pytest.approx(sizing.unit_resistance_hand(w_um, l_um), rel=0.02)


def test_unit_length_on_grid():
    length = sizing.unit_length_hand(2.0, 9175.0)
    assert length == pytest.approx(12.84, abs=0.005)
    assert round(length / tech.GRID, 6) == round(length / tech.GRID)


# ------------------------------------------------------------------------------
# String choice
# ------------------------------------------------------------------------------

def test_tilt_by_hand():
    """A ratio 0.01 high doubles to a G error of 0.02 over a 10 mV DVBE swing."""
    assert sizing.tilt_vdd_mv(5.01, 5.0, 0.010, 2.8) == pytest.approx(0.02 * 10 * 2.8, rel=1e-9)


def test_choose_strings_takes_fewest_units():
    assert sizing.choose_strings(5.25, 73400.0, 2.0, 0.0236, 2.83) == (4, 21)


def test_choose_strings_passes_over_a_costly_ratio():
    # 4 units give 21/4, 0.05 off (6.7 mV at VDD); 5 units give 26/5, exact
    assert sizing.choose_strings(5.2, 73400.0, 2.0, 0.0236, 2.83) == (5, 26)


def test_choose_strings_passes_over_two_odd_strings():
    # 21/5 is exact but has no common centroid; 17/4, 25/6 and 38/9 cost
    # 6.7, 4.5 and 3.0 mV, and 42/10 is exact again
    assert sizing.choose_strings(4.2, 73400.0, 2.0, 0.0236, 2.83) == (10, 42)


@pytest.mark.parametrize("target", [4.06, 4.2, 4.43, 4.6, 5.22, 5.4])
def test_choose_strings_never_returns_two_odd_strings(target):
    n1, n2 = sizing.choose_strings(target, 73400.0, 2.0, 0.0236, 2.83)
    assert not (n1 % 2 and n2 % 2)
    assert sizing.tilt_vdd_mv(n2 / n1, target, 0.0236, 2.83) <= sizing.QUANTISATION_LIMIT_MV


def test_choose_strings_fails_past_limit(monkeypatch):
    monkeypatch.setattr(sizing, "QUANTISATION_LIMIT_MV", 0.0)
    with pytest.raises(sizing.SizingError, match="mV of drift at VDD"):
        sizing.choose_strings(math.pi, 73400.0, 2.0, 0.0236, 2.83)


def test_choose_strings_fails_without_a_unit_length():
    with pytest.raises(sizing.SizingError, match="gives a unit"):
        sizing.choose_strings(5.2, 1.0e7, 2.0, 0.0236, 2.83)


# ------------------------------------------------------------------------------
# Checks against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error_mv, passes", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_vinref_tolerance(error_mv, passes):
    if passes:
        assert sizing.check_vinref(1.0232, 1.0232 + error_mv * 1e-3) == pytest.approx(error_mv)
    else:
        with pytest.raises(sizing.SizingError, match="tolerance 2.0 mV"):
            sizing.check_vinref(1.0232, 1.0232 + error_mv * 1e-3)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_current_limit(ratio, passes):
    if passes:
        sizing.check_current(5.0e-7, 5.0e-7 * ratio)
    else:
        with pytest.raises(sizing.SizingError, match="limit 1 %"):
            sizing.check_current(5.0e-7, 5.0e-7 * ratio)


def test_vinref_check_refuses_nan():
    with pytest.raises(sizing.SizingError):
        sizing.check_vinref(1.0232, float("nan"))


# ------------------------------------------------------------------------------
# Sized core
# ------------------------------------------------------------------------------

def test_record_is_valid(sized):
    record.validate(sized)
    assert sized["cell"] == "uvlo_core_n4" and sized["kit"] == "ihp-sg13g2"
    assert sized["spec"] == SPEC.path
    assert sized["generator"].startswith("radtripsizer size")
    array = sized["array"]
    assert (array["layout"], array["n"], array["k"], array["nx"]) == ("tiles", 4, 1, 1)
    assert array["tile"] == "3x3"


def test_record_is_deterministic(sized, tmp_path):
    again = sizing.size(SPEC, tmp_path)
    assert json.dumps(again, indent=2) == json.dumps(sized, indent=2)


def test_unit_and_strings(sized):
    unit = sized["resistor_unit"]
    assert unit["w_um"] >= 2.0
    assert round(unit["l_um"] / tech.GRID, 6) == round(unit["l_um"] / tech.GRID)
    assert unit["r_ohm"] == pytest.approx(sizing.unit_resistance_hand(unit["w_um"], unit["l_um"]),
                                          rel=0.02)
    assert sized["r1"]["r_ohm"] == pytest.approx(sized["r1"]["units"] * unit["r_ohm"], rel=1e-6)
    assert sized["r2"]["r_ohm"] == pytest.approx(sized["r2"]["units"] * unit["r_ohm"], rel=1e-6)


def test_bias_current_at_27c(sized):
    bias = sized["bias"]
    assert bias["current_27c_a"] == pytest.approx(SPEC.current_a, rel=0.005)
    assert bias["current_ngspice_a"] == pytest.approx(bias["current_27c_a"], rel=0.01)


def test_ratio_and_its_cost(sized):
    found = sized["equations"]
    ratio = sized["r2"]["units"] / sized["r1"]["units"]
    assert found["r2_over_r1"] == pytest.approx(ratio, abs=1e-6)
    assert found["g"] == pytest.approx(2 * ratio, abs=1e-6)
    quantisation = found["quantisation"]
    assert quantisation["tilt_vdd_mv"] <= sizing.QUANTISATION_LIMIT_MV

    # the cost by hand: 2 dR times the DVBE swing times the divider gain
    fit = sized["vbe_fit"]
    swing = equations.dvbe(fit, 4, 125.0) - equations.dvbe(fit, 4, -40.0)
    by_hand = 2 * abs(ratio - found["r2_over_r1_target"]) * swing * found["divider_gain"] * 1e3
    assert quantisation["tilt_vdd_mv"] == pytest.approx(by_hand, abs=2e-3)


def test_vinref_against_balance_run(sized):
    found = sized["equations"]
    check = found["vinref_ngspice"]
    assert abs(check["vinref_v"] - found["vinref_v"]) * 1e3 <= sizing.VINREF_TOLERANCE_MV
    assert found["divider_gain"] == pytest.approx(SPEC.trip_rise_v / found["vinref_v"], rel=1e-5)


def test_drift_against_balance_runs(sized, tmp_path):
    """Balance runs at both ends and mid-range hold VINREF(T) and the predicted drift."""
    found, fit = sized["equations"], sized["vbe_fit"]
    simulated = []
    for temp in (SPEC.temp_min_c, SPEC.temp_mid_c, SPEC.temp_max_c):
        predicted = equations.vinref(fit, found["g"], SPEC.n, temp)
        run = sizing.core_balance(sized, predicted, tmp_path / f"t{int(temp + 50)}", temp_c=temp)
        sizing.check_vinref(predicted, run["vinref_v"])
        simulated.append(run["vinref_v"])

    # three points bound the bow from below; a wrong sign of the PTAT slope
    # would spread them by tens of mV
    spread_mv = (max(simulated) - min(simulated)) * 1e3
    assert spread_mv <= found["drift_vin_mv"] + 0.3


def test_balance_run_catches_half_the_ptat_term(sized, tmp_path):
    """R2 halved halves G, which the balance run must show far past the tolerance."""
    found = sized["equations"]
    halved = copy.deepcopy(sized)
    halved["r2"]["units"] //= 2
    run = sizing.core_balance(halved, found["vinref_v"], tmp_path)
    with pytest.raises(sizing.SizingError, match="misses the predicted"):
        sizing.check_vinref(found["vinref_v"], run["vinref_v"])
    assert found["vinref_v"] - run["vinref_v"] > 0.15


# ------------------------------------------------------------------------------
# Balance of the generated core
# ------------------------------------------------------------------------------

def _committed(cell):
    return json.loads((ROOT / "cells" / f"{cell}.sizing.json").read_text())


@pytest.mark.parametrize("cell", ["uvlo_core", "uvlo_core_k9", "uvlo_core_n4"])
def test_balance_of_the_generated_core(tmp_path, cell):
    """The committed record's own netlist balances at its predicted VINREF."""
    sized = _committed(cell)
    predicted = sized["equations"]["vinref_v"]
    run = sizing.core_balance(sized, predicted, tmp_path)
    sizing.check_vinref(predicted, run["vinref_v"])
    assert run["ic_a"] == pytest.approx(sized["bias"]["current_27c_a"], rel=0.01)


def test_balance_bench_instances_the_netlist(tmp_path):
    sized = _committed("uvlo_core_n4")
    sizing.core_balance(sized, sized["equations"]["vinref_v"], tmp_path)
    deck = (tmp_path / "core_balance" / "core_balance.sp").read_text()
    assert "\n".join(netlist.lines(sized)) in deck
    assert "\nXCORE vin c1 c2 0 uvlo_core_n4\n" in deck
    outside = deck.split(".ends uvlo_core_n4")[1]
    assert "npn13G2" not in outside and "rhigh" not in outside


def test_balance_bench_of_a_garbled_record_fails(tmp_path):
    sized = _committed("uvlo_core_n4")
    del sized["r2"]
    with pytest.raises(sizing.SizingError, match="core balance bench.*'r2'"):
        sizing.core_balance(sized, 1.0232, tmp_path)


def test_balance_bench_of_two_odd_strings_fails(tmp_path):
    sized = _committed("uvlo_core_n4")
    sized["r1"]["units"] = 9
    with pytest.raises(sizing.SizingError, match="core balance bench.*both odd"):
        sizing.core_balance(sized, 1.0232, tmp_path)


def test_failed_balance_run_is_a_sizing_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="core balance run failed"):
        sizing.core_balance(_committed("uvlo_core_n4"), 1.0232, tmp_path)


def test_unparsed_balance_output_fails(tmp_path, monkeypatch):
    def unreadable(name, deck, runs_dir, names):
        raise sizing.ngspice.SimulationError("figure 'vinref' is missing from the output")
    monkeypatch.setattr(sizing.ngspice, "run", unreadable)
    with pytest.raises(sizing.SizingError, match="vinref' is missing"):
        sizing.core_balance(_committed("uvlo_core_n4"), 1.0232, tmp_path)


def test_summary_names_the_sizes(sized):
    text = sizing.summary(sized)
    assert text.splitlines()[0] == "uvlo_core_n4 sizing"
    assert f"{sized['r1']['units']} units" in text and f"{sized['r2']['units']} units" in text
    assert "VINREF 27 C" in text


def test_size_failure_is_a_sizing_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="not under PDK_ROOT"):
        sizing.size(SPEC, tmp_path)


# ------------------------------------------------------------------------------
# Tiled arrays and leakage balance
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    return sizing.size(spec.load(ROOT / "specs" / "uvlo_k9.toml"), tmp_path_factory.mktemp("k9"))


def test_sizes_nine_tiles(tiled):
    record.validate(tiled)
    array = tiled["array"]
    assert tiled["cell"] == "uvlo_core_k9"
    assert (array["layout"], array["n"], array["k"], array["nx"]) == ("tiles", 8, 9, 1)
    assert tiled["bias"]["q2_unit_a"] == pytest.approx(tiled["bias"]["current_27c_a"] / 72,
                                                       rel=1e-6)
    assert tiled["equations"]["quantisation"]["tilt_vdd_mv"] <= sizing.QUANTISATION_LIMIT_MV
    assert abs(tiled["equations"]["vinref_ngspice"]["error_mv"]) <= sizing.VINREF_TOLERANCE_MV


def test_tiles_balance_with_a_unit_for_each_q2_unit(tiled):
    """Q2's 72 units against Q1's 9: 63 off units make the junctions equal."""
    assert tiled["array"]["off_units"] == (8 - 1) * 9
    assert tiled["array"]["off_nx"] == 1
    leakage = tiled["array"]["leakage"]
    assert leakage["unit_a"] == leakage["device_a"]
    assert leakage["ql_side_a"] == pytest.approx(63 * leakage["unit_a"], rel=1e-6)
    assert abs(leakage["residual_a"]) < 1e-6 * leakage["q2_side_a"]


def test_devices_size_with_fewer_off_units(tmp_path):
    text = (ROOT / "specs" / "uvlo_k9.toml").read_text()
    path = tmp_path / "devices.toml"
    path.write_text(text.replace('array             = "tiles"', 'array             = "devices"')
                    .replace('"uvlo_core_k9"', '"uvlo_core_d9"'))
    sized = sizing.size(spec.load(path), tmp_path / "runs")
    array = sized["array"]
    assert (array["layout"], array["nx"]) == ("devices", 8)
    assert sized["bias"]["q2_unit_a"] == pytest.approx(sized["bias"]["current_27c_a"] / 9,
                                                       rel=1e-6)
    # QL are Nx = 8 devices on top of Q1's nine units: 9 (1 - unit / device) of them
    leakage = array["leakage"]
    ratio = leakage["device_a"] / leakage["unit_a"]
    assert 1.0 < ratio < 8.0
    assert array["off_nx"] == 8
    assert array["off_units"] == round(9 * (1 - 1 / ratio)) < 9
    assert leakage["ql_side_a"] == pytest.approx(array["off_units"] * leakage["device_a"],
                                                 rel=1e-6)
    residual = leakage["q2_side_a"] - leakage["q1_side_a"] - leakage["ql_side_a"]
    assert leakage["residual_a"] == pytest.approx(residual, rel=1e-5)
    assert abs(leakage["residual_a"]) <= leakage["device_a"] / 2


def test_leakage_against_second_runs(tmp_path):
    """Against the plan's own probes at 125 C: about 86 pA a unit, 440 pA an Nx = 10 device."""
    unit, device = sizing.junction_leakage(10, 125.0, tmp_path)
    assert unit == pytest.approx(86e-12, rel=0.2)
    assert device == pytest.approx(440e-12, rel=0.2)


def test_leakage_grows_with_temperature(tmp_path):
    # ngspice's gmin puts a floor of about a pA under the 27 C figure
    cold, _ = sizing.junction_leakage(1, 27.0, tmp_path / "cold")
    hot, _ = sizing.junction_leakage(1, 125.0, tmp_path / "hot")
    assert hot > 10 * cold


@pytest.mark.parametrize("k, count, unit, device, off, expected", [
    (9, 72, 1.0, 1.0, 1.0, 63),    # tiles of N = 8: units
    (9, 72, 1.0, 1.02, 1.0, 64),   # 73.44 - 9 = 64.44 units
    (9, 72, 1.0, 1.03, 1.0, 65),   # 74.16 - 9 = 65.16 units
    (9, 9, 1.0, 4.4, 4.4, 7),      # devices: (39.6 - 9) / 4.4 = 6.95, up
    (9, 9, 1.0, 5.0, 5.0, 7),      # (45 - 9) / 5 = 7.2, down
    (4, 4, 1.0, 4.4, 4.4, 3),      # (17.6 - 4) / 4.4 = 3.09, down
    (4, 4, 1.0, 3.2, 3.2, 3),      # (12.8 - 4) / 3.2 = 2.75, up
    (4, 4, 2.0, 2.0, 2.0, 0),      # equal junctions need none
    (4, 4, 2.0, 1.0, 1.0, 0),      # a Q1 side that leaks more takes none
])
def test_off_unit_count_by_hand(k, count, unit, device, off, expected):
    assert sizing.off_units(k, count, unit, device, off) == expected


@pytest.mark.parametrize("layout, n, expected", [
    ("tiles", 8, {"count": 63, "off_nx": 1, "ql_side_a": 63e-10, "residual_a": 0.0}),
    ("devices", 8, {"count": 7, "off_nx": 8, "ql_side_a": 7 * 4.4e-10,
                    "residual_a": 9 * 4.4e-10 - 9e-10 - 7 * 4.4e-10}),
    ("devices", 10, {"count": 7, "off_nx": 10, "ql_side_a": 7 * 5.0e-10,
                     "residual_a": 9 * 5.0e-10 - 9e-10 - 7 * 5.0e-10}),
])
def test_leakage_figures_by_hand(tmp_path, monkeypatch, layout, n, expected):
    device = {1: 1e-10, 8: 4.4e-10, 10: 5.0e-10}
    monkeypatch.setattr(sizing, "junction_leakage", lambda nx, *args: (1e-10, device[nx]))
    chosen = dataclasses.replace(SPEC, array=layout, n=n, k=9, leakage_balance=True)
    count, figures = sizing.leakage_balance(chosen, tmp_path)
    assert count == expected["count"]
    assert figures["device_nx"] == expected["off_nx"] == chosen.q2_devices[1]
    assert figures["q1_side_a"] == pytest.approx(9e-10)
    assert figures["ql_side_a"] == pytest.approx(expected["ql_side_a"])
    assert figures["residual_a"] == pytest.approx(expected["residual_a"], abs=1e-18)


@pytest.mark.parametrize("unit, device", [(0.0, 1e-10), (-1e-11, 1e-10), (1e-10, 0.5e-10),
                                          (1e-10, 1e-10 * (1 - 2e-6))])
def test_unreadable_leakage_fails(tmp_path, monkeypatch, unit, device):
    monkeypatch.setattr(sizing.ngspice, "run",
                        lambda *args: {"leak_unit": unit, "leak_device": device})
    with pytest.raises(sizing.SizingError, match="leakage reads"):
        sizing.junction_leakage(8, 125.0, tmp_path)


def test_equal_devices_differing_in_the_last_digit_pass(tmp_path, monkeypatch):
    """Nx = 1 reads the same device twice: 9.0198570777e-11 against 9.0198567307e-11."""
    monkeypatch.setattr(sizing.ngspice, "run",
                        lambda *args: {"leak_unit": 9.0198570777e-11,
                                       "leak_device": 9.0198567307e-11})
    assert sizing.junction_leakage(1, 125.0, tmp_path)[0] == 9.0198570777e-11


def test_failed_leakage_run_is_a_sizing_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="leakage run failed"):
        sizing.junction_leakage(8, 125.0, tmp_path)


def test_no_off_units_unless_asked(sized):
    assert sized["array"]["off_units"] == 0 and "leakage" not in sized["array"]


def test_rounded_reaches_every_float():
    from radtripsizer.record import rounded
    value = {"a": 1.23456789, "b": [2.3456789, {"c": 3}], "d": "x", "e": True}
    assert rounded(value, 3) == {"a": 1.23, "b": [2.35, {"c": 3}], "d": "x", "e": True}
