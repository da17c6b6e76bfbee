# ------------------------------------------------------------------------------
# speed.py    Delay budget of every moving node at every corner
# ------------------------------------------------------------------------------
import math

from radtripsizer import block as blocklib
from radtripsizer import capacitance, frontend, kit
from radtripsizer.record import rounded

TEMPS     = (-40.0, 27.0, 125.0)
STEPS     = ("rise", "fall")
STARTS    = ("rail", "near")
LINES     = ("vin", "hysteresis", "cascode", "collectors", "load", "mirror", "gain_out",
             "pre_latch", "post_latch")

DECISION_S = 1e-6           # window over which the held gates may drift


class SpeedError(Exception):
    """A delay budget that cannot be formed from its record or runs."""


# ------------------------------------------------------------------------------
# Tap ratios
# ------------------------------------------------------------------------------

def instant_ratio(caps, vin_f, pgood, gate_f=0.0):
    """Share of a supply step that VIN takes at once, from the cmim chain.

    The two nodes VCAS (with gate_f of its own to VSS) and VIN (with vin_f)
    share the charge of the step. With PGOOD high HBN sits at VDD, so the
    injection cap joins the upper side.
    """
    if not vin_f > 0:
        raise SpeedError(f"VIN capacitance must be positive, not {vin_f}")
    upper, middle = caps["CA"], caps["CB"]
    inject = caps.get("CINJ", 0.0)
    lower = caps["CC"] + vin_f + inject
    top = 1.0 if pgood else 0.0

    # CA (1 - v) = CB (v - u) + Cg v and CB (v - u) + CINJ top = lower u
    a, b = upper + middle + gate_f, -middle
    c, d = -middle, middle + lower
    e, f = upper, inject * top
    return (a * f - c * e) / (a * d - b * c)


def tap_overdrive(ratio_now, ratio_dc, start_v, trip_v, step_v):
    """VIN overdrive at once after a step from start_v to step_v past trip_v."""
    end_v = trip_v + step_v if start_v < trip_v else trip_v - step_v
    swing = ratio_now * (end_v - start_v)
    needed = ratio_dc * (trip_v - start_v)
    return abs(swing) - abs(needed)


# ------------------------------------------------------------------------------
# Lines of one step
# ------------------------------------------------------------------------------

def step_lines(point, comp, front, step, start, start_v, trip_v):
    """Delay lines in s of one step at one corner and temperature."""
    alpha, m = front["alpha"], front["m"]
    ratio_dc = point["ratio_high"] if step == "fall" else point["ratio_low"]
    caps = {name: cap["c_f"] for name, cap in comp["caps"].items()}
    ratio_now = instant_ratio(caps, point["vin_f"], step == "fall", point["gate_f"])
    overdrive = tap_overdrive(ratio_now, ratio_dc, start_v, trip_v, frontend.STEP_V)
    if not overdrive > 0:
        raise SpeedError(f"{step} step from {start_v} V leaves VIN short of the trip "
                         f"({overdrive * 1e3:.2f} mV)")

    # the core's difference current, at most its whole current
    delta = min(point["gm_core"] * overdrive, point["ic"])

    # held gates: drift of the collectors over the decision
    hold = point["hold_s"]
    slew = abs(point["vcas_step_v"]) / hold
    common = point["c_node"] * slew
    cascode = 0.0 if common < point["ic"] else point["c_node"] * abs(point["vcas_step_v"]) / point["ic"]
    differential = point["c_mismatch"] * slew

    # load, mirror, gain output and latches at the remaining difference current
    net = delta - differential
    if not net > 0:
        raise SpeedError(f"{step} step: collector mismatch current {differential:.3g} A "
                         f"outweighs the difference current {delta:.3g} A")

    # Diode nodes: the limiter and the cross-coupled pair leave a differential
    # conductance g. A near step starts them at -dI/g and they cross zero after
    # tau ln 2. A rail step starts them at the limited swing of the steered
    # load, alpha I_D over the limiter, so they cross after tau ln(1 + swing g/dI).
    # Whatever of the base-collector coupling of Q2 less Q1 the kick cap leaves
    # moves them at once by that charge over C.
    conductance = point["gm_diode"] * (1 - alpha) + 2 * point["g_equalizer"]
    tau = point["c_diode"] / conductance
    end_v = trip_v + frontend.STEP_V if start_v < trip_v else trip_v - frontend.STEP_V
    kick = max(0.0, point["kick_f"] - caps.get("CK", 0.0)) * ratio_now * abs(end_v - start_v)
    if start == "rail":
        # the steered current grows with the start supply as (VDD - VBE1/r)
        knee = point["vbe1"] / ratio_dc
        scale = max(1.0, (start_v - knee) / (trip_v - knee)) if start_v > knee else 1.0
        swing = alpha * point["diode_a"] * scale / point["g_equalizer"]
    else:
        swing = net / conductance
    settled = net / conductance
    crossing = max(settled, swing - kick / point["c_diode"] + settled)
    load = tau * math.log(crossing / settled)
    current_gain = point["gm_diode"] / conductance
    lines = {
        "vin":        0.0,
        "hysteresis": 0.0 if point["inject_ratio"] >= 1 else point["tau_s"] * math.log(
            1 / point["inject_ratio"]),
        "cascode":    cascode,
        "collectors": load * differential / delta,
        "load":       load * net / delta,
        "mirror":     point["c_mirror"] / point["gm_mirror"],
        "gain_out":   frontend.node_time(point["c_gain_out"], trip_v / 2,
                                         m * net * current_gain),
        "pre_latch":  front["delay"]["steps_ns"][step]["pre_latch"] * 1e-9,
        "post_latch": front["delay"]["steps_ns"][step]["post_latch"] * 1e-9,
    }
    return lines, {"overdrive_v": overdrive, "delta_a": delta, "ratio_now": ratio_now,
                   "kick_c": kick,
                   "common_a": common, "differential_a": differential,
                   "vin_uncompensated_s": frontend.rail_time(point["tau_s"], start_v, trip_v)}


