# ------------------------------------------------------------------------------
# test_prediction.py    Predicted VINREF, slope and current against the bench
# ------------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import pytest

from radtripsizer import prediction, record

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"
CELLS = ROOT / "cells"

# the case log holds the designed core at 27 C and both slope points
TEMPS = [27.0, 17.0, 37.0]


def _record():
    return record.load(CELLS / "uvlo_core_n4.sizing.json")


def _fit(sized):
    return {key: sized["vbe_fit"][key] for key in ("a0", "a1", "a2", "m0", "m1")}


def _result(**changes):
    """A result whose rows all pass, with some measured values changed."""
    rows = {
        "vinref":        {"kind": "vinref", "predicted": 1.02319, "measured": 1.02308,
                          "tolerance": 2.0},
        "current":       {"kind": "current", "predicted": 5.0e-7, "measured": 4.99e-7,
                          "tolerance": 1.0},
        "slope":         {"kind": "slope", "predicted": -0.76, "measured": -1.83,
                          "tolerance": 10.0},
        "slope_raised":  {"kind": "slope", "predicted": 224.0, "measured": 222.8,
                          "tolerance": 10.0},
        "slope_lowered": {"kind": "slope", "predicted": -225.5, "measured": -226.5,
                          "tolerance": 10.0},
    }
    for name, measured in changes.items():
        rows[name]["measured"] = measured
    return {"figures": rows}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error_mv, passes", [(1.99, True), (-1.99, True),
                                              (2.01, False), (-2.01, False)])
def test_vinref_tolerance(error_mv, passes):
    predicted = 1.02319
    if passes:
        assert prediction.check_vinref(predicted, predicted + error_mv * 1e-3) == \
            pytest.approx(error_mv)
    else:
        with pytest.raises(prediction.PredictionError, match="tolerance 2 mV"):
            prediction.check_vinref(predicted, predicted + error_mv * 1e-3)


@pytest.mark.parametrize("error, passes", [(9.99, True), (-9.99, True),
                                           (10.01, False), (-10.01, False)])
def test_slope_tolerance(error, passes):
    if passes:
        assert prediction.check_slope(224.0, 224.0 + error) == pytest.approx(error)
    else:
        with pytest.raises(prediction.PredictionError, match="tolerance 10 uV/K"):
            prediction.check_slope(224.0, 224.0 + error)


@pytest.mark.parametrize("predicted, measured", [(224.0, -224.0), (-225.5, 225.5),
                                                 (224.0, 0.0), (-225.5, 0.0)])
def test_swapped_or_missing_slope_fails(predicted, measured):
    with pytest.raises(prediction.PredictionError, match="misses"):
        prediction.check_slope(predicted, measured)


def test_factor_two_in_a_term_fails():
    # PTAT term 1316.6 uV/K at the designed G of N = 4; halve it and the slope moves with it
    with pytest.raises(prediction.PredictionError):
        prediction.check_slope(-0.76, -0.76 - 1316.6 / 2)


@pytest.mark.parametrize("relative, passes", [(0.0099, True), (-0.0099, True),
                                              (0.0101, False), (-0.0101, False)])
def test_current_tolerance(relative, passes):
    predicted = 4.999859e-07
    if passes:
        assert prediction.check_current(predicted, predicted * (1 + relative)) == \
            pytest.approx(relative)
    else:
        with pytest.raises(prediction.PredictionError, match="tolerance 1 %"):
            prediction.check_current(predicted, predicted * (1 + relative))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_current_fails(factor):
    with pytest.raises(prediction.PredictionError, match="misses"):
        prediction.check_current(4.999859e-07, 4.999859e-07 * factor)


@pytest.mark.parametrize("check, predicted", [(prediction.check_vinref, 1.02319),
                                              (prediction.check_slope, 224.0),
                                              (prediction.check_current, 5e-7)])
@pytest.mark.parametrize("measured", [math.nan, math.inf, None])
def test_checks_refuse_a_value_that_is_not_a_number(check, predicted, measured):
    with pytest.raises(prediction.PredictionError, match="not a finite number"):
        check(predicted, measured)


def test_current_check_refuses_a_zero_prediction():
    with pytest.raises(prediction.PredictionError, match="predicted bias current"):
        prediction.check_current(0.0, 5e-7)


