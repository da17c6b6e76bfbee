# ------------------------------------------------------------------------------
# test_predictions.py    The predict step's checks, report and table
# ------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from radtripsizer import predictions

CASES = Path(__file__).resolve().parent / "cases" / "predictions"


def _row(kind, predicted, measured, error, tolerance, unit="V", error_unit="mV", **more):
    return {"kind": kind, "unit": unit, "predicted": predicted, "measured": measured,
            "error": error, "error_unit": error_unit, "tolerance": tolerance, **more}


def _result():
    slope = dict(unit="uV/K", error_unit="uV/K")
    core = {"cell": "c", "n": 8, "k": 9, "corner": "mos_tt, hbt_typ, res_typ",
            "bench": {"cascode_w_um": 10, "cascode_l_um": 1},
            "figures": {
                "vinref":        _row("vinref", 1.0230, 1.0227, -0.3, 2.0),
                "current":       _row("current", 5e-7, 4.99e-7, -0.2, 1.0, unit="A",
                                      error_unit="%"),
                "slope":         _row("slope", -2.0, -2.9, -0.9, 10.0, g=7.9, **slope),
                "slope_raised":  _row("slope", 211.9, 210.9, -1.0, 10.0, g=9.0, **slope),
                "slope_lowered": _row("slope", -216.0, -216.8, -0.8, 10.0, g=6.8, **slope)}}
    return {"cell": "c", "core": core,
            "current": {"hbt": "hbt_typ", "res": "res_bcs", "temp_c": 125.0, "vdd_v": 3.63,
                        "error": 0.004, "tolerance": 0.03, "predicted_a": 3.38e-6,
                        "simulated_a": 3.39e-6},
            "leakage_shift": {"predicted_v": 0.0, "simulated_v": 0.0},
            "hbt_sigma": {"predicted_mv": 14.0, "mc_mv": 13.0, "samples": 40, "seeds": [1, 40],
                          "factor": 1.0, "error": 14 / 13 - 1, "limit": 0.2, "passed": True},
            "wall_s": 1.0}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_vcas_ratio_by_hand():
    """RB 117 over RC 114: VCAS sits 2.026 times VIN with MH on."""
    assert predictions.vcas_ratio({"rb": 117, "rc": 114}) == pytest.approx(231 / 114)


def test_result_that_holds_passes():
    assert predictions.misses(_result()) == []
    assert predictions.check(_result())


@pytest.mark.parametrize("error, passes", [(0.0299, True), (-0.0299, True),
                                           (0.0301, False), (-0.0301, False)])
def test_core_current_tolerance(error, passes):
    result = _result()
    result["current"]["error"] = error
    assert (predictions.misses(result) == []) is passes


def test_hbt_miss_is_named():
    result = _result()
    result["hbt_sigma"].update({"passed": False, "mc_mv": 10.0, "error": 0.4})
    found = predictions.misses(result)
    assert len(found) == 1 and "HBT trip sigma" in found[0]


def test_every_miss_is_named():
    result = _result()
    result["core"]["figures"]["vinref"]["measured"] = 1.0256
    result["current"]["error"] = float("nan")
    result["hbt_sigma"]["passed"] = False
    with pytest.raises(predictions.PredictionsError) as caught:
        predictions.check(result)
    text = str(caught.value)
    assert "VINREF" in text and "core current" in text and "HBT" in text


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_round_trip(tmp_path):
    path = predictions.save(_result(), tmp_path / "c.predictions.json")
    assert predictions.load(path) == json.loads(json.dumps(_result()))


@pytest.mark.parametrize("name, words", [("missing.json", "cannot be read"),
                                         ("garbled.json", "garbled"),
                                         ("no_hbt.json", "missing 'hbt_sigma'")])
def test_bad_report_fails(name, words):
    with pytest.raises(predictions.PredictionsError, match=words):
        predictions.load(CASES / name)


def test_table_names_each_check():
    text = predictions.table(_result())
    assert "core current at res_bcs" in text and "leakage shift" in text
    assert "Monte Carlo 13.00 mV over 40 samples, seeds 1 to 40" in text
