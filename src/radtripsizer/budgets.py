# ------------------------------------------------------------------------------
# budgets.py    Block sizes around the core and the budget lines
# ------------------------------------------------------------------------------
import json
from importlib import resources
from pathlib import Path

from radtripsizer import (bias, branches, capacitance, currents, frontend, gradient, handover,
                          mismatch, netlist, speed)
from radtripsizer import block as blocklib
from radtripsizer.record import rounded

# targets of the budget table
TRIP_SIGMA_MV      = mismatch.TOTAL_LIMIT_MV
QUIESCENT_A        = 8e-6
CORE_A             = 3.1e-6
DIVIDER_A          = 3.0e-6
LEAKAGE_A          = currents.LEAKAGE_BUDGET_A
VBC_V              = bias.VBC_LIMIT_V
VCE_V              = bias.VCE_LIMIT_V
HEADROOM_V         = bias.VDD_LOW_V
DELAY_NS           = frontend.DELAY_BUDGET_NS
DRIFT_MV           = 10.0
SWITCH_RATIO       = bias.SWITCH_RATIO_LIMIT
RAMP_S             = 20.0
SIGNOFF_MIN        = 35.0

# the quiescent point of the current budget
BUDGET_POINT = {"res": "bcs", "temp_c": 125.0, "vdd_v": 3.63}

CALIBRATION = "hbt_calibration.json"


class BudgetError(Exception):
    """A calibration or budget input that is missing or garbled."""


# ------------------------------------------------------------------------------
# HBT calibration
# ------------------------------------------------------------------------------

def calibration_table(path=None):
    """The committed core Monte Carlo calibration, one entry an array option."""
    source = Path(path) if path else resources.files("radtripsizer") / "data" / CALIBRATION
    try:
        table = json.loads(source.read_text())
    except OSError as error:
        raise BudgetError(f"HBT calibration cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"HBT calibration is garbled ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get("options"), list):
        raise BudgetError("HBT calibration holds no option list")
    return table


def calibration_factor(array, table):
    """Monte Carlo over first-order sigma for the record's array option and N."""
    for entry in table["options"]:
        if entry.get("layout") == array["layout"] and entry.get("n") == array["n"]:
            factor = entry.get("factor")
            if not (isinstance(factor, (int, float)) and 0.3 < factor < 3.0):
                raise BudgetError(f"HBT calibration factor of {array['layout']} N = "
                                  f"{array['n']} reads {factor!r}")
            return float(factor), entry
    raise BudgetError(f"no HBT calibration for the {array['layout']} array at N = {array['n']}")


# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