def worst(budget):
    """(corner, temp, step, start, total) of the longest step; raises when empty."""
    found = [(entry["total_s"], entry["corner"], entry["temp_c"], entry["step"], entry["start"])
             for entry in budget]
    if not found:
        raise SpeedError("no steps in the delay budget")
    for total, *where in found:
        if not (isinstance(total, float) and math.isfinite(total)):
            raise SpeedError(f"step {where} has no finite total ({total})")
    total, corner, temp, step, start = max(found)
    return {"corner": corner, "temp_c": temp, "step": step, "start": start, "total_s": total}


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def vbe1(record, temp_c):
    """VBE of a Q1 unit at balance from the record's fit, in V."""
    fit = record["vbe_fit"]
    kelvin = temp_c + 273.15
    return fit["a0"] - fit["a1"] * kelvin - fit["a2"] * kelvin * math.log(kelvin)


def _design(front):
    devices = front["devices"]
    return {"alpha": front["alpha"], "m": front["m"],
            "load": (devices["MP1"]["w_um"], devices["MP1"]["l_um"]),
            "gain_p": (devices["MP5"]["w_um"], devices["MP5"]["l_um"]),
            "gain_n": (devices["MN1"]["w_um"], devices["MN1"]["l_um"])}


def points(record, block, runs_dir):
    """Inputs of the budget at each corner and temperature, from runs of the core,
    the array capacitances and the front-end units."""
    front, comp, divider = block["frontend"], block["block"]["compensation"], block["divider"]
    design = _design(front)
    gain = record["equations"]["divider_gain"]
    ratios = blocklib.ratios(divider)
    trip = front["trips_v"]

    # VIN as the steps see it, at each HBT corner
    at_vin, kicks = {}, {}
    for hbt in capacitance.HBT_CORNERS:
        at_vin[hbt] = capacitance.core_caps(record, hbt, 27.0, runs_dir, f"speed_caps_{hbt}")
        units = capacitance.unit_caps(record, hbt, 27.0, runs_dir, f"speed_units_{hbt}")
        kicks[hbt] = capacitance.kick_caps(record, units)
    match = {name: comp["caps"].get(name, {"c_f": 0.0})["c_f"] for name in ("CM1", "CM2")}
    nodes = {"c1": comp["c1_f"] + match["CM1"], "c2": comp["c2_f"] + match["CM2"]}

    # divider Thevenin resistance at VIN and the held gates
    total = divider["total_ohm"]
    lower = total * divider["rc"] / (divider["ra"] + divider["rb"] + divider["rc"])
    thevenin = lower * (total - lower) / total
    upper = total * divider["ra"] / (divider["ra"] + divider["rb"] + divider["rc"])
    hold = comp["hold"]
    square = divider["unit"]["r_ohm"] * divider["unit"]["w_um"] / divider["unit"]["l_um"]
    string = hold["units"] * square * hold["l_um"] / hold["w_um"]
    hold_s = (string + upper * (total - upper) / total) * comp["caps"]["CV"]["c_f"]

    # what the compensation was sized for at VIN, less the chain above it
    sized_at_vin = comp["base_f"] + comp["kick_f"] + comp["strings_f"]["vin"]

    out = {"vin_f": {hbt: at_vin[hbt]["vin"] for hbt in at_vin}}
    for corner, (mos, hbt, res) in kit.CORNERS.items():
        for temp in TEMPS:
            tag = f"{corner}_{temp:g}".replace("-", "m")
            core = frontend.core_transconductance(record, runs_dir, (mos, hbt, res, temp),
                                                  f"speed_core_{tag}")
            diode = core["ic_a"] / (1 + design["alpha"])
            units = frontend.probe(frontend.final_probes(design, diode, trip["fall"]),
                                   (mos, hbt, res, temp), trip["fall"], runs_dir,
                                   f"speed_units_{tag}")
            caps = frontend._caps(design["alpha"], design["m"], units["mp1"], units["mp5"],
                                  units["mn1"], units["mp5"]["cg"] / 2)
            vin_f = (at_vin[hbt]["vin"] + comp["caps"]["CK"]["c_f"]
                     + comp["strings_f"]["vin"])
            out[(corner, temp)] = {
                "ic": core["ic_a"], "gm_core": core["gm_a_per_v"],
                "vin_f": vin_f, "tau_s": thevenin * vin_f,
                "ratio_low": ratios["vin_low"], "ratio_high": ratios["vin_high"],
                "inject_ratio": comp["caps"]["CINJ"]["c_f"] / (comp["step_ratio"] * (
                    comp["vin_f"] - sized_at_vin + vin_f)),
                "hold_s": hold_s, "vcas_step_v": 0.0,
                "c_node": max(nodes.values()), "c_mismatch": abs(nodes["c1"] - nodes["c2"]),
                "c_diode": caps["diode"] + units["meq"]["cd"], "gm_diode": units["mp1"]["gm"],
                "kick_f": kicks[hbt], "diode_a": diode, "gate_f": comp["strings_f"]["vcas"],
                "vbe1": vbe1(record, temp),
                "g_equalizer": units["meq"]["gds"],
                "equalizer": frontend.equalizer_share(units["meq"], units["mp1"]),
                "c_mirror": caps["mirror"], "gm_mirror": units["mn1"]["gm"],
                "c_gain_out": caps["gain_out"], "divider_gain": gain,
            }
    return out


