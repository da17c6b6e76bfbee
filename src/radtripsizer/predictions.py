# ------------------------------------------------------------------------------
# predictions.py    Predictions of a sizing record held against ngspice
# ------------------------------------------------------------------------------
import json
import time
from pathlib import Path

from radtripsizer import budgets, currents, mismatch, prediction


class PredictionsError(Exception):
    """A prediction that misses its tolerance, or a report that cannot be read."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def vcas_ratio(divider):
    """VCAS over VIN at the rising trip, with MH on: (RB + RC) / RC."""
    return (divider["rb"] + divider["rc"]) / divider["rc"]


def run(sized, netlist_path, runs_dir, samples=mismatch.SAMPLES):
    """Core with cascodes, core current, and the HBT sigma against a Monte Carlo."""
    runs_dir = Path(runs_dir)
    started = time.perf_counter()
    cascode, divider = sized["cascode"], sized["divider"]

    # VINREF, slope and current with the record's cascodes and VCAS tap
    core = prediction.run_prediction(sized, netlist_path, runs_dir / "core",
                                     cascode["w_um"], cascode["l_um"], vcas_ratio(divider))

    # core current at res_bcs, 125 C and 3.63 V with PGOOD high
    table = currents.quiescent_table(sized, divider, runs_dir / "currents")
    current = currents.current_check(sized, divider, netlist_path, runs_dir / "currents", table)

    # calibrated HBT term against a fixed-seed Monte Carlo of this core
    factor = sized["mismatch"]["calibration"]["factor"]
    predicted = mismatch.predicted_hbt_mv(sized, factor)
    carlo = mismatch.mc_run(sized, netlist_path, runs_dir / "mc", samples)
    try:
        error = mismatch.check_hbt(predicted, carlo["trip_sigma_mv"])
        passed = True
    except mismatch.MismatchError:
        error, passed = predicted / carlo["trip_sigma_mv"] - 1, False

    return {
        "cell":    sized["cell"],
        "core":    core,
        "current": {key: current[key] for key in ("hbt", "res", "temp_c", "vdd_v", "error",
                                                  "tolerance")}
                   | {"predicted_a": current["predicted"]["core_a"],
                      "simulated_a": current["simulated"]["core_a"]},
        "leakage_shift": sized["currents"]["leakage_shift"],
        "hbt_sigma": {"predicted_mv": predicted, "mc_mv": carlo["trip_sigma_mv"],
                      "samples": carlo["count"], "seeds": [carlo["seeds"][0], carlo["seeds"][-1]],
                      "factor": factor, "error": error, "limit": mismatch.HBT_LIMIT,
                      "passed": passed},
        "wall_s": round(time.perf_counter() - started, 1),
    }


# ------------------------------------------------------------------------------
# Checks, report and table
# ------------------------------------------------------------------------------

def misses(result):
    """Every prediction of a result that misses its tolerance, as text."""
    found = []
    try:
        prediction.check(result["core"])
    except prediction.PredictionError as error:
        found.append(str(error))
    current = result["current"]
    if not abs(current["error"]) <= current["tolerance"]:
        found.append(f"core current {current['simulated_a']:.4g} A against "
                     f"{current['predicted_a']:.4g} A predicted ({current['error'] * 100:+.2f} %)")
    hbt = result["hbt_sigma"]
    if not hbt["passed"]:
        found.append(f"HBT trip sigma {hbt['predicted_mv']:.3f} mV predicted against "
                     f"{hbt['mc_mv']:.3f} mV by Monte Carlo ({hbt['error'] * 100:+.1f} %)")
    return found


def check(result):
    found = misses(result)
    if found:
        raise PredictionsError(f"{result['cell']}: " + "; ".join(found))
    return True


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2) + "\n")
    return path


def load(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise PredictionsError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PredictionsError(f"{path}: garbled JSON ({error})") from None
    for key in ("cell", "core", "current", "leakage_shift", "hbt_sigma"):
        if key not in result:
            raise PredictionsError(f"{path}: missing '{key}'")
    return result


def table(result):
    current, shift, hbt = result["current"], result["leakage_shift"], result["hbt_sigma"]
    lines = [prediction.table(result["core"]), "",
             f"core current at {current['res']}, {current['temp_c']:g} C, {current['vdd_v']:g} V: "
             f"predicted {current['predicted_a'] * 1e6:.4f} uA, ngspice "
             f"{current['simulated_a'] * 1e6:.4f} uA ({current['error'] * 100:+.2f} %, "
             f"tolerance {current['tolerance'] * 100:g} %)",
             f"leakage shift at 125 C: predicted {shift['predicted_v'] * 1e3:.4f} mV, ngspice "
             f"{shift['simulated_v'] * 1e3:.4f} mV at VIN",
             f"HBT trip sigma: predicted {hbt['predicted_mv']:.2f} mV (factor {hbt['factor']:.3f}), "
             f"Monte Carlo {hbt['mc_mv']:.2f} mV over {hbt['samples']} samples, seeds "
             f"{hbt['seeds'][0]} to {hbt['seeds'][1]} ({hbt['error'] * 100:+.1f} %, limit "
             f"{hbt['limit'] * 100:.0f} %)",
             f"wall time {result['wall_s']} s"]
    return "\n".join(lines)