def mos_devices(block):
    """(type, W, L) of every MOS instance of the block, repeated by count."""
    kinds = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
    out = []
    tables = [block["frontend"]["devices"], block["block"]["devices"]]
    for device in (device for table in tables for device in table.values()):
        out += [(kinds[device["device"]], device["w_um"], device["l_um"])] * device["count"]
    cascode, switch = block["cascode"], block["mh"]
    out += [("nmos", cascode["w_um"], cascode["l_um"])] * 2
    out.append(("nmos", switch["w_um"], switch["l_um"]))
    return out


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def size(record, spec, runs_dir, calibration=None):
    """Divider, cascodes, MH and front end for a sized core, and every budget line."""
    runs_dir = Path(runs_dir)
    core_netlist = netlist.write(record, runs_dir / "core" / f"{record['cell']}.spice")
    trip_v, hysteresis_mv = spec.trip_rise_v, spec.hysteresis_mv

    # divider, cascodes and MH with their operating points
    operating = bias.size(record, core_netlist, runs_dir, trip_v, hysteresis_mv)
    divider = operating["divider"]

    # front end on the chosen string
    front = frontend.size(record, runs_dir, divider_ohm=divider["total_ohm"],
                          trip_rise_v=trip_v, hysteresis_v=hysteresis_mv * 1e-3)
    try:
        front["handover"] = handover.size(front, runs_dir / "handover")
    except handover.HandoverError as error:
        raise BudgetError(str(error)) from None
    block = {"divider": divider, "cascode": operating["cascode"], "mh": operating["switch"],
             "frontend": front, "block": blocklib.size(divider)}
    block["block"]["compensation"] = compensation(record, divider, runs_dir)
    devices = mos_devices(block)

    # currents, leakage and area
    table = currents.quiescent_table(record, divider, runs_dir)
    budget_point = _point(table["rows"])
    try:
        settled = branches.settled(block, budget_point, runs_dir)
    except branches.BranchError as error:
        raise BudgetError(str(error)) from None
    leakage = currents.leakage_line(record, runs_dir, devices)
    shift = currents.leakage_shift(record, runs_dir, table["resistances"], table["vbe"])
    area = currents.area_budget(record, divider, devices)

    # trip sigma
    factor, entry = calibration_factor(record["array"], calibration or calibration_table())
    unit_sigma = mismatch.rhigh_unit_sigma(divider["unit"]["w_um"], divider["unit"]["l_um"])
    terms = [mismatch.hbt_term(record, factor),
             mismatch.r2_r1_term(record),
             mismatch.divider_term(divider["ra"] + divider["rb"], divider["rc"],
                                   unit_sigma["sigma"], trip_v),
             mismatch.latch_load_term(front["mismatch_mv"]["load_mv"]),
             mismatch.mirrors_term(front["mismatch_mv"]["gain_mv"]),
             mismatch.prelatch_term(front["mismatch_mv"]["pre_latch_mv"])]
    sigma = mismatch.rss_table(terms)
    sigma["limit_mv"] = TRIP_SIGMA_MV
    sigma["calibration"] = {"factor": factor, "layout": entry["layout"], "n": entry["n"],
                            "run": entry.get("run", "")}

    block.update({
        "operating": {"rows": _compact(operating["rows"]), "extremes": operating["extremes"],
                      "passes": operating["passes"], "base": operating["base"],
                      "vsg_bench_v": operating["vsg_load_v"]},
        "currents": {"worst": table["worst"], "budget_point": budget_point,
                     "branches": {key: settled[key] for key in ("gain_a", "clamp_a")},
                     "leakage": leakage["worst"], "leakage_shift": _shift(shift),
                     "area": area},
        "mismatch": sigma,
    })
    block["speed"] = speed.size(record, block, runs_dir / "speed")
    block["gradient"] = gradient.size(record)
    block["budgets"] = lines(record, block)
    return rounded(block, 6)


def compensation(record, divider, runs_dir):
    """Compensation caps from the array nodes as the core presents them at tt,
    the base-collector coupling of the array and the strings' own capacitance."""
    nodes = capacitance.core_caps(record, "hbt_typ", 27.0, runs_dir, "caps_core")
    units = capacitance.unit_caps(record, "hbt_typ", 27.0, runs_dir, "caps_units",
                                  divider_um=(divider["unit"]["w_um"], divider["unit"]["l_um"]),
                                  hold_um=blocklib.HOLD_UNIT_UM)
    kick = capacitance.kick_caps(record, units)
    unit, hold = units["c_rhigh"], units["c_hold"]
    strings = {"vin":  unit * (divider["rb"] + divider["rc"]) / 2,
               "vcas": unit * (divider["ra"] + divider["rb"]) / 2
                       + hold * blocklib.HOLD_UNITS / 2}
    return blocklib.compensation(divider, nodes["vin"], nodes["c1"], nodes["c2"], kick, strings)


def _compact(rows):
    keys = ("corner", "temp_c", "vbc_q1", "vbc_q2", "vbc_ql", "vce_q1", "vce_q2",
            "headroom_v", "switch_ratio", "trip_rise_v", "trip_fall_v")
    return [{key: row[key] for key in keys if key in row} for row in rows]


def _point(rows):
    """Highest core and divider current at res_bcs, 125 C and 3.63 V."""
    chosen = [row for row in rows
              if row["corner"].endswith("_" + BUDGET_POINT["res"])
              and row["temp_c"] == BUDGET_POINT["temp_c"]
              and row["vdd_v"] == BUDGET_POINT["vdd_v"]]
    if not chosen:
        raise BudgetError("the quiescent table holds no res_bcs point at 125 C and 3.63 V")
    return currents.worst(chosen)


def _shift(shift):
    kept = {key: shift[key] for key in ("q1_side_a", "q2_side_a", "predicted_v", "vdd_shift_v",
                                        "vin_balance_v", "slope_a_per_v", "error_v")}
    kept["simulated_v"] = shift["simulated"]["shift_v"]
    return kept


# ------------------------------------------------------------------------------
# Budget lines
# ------------------------------------------------------------------------------

def _line(name, value, unit, target, met, basis):
    return {"name": name, "value": value, "unit": unit, "target": target, "met": met,
            "basis": basis}