def size(record, block, runs_dir, trips=None):
    """The delay budget: every line of every step at every corner and temperature."""
    front, comp = block["frontend"], block["block"]["compensation"]
    if not comp:
        raise SpeedError("the block has no compensation record")
    trips = trips or front["trips_v"]
    ratios = blocklib.ratios(block["divider"])
    budget = []
    found_points = points(record, block, runs_dir)
    vin_f = found_points.pop("vin_f")
    for (corner, temp), point in found_points.items():
        for step in STEPS:
            trip = trips[step]
            for start in STARTS:
                if start == "rail":
                    start_v = frontend.RAIL_RISE_V if step == "rise" else frontend.RAIL_FALL_V
                else:
                    start_v = trip - frontend.STEP_V if step == "rise" else trip + frontend.STEP_V
                end_v = trip + frontend.STEP_V if step == "rise" else trip - frontend.STEP_V
                gate = ratios["vcas_high"] if step == "fall" else ratios["vcas_low"]
                point["vcas_step_v"] = gate * (end_v - start_v) * (
                    1 - math.exp(-DECISION_S / point["hold_s"]))
                lines, extra = step_lines(point, comp, front, step, start, start_v, trip)
                budget.append({"corner": corner, "temp_c": temp, "step": step, "start": start,
                               "lines_s": lines, "total_s": sum(lines.values()), **extra})
    found = worst(budget)
    entry = next(e for e in budget if (e["corner"], e["temp_c"], e["step"], e["start"])
                 == (found["corner"], found["temp_c"], found["step"], found["start"]))
    line = max(entry["lines_s"], key=lambda key: entry["lines_s"][key])
    return rounded({"steps": budget, "vin_f": vin_f,
                    "worst": dict(found, line=line, line_s=entry["lines_s"][line])}, 5)


def table(result):
    """The budget as printed text, one row a step, the worst row last."""
    head = (f"{'corner':<11} {'temp':>5} {'step':<4} {'start':<5} "
            + " ".join(f"{name[:10]:>10}" for name in LINES) + f" {'total':>8} {'no comp':>8}")
    out = ["delay budget (ns), 50 mV past each trip", head]
    for entry in result["steps"]:
        out.append(f"{entry['corner']:<11} {entry['temp_c']:>5g} {entry['step']:<4} "
                   f"{entry['start']:<5} "
                   + " ".join(f"{entry['lines_s'][name] * 1e9:>10.1f}" for name in LINES)
                   + f" {entry['total_s'] * 1e9:>8.1f} {entry['vin_uncompensated_s'] * 1e9:>8.0f}")
    found = result["worst"]
    out.append(f"worst: {found['step']} {found['start']} step at {found['corner']}, "
               f"{found['temp_c']:g} C, {found['total_s'] * 1e9:.0f} ns, largest line "
               f"{found['line']} ({found['line_s'] * 1e9:.0f} ns)")
    return "\n".join(out)