def test_result_that_holds_passes():
    prediction.check(_result())


def test_result_with_a_miss_fails():
    with pytest.raises(prediction.PredictionError, match="slope_raised"):
        prediction.check(_result(slope_raised=-222.8))


@pytest.mark.parametrize("first, second", [("vinref", "current"), ("current", "vinref")])
def test_result_names_every_miss(first, second):
    values = {"vinref": 1.03, "current": 1e-6}
    result = _result(**{first: values[first], second: values[second]})
    with pytest.raises(prediction.PredictionError) as caught:
        prediction.check(result)
    assert "VINREF" in str(caught.value) and "current" in str(caught.value)


@pytest.mark.parametrize("name", prediction.FIGURES)
def test_result_without_a_figure_fails(name):
    result = _result()
    del result["figures"][name]
    with pytest.raises(prediction.PredictionError, match=f"no figure {name}"):
        prediction.check(result)


def test_result_with_an_incomplete_row_fails():
    result = _result()
    del result["figures"]["slope"]["measured"]
    with pytest.raises(prediction.PredictionError, match="incomplete"):
        prediction.check(result)


# ------------------------------------------------------------------------------
# Detuned points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [+1, -1])
def test_detune_takes_the_fewest_units(direction):
    sized = _record()
    fit, n1, n2 = _fit(sized), sized["r1"]["units"], sized["r2"]["units"]
    units = prediction.detune_units(fit, 4, n1, n2, direction)

    def slope(r2):
        return prediction.equations.slope(fit, prediction.gain(n1, r2), 4, 27.0) * 1e6

    assert direction * slope(n2 + direction * units) >= prediction.DETUNE_SLOPE_UV_PER_K
    assert direction * slope(n2 + direction * (units - 1)) < prediction.DETUNE_SLOPE_UV_PER_K


def test_detune_that_cannot_be_reached_fails():
    sized = _record()
    with pytest.raises(prediction.PredictionError, match="no R2 of whole units"):
        prediction.detune_units(_fit(sized), 4, 8, 41, -1, target_uv_per_k=1e5)


def test_deck_lifts_the_vss_port_by_whole_units():
    cascode = {"w_um": 10.0, "l_um": 1.0, "vcas_ratio": prediction.VCAS_RATIO}
    lifted = prediction.deck(CELLS / "uvlo_core_n4.spice", "uvlo_core_n4", [17.0, 37.0], 1.08,
                             cascode, lift_units=3, unit=(2.0, 12.84))
    assert "Xcore vin c1 c2 vss uvlo_core" in lifted
    assert "XRX_1 vss RX_1 0 rhigh w=2e-6 l=12.84e-6 b=0" in lifted
    assert "XRX_3 RX_2 0 0 rhigh" in lifted
    assert "XMC1 d1 vcas c1 0 sg13_hv_nmos w=1e-05 l=1e-06 ng=1" in lifted

    grounded = prediction.deck(CELLS / "uvlo_core_n4.spice", "uvlo_core_n4", [17.0, 37.0], 1.02,
                               cascode)
    assert "Xcore vin c1 c2 0 uvlo_core" in grounded
    assert "XRX_" not in grounded


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_case_log_reads():
    rows = prediction.parse_log((CASES / "balance_ok.out").read_text(), TEMPS)
    assert rows[27.0]["vin_v"] == pytest.approx(1.0230746096, abs=1e-10)
    assert rows[37.0]["ic_a"] == pytest.approx(5.286316e-07, rel=1e-9)
    assert rows[17.0]["collector_v"] == pytest.approx(1.249358, abs=1e-9)


@pytest.mark.parametrize("case, message", [("balance_garbled.out", "unreadable"),
                                           ("balance_missing.out", "missing")])
def test_bad_log_fails(case, message):
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.parse_log((CASES / case).read_text(), TEMPS)


def test_log_without_a_temperature_fails():
    with pytest.raises(prediction.PredictionError, match="missing"):
        prediction.parse_log((CASES / "balance_ok.out").read_text(), [27.0, 47.0])


@pytest.mark.parametrize("kind, value, message", [("vinref_27", 0.0, "balance VIN"),
                                                  ("ic_27", -5e-7, "balance current"),
                                                  ("ic_27", 0.0, "balance current")])