def headroom_ss_cold(operating, vsg_v):
    """VSG(MP1) + VDSAT(MC) + VC at the slow MOS corners and -40 C, worst of them."""
    rows = [row for row in operating["rows"]
            if row["corner"].startswith("ss") and row["temp_c"] == -40.0]
    if not rows:
        raise BudgetError("the operating table holds no ss point at -40 C")
    return max(row["headroom_v"] for row in rows) - operating["vsg_bench_v"] + vsg_v


def drift_terms(record, block):
    """Drift terms at VDD in mV: curvature, leakage at 125 C, MH on-resistance."""
    divider, switch = block["divider"], block["mh"]
    trip = divider["trip_rise_v"]
    lower = divider["rc"] * divider["unit"]["r_ohm"]
    ron_span = switch["ron_worst_ohm"] - switch["ron_typ_ohm"]
    upper = (divider["ra"] + divider["rb"]) * divider["unit"]["r_ohm"]
    return {
        "curvature_mv": record["equations"]["drift_vdd_mv"],
        "leakage_mv":   abs(block["currents"]["leakage_shift"]["vdd_shift_v"]) * 1e3,
        "mh_mv":        trip * ron_span / (lower + switch["ron_typ_ohm"]) * 1e3,
        "base_mv":      divider["base_current_a"] * upper * 1e3,
    }


def lines(record, block):
    """Every line of the budget table, with its figure and whether it is met."""
    front, divider = block["frontend"], block["divider"]
    operating, flows = block["operating"], block["currents"]
    extremes = operating["extremes"]
    point = flows["budget_point"]
    vbc = max(extremes[key]["value"] for key in extremes if key.startswith("vbc_"))
    vce_key = max((f"vce_{role}" for role in bias.CONDUCTING), key=lambda key: extremes[key]["value"])
    vce = extremes[vce_key]
    headroom = headroom_ss_cold(operating, front["vsg_mp1_ss_m40_v"])
    drift = drift_terms(record, block)
    drift_total = sum(drift.values())
    # the settled branches come from the record's own devices at the budget
    # point (module branches); the front end's band model sets them to zero
    settled = flows["branches"]
    quiescent = (point["total_a"] + flows["leakage"]["total_a"] + settled["gain_a"]
                 + settled["clamp_a"])
    sigma = block["mismatch"]["total_mv"]
    slowest = block["speed"]["worst"]
    least, limit_mv = front["handover"]["least"], front["handover"]["limit_v"] * 1e3
    tilt = block["gradient"]
    shift_mv, _ = gradient.worst_mv(tilt)
    return [
        _line("trip sigma at VDD", sigma, "mV", TRIP_SIGMA_MV, sigma <= TRIP_SIGMA_MV,
              "RSS of the mismatch table, HBT term calibrated to the core Monte Carlo"),
        _line("quiescent current", quiescent * 1e6, "uA", QUIESCENT_A * 1e6,
              quiescent <= QUIESCENT_A,
              f"core, divider, settled branches and leakage at {point['corner']}, 125 C, "
              f"3.63 V, PGOOD {'high' if point['pgood'] else 'low'}"),
        _line("core current", point["core_a"] * 1e6, "uA", CORE_A * 1e6, None,
              f"(VIN - VBE1)/R2 above balance, VIN {point['vin_v']:.4f} V"),
        _line("divider current", point["divider_a"] * 1e6, "uA", DIVIDER_A * 1e6, None,
              f"{divider['total_ohm'] / 1e6:.3f} Mohm string"),
        _line("gain branches, settled", settled["gain_a"] * 1e6, "uA", None, None,
              "passed branch with the limiter's weaker diode on, and the reset of the other "
              "branch feeding it backwards"),
        _line("clamp pull-up, settled", settled["clamp_a"] * 1e6, "uA", None, None,
              "MD2 against MD1 once the clamp has let go"),
        _line("leakage at 125 C", flows["leakage"]["total_a"] * 1e9, "nA", LEAKAGE_A * 1e9,
              flows["leakage"]["total_a"] <= LEAKAGE_A,
              f"array and MOS junctions, worst at {flows['leakage']['corner']}"),
        _line("VBC of every npn13G2", vbc, "V", VBC_V, vbc <= VBC_V,
              "operating points at both trips, every corner and temperature"),
        _line("VCE of Q1 and Q2 at 3.63 V", vce["value"], "V", VCE_V, vce["value"] <= VCE_V,
              f"{vce_key[-2:].upper()} at {vce['corner']}, {vce['temp_c']:g} C"),
        _line("headroom at ss, -40 C", headroom, "V", HEADROOM_V, headroom <= HEADROOM_V,
              f"VSG(MP1) {front['vsg_mp1_ss_m40_v']:.3f} V + VDSAT(MC) + VC at 2.60 V"),
        _line("VSG(MP1) steered, hot", front["vsg_mp1_steered_v"], "V",
              frontend.STEERED_VSG_MAX_V, front["vsg_mp1_steered_v"] <= frontend.STEERED_VSG_MAX_V,
              f"both collector currents ({front['steered_a'] * 1e6:.3g} uA) through MP1 "
              f"at ss, bcs, bcs, 125 C and 2.90 V"),
        _line("delay, worst step", slowest["total_s"] * 1e9, "ns", DELAY_NS,
              slowest["total_s"] * 1e9 <= DELAY_NS,
              f"{slowest['step']} {slowest['start']} step at {slowest['corner']}, "
              f"{slowest['temp_c']:g} C, largest line {slowest['line']}"),
        _line("gain stage near a trip", front["band"]["total_a"] * 1e6, "uA", None, None,
              f"(M + 1) I/(1 + alpha), M = {front['m']}, alpha {front['alpha']}"),
        _line("pre-latch offset", front["pre_latch"]["sigma_mv"], "mV", None, None,
              "sigma at VDD through the first-stage gain, in the RSS"),
        _line("post-latch over pre-latch", least["margin_v"] * 1e3, "mV", limit_mv,
              least["margin_v"] * 1e3 >= limit_mv,
              f"least switching-point margin, {least['edge']} edge at {least['mos']}, "
              f"{least['temp_c']:g} C; {handover.MARGIN_SIGMAS:g} sigma (SR-10)"),
        _line("drift", drift_total, "mV", DRIFT_MV, drift_total <= DRIFT_MV,
              ", ".join(f"{name[:-3]} {value:.2f}" for name, value in drift.items())),
        _line("MH on-resistance over RC", block["mh"]["ratio_worst"], "1", SWITCH_RATIO,
              block["mh"]["ratio_worst"] <= SWITCH_RATIO,
              f"{block['mh']['ron_worst_ohm']:.0f} ohm at {block['mh']['worst_corner']}"),
        _line("R1/R2 gradient shift", shift_mv, "mV", None, None,
              f"rising trip under {tilt['gradient_per_um'] * 1e4:g} % per 100 um of rhigh sheet "
              f"resistance, first order, larger of x ({tilt['x_mv']:.4f}) and y ({tilt['y_mv']:.4f})"),
        _line("area", flows["area"]["total_um2"], "um2", None, None,
              "array, strings with dummies, MOS devices and guard rings"),
        _line("ramp run time", None, "s", RAMP_S, None,
              "measured on the extracted block, which is not laid out yet"),
        _line("signoff run in CI", None, "min", SIGNOFF_MIN, None,
              "wall time printed by the CI run"),
    ]


def table(block):
    """The budget lines as printed text."""
    rows = []
    for line in block["budgets"]:
        value = "-" if line["value"] is None else f"{line['value']:.4g}"
        target = "-" if line["target"] is None else f"{line['target']:g}"
        state = {True: "met", False: "MISSED", None: ""}[line["met"]]
        rows.append((line["name"], f"{value} {line['unit']}", target, state, line["basis"]))
    widths = [max(len(row[i]) for row in rows) for i in range(4)]
    head = (f"{'budget':<{widths[0]}}  {'figure':>{widths[1]}}  {'target':>{widths[2]}}  "
            f"{'':<{widths[3]}}  basis")
    out = [head]
    for row in rows:
        out.append(f"{row[0]:<{widths[0]}}  {row[1]:>{widths[1]}}  {row[2]:>{widths[2]}}  "
                   f"{row[3]:<{widths[3]}}  {row[4]}")
    return "\n".join(out)


def operating_table(block):
    """VBC and VCE of every npn13G2 role at every corner and temperature, as text."""
    rows = block["operating"]["rows"]
    keys = [key for key in ("vbc_q1", "vbc_q2", "vbc_ql", "vce_q1", "vce_q2") if key in rows[0]]
    head = f"{'corner':<11} {'temp C':>6} " + " ".join(f"{key.upper():>8}" for key in keys)
    out = ["npn13G2 operating points (V): VBC worst over 2.60 to 3.63 V, VCE at 3.63 V", head]
    for row in rows:
        out.append(f"{row['corner']:<11} {row['temp_c']:>6g} "
                   + " ".join(f"{row[key]:>8.4f}" for key in keys))
    return "\n".join(out)