def test_implausible_reading_fails(kind, value, message):
    figures = {"vinref_27": 1.023, "ic_27": 5e-7, "vc_27": 1.25, kind: value}
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.read(figures, [27.0])


def test_bench_that_prints_nothing_fails(tmp_path):
    text = "silent bench\nVsupply a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(prediction.PredictionError, match="missing"):
        prediction.balance("silent", text, [27.0], tmp_path)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(prediction.PredictionError, match="is not there"):
        prediction.run_prediction(_record(), tmp_path / "absent.spice", tmp_path)


def test_record_without_a_fit_fails(tmp_path):
    sized = _record()
    del sized["vbe_fit"]["m1"]
    with pytest.raises(prediction.PredictionError, match="sizing record"):
        prediction.run_prediction(sized, CELLS / "uvlo_core_n4.spice", tmp_path)


def test_garbled_record_fails(tmp_path):
    sized = _record()
    sized["bias"]["current_27c_a"] = "half a microamp"
    with pytest.raises(prediction.PredictionError, match="sizing record"):
        prediction.run_prediction(sized, CELLS / "uvlo_core_n4.spice", tmp_path)


@pytest.mark.parametrize("w_um, l_um, ratio", [(0.0, 1.0, 2.08), (10.0, -1.0, 2.08),
                                               (10.0, 1.0, 1.0), (10.0, 1.0, math.nan)])
def test_cascode_that_cannot_be_built_fails(tmp_path, w_um, l_um, ratio):
    with pytest.raises(prediction.PredictionError, match="cascode"):
        prediction.run_prediction(_record(), CELLS / "uvlo_core_n4.spice", tmp_path,
                                  w_um, l_um, ratio)


def test_netlist_of_another_record_fails(tmp_path):
    sized = copy.deepcopy(_record())
    sized["r2"]["units"] += 1
    with pytest.raises(prediction.PredictionError, match="not the netlist the record generates"):
        prediction.run_prediction(sized, CELLS / "uvlo_core_n4.spice", tmp_path)


# ------------------------------------------------------------------------------
# Bench run at N = 4
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    return prediction.run_prediction(_record(), CELLS / "uvlo_core_n4.spice", runs)


def test_prediction_holds_at_n4(measured):
    prediction.check(measured)
    figures = measured["figures"]
    assert all(row["passed"] for row in figures.values())
    assert figures["slope_raised"]["measured"] > prediction.DETUNE_SLOPE_UV_PER_K / 2
    assert figures["slope_lowered"]["measured"] < -prediction.DETUNE_SLOPE_UV_PER_K / 2
    assert measured["bench"]["vbc_v"] <= 0
    json.dumps(measured)


def _main(monkeypatch, tmp_path, result):
    monkeypatch.setattr(prediction, "run_prediction", lambda *args: copy.deepcopy(result))
    out = tmp_path / "prediction.json"
    status = prediction.main([str(CELLS / "uvlo_core_n4.sizing.json"),
                              str(CELLS / "uvlo_core_n4.spice"),
                              "--json", str(out), "--runs", str(tmp_path / "runs")])
    return status, json.loads(out.read_text())


def test_command_line_writes_the_table(measured, monkeypatch, tmp_path, capsys):
    status, written = _main(monkeypatch, tmp_path, measured)
    assert status == 0
    assert "slope_raised" in capsys.readouterr().out
    assert set(written["figures"]) == set(prediction.FIGURES)


def test_command_line_fails_on_a_miss(measured, monkeypatch, tmp_path, capsys):
    swapped = copy.deepcopy(measured)
    row = swapped["figures"]["slope_raised"]
    row["measured"] = -row["measured"]
    status, _ = _main(monkeypatch, tmp_path, swapped)
    assert status == 1
    captured = capsys.readouterr()
    assert "slope_raised" in captured.err
    assert "MISS" in captured.out


def test_command_line_fails_on_a_missing_record(tmp_path, capsys):
    status = prediction.main([str(tmp_path / "absent.json"), str(CELLS / "uvlo_core_n4.spice"),
                              "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "cannot be read" in capsys.readouterr().err
