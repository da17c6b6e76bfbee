# ------------------------------------------------------------------------------
# currents.py    Quiescent current, leakage shift, leakage and area budget
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
import time
from pathlib import Path

from scipy.optimize import brentq

from radtripsizer import equations, layout, netlist, ngspice, sizing, tech, vbe
from radtripsizer.kit import CORNERS
from radtripsizer.record import RecordError, q2_devices, validate
from radtripsizer.record import load as load_record

# quiescent points
VDD_POINTS = (2.5, 3.3, 3.63)
TEMPS_C    = (-40.0, 27.0, 125.0)
TEMP_HOT_C = 125.0

HBT_CORNERS = ("hbt_typ", "hbt_wcs", "hbt_bcs")
RES_CORNERS = ("res_typ", "res_wcs", "res_bcs")

# point of the ngspice core-current check
CHECK_CORNER = ("hbt_typ", "res_bcs")
CHECK_TEMP_C = 125.0
CHECK_VDD    = 3.63

# rhigh units are forced at about the voltage they carry in their strings
CORE_UNIT_V = 0.005

# the core solver widens its current bracket by a factor e at most this often
BRACKET_STEPS = 60

# collectors sit this far above VIN in the core-current bench
COLLECTOR_STEP_V = 0.2

# The current follows (VIN - VBE1)/R2, about (1.35 - 0.55 V)/R2 at the check
# point. A factor of 2 in R2 moves it by 48 to 91 %, in the VBE by 31 to 59 %
# and in the divider ratio by 58 to 73 %. The prediction leaves out the
# collector-substrate leakage (at most 0.5 % of the core current at 125 C),
# the VCE term of the VBE (VAF = 189 V) and the current dependence of beta,
# so it should fall within 1 %. 3 % holds while every factor-of-2 error
# fails by ten times or more.
CURRENT_TOLERANCE = 0.03

# balance sweep of the leakage-shift bench
SHIFT_SPAN_V = 0.05
SHIFT_STEP_V = 5e-4

# The shift is the substrate-junction imbalance over d(IC1 - IC2)/dVIN. The
# junctions are read at the bench's own collector voltage, and the
# transconductance comes from the fit at 125 C, good to a few %. 15 % holds;
# a factor 2 in either term is 50 % or 100 % off, and an off-unit leakage
# with its reverse base junction reads about 5 % high. The floor is the
# resolution of two interpolated crossings of a DC sweep (meas keeps seven
# digits, 1 uV), far below the 0.2 to 5 mV shifts the check is for.
SHIFT_TOLERANCE = 0.15
SHIFT_FLOOR_V   = 5e-6

# leakage budget at 125 C, supply across every off MOS device
LEAKAGE_BUDGET_A = 0.3e-6
MOS_TYPES        = ("nmos", "pmos")
MOS_CELLS        = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Area allowance of a MOS device beyond its gate: a source and a drain of
# MOS_DIFFUSION_UM each along L, and MOS_MARGIN_UM all round for the well,
# implant and thick-oxide enclosures and the spacing to the next device.
MOS_DIFFUSION_UM = 0.5
MOS_MARGIN_UM    = 1.0

# The divider is placed as rows of equal units nearest a square, with a
# dummy at each end of a row and DIVIDER_COLUMNS routing columns beside the
# rows (row links on both sides, the taps VCAS, VIN and X, and VDD).
DIVIDER_COLUMNS = 6


class CurrentsError(Exception):
    """A current or area figure that cannot be computed, or a failed check."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

DIVIDER_LEGS = ("ra", "rb", "rc", "rh")


def check_divider(divider):
    """The divider dict: a rhigh unit and a positive unit count for each leg."""
    if not isinstance(divider, dict):
        raise CurrentsError("divider is not a table")
    unit = divider.get("unit")
    if not isinstance(unit, dict):
        raise CurrentsError("divider has no unit table")
    for key in ("w_um", "l_um", "r_ohm"):
        value = unit.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CurrentsError(f"divider unit needs a positive '{key}', not {value!r}")
    for leg in DIVIDER_LEGS:
        value = divider.get(leg)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CurrentsError(f"divider leg '{leg}' needs a unit count of 1 or more, "
                                f"not {value!r}")
    return divider


def check_mos(devices):
    """MOS devices as (type, W um, L um) rows."""
    rows = []
    for device in devices:
        try:
            kind, w_um, l_um = device
        except (TypeError, ValueError):
            raise CurrentsError(f"MOS device {device!r} is not (type, W, L)") from None
        if kind not in MOS_TYPES:
            raise CurrentsError(f"MOS device type '{kind}' is not one of {', '.join(MOS_TYPES)}")
        for value in (w_um, l_um):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise CurrentsError(f"MOS device {device!r} needs a positive W and L")
        rows.append((kind, float(w_um), float(l_um)))
    return rows


def _figures(name, deck, runs_dir, names):
    try:
        return ngspice.run(name, deck, runs_dir, names)
    except ngspice.SimulationError as error:
        raise CurrentsError(str(error)) from None


# ------------------------------------------------------------------------------
# Resistor units per corner
# ------------------------------------------------------------------------------

def unit_deck(res_corner, record, divider, temps_c):
    core, unit = record["resistor_unit"], divider["unit"]
    units = sum(divider[leg] for leg in DIVIDER_LEGS)
    points = []
    for temp in temps_c:
        name = vbe.tag(temp)
        points += [f"option temp={ngspice.number(temp)}",
                   "op",
                   f"let r_core_{name} = v(core) / abs(i(Vcore))",
                   f"let r_divider_{name} = v(divider) / abs(i(Vdivider))",
                   f"print r_core_{name}",
                   f"print r_divider_{name}"]
    return ngspice.render(ngspice.template("currents_rhigh"), {
        "RES":        res_corner,
        "V_CORE":     ngspice.number(CORE_UNIT_V),
        "W_CORE":     ngspice.number(core["w_um"] * 1e-6),
        "L_CORE":     ngspice.number(core["l_um"] * 1e-6),
        "V_DIVIDER":  ngspice.number(VDD_POINTS[1] / units),
        "W_DIVIDER":  ngspice.number(unit["w_um"] * 1e-6),
        "L_DIVIDER":  ngspice.number(unit["l_um"] * 1e-6),
        "POINTS":     "\n".join(points),
    })


def unit_resistances(record, divider, runs_dir, temps_c=TEMPS_C, corners=RES_CORNERS):
    """{res corner: {temp: {"core": ohm, "divider": ohm}}} from one op each."""
    table = {}
    for corner in corners:
        names = [f"r_{part}_{vbe.tag(temp)}" for temp in temps_c for part in ("core", "divider")]
        figures = _figures(f"currents_rhigh_{corner}", unit_deck(corner, record, divider, temps_c),
                           runs_dir, names)
        table[corner] = {}
        for temp in temps_c:
            core = figures[f"r_core_{vbe.tag(temp)}"]
            string = figures[f"r_divider_{vbe.tag(temp)}"]
            if not (core > 0 and string > 0):
                raise CurrentsError(f"rhigh units at {corner}, {temp:g} C read {core} and "
                                    f"{string} ohm")
            table[corner][temp] = {"core": core, "divider": string}
    return table


# ------------------------------------------------------------------------------
# VBE at the bias law
# ------------------------------------------------------------------------------

def ideality(fit, temp_c):
    """m(T) of the DVBE fit."""
    return fit["m0"] + fit["m1"] * equations.kelvin(temp_c)


def thermal_voltage(temp_c):
    return equations.K_OVER_Q * equations.kelvin(temp_c)


def law_current(record, temp_c, r_unit_ohm):
    """Total Q1 current of the bias law at temp_c, with R1 at res_typ, in A."""
    fit = record["vbe_fit"]
    law = {"m0": fit.get("bias_law_m0", fit["m0"]), "m1": fit.get("bias_law_m1", fit["m1"])}
    delta = equations.dvbe(law, record["array"]["n"], temp_c)
    return delta / (record["r1"]["units"] * r_unit_ohm)


def fit_vbe(record, temp_c):
    """VBE1 of the record's fit at the bias law, in V."""
    return float(vbe.model(record["vbe_fit"], temp_c))


def vbe_deck(hbt_corner, unit_currents):
    points = []
    for temp, current in unit_currents.items():
        name = vbe.tag(temp)
        points += [f"alter Iforce dc = {ngspice.number(current)}",
                   f"option temp={ngspice.number(temp)}",
                   "op",
                   f"let vbe_{name} = v(c)",
                   f"let ib_{name} = -i(Ebase)",
                   f"print vbe_{name}",
                   f"print ib_{name}"]
    return ngspice.render(ngspice.template("currents_vbe"), {
        "HBT":     hbt_corner,
        "I_START": ngspice.number(next(iter(unit_currents.values()))),
        "POINTS":  "\n".join(points),
    })


def vbe_corners(record, resistances, runs_dir, temps_c=TEMPS_C, corners=HBT_CORNERS):
    """VBE shift against hbt_typ and beta of a Q1 unit at the law current.

    The hbt_typ point must reproduce the record's fit within the fit limit,
    so that a record and a kit that no longer agree fail here.
    """
    k = record["array"]["k"]
    laws = {temp: law_current(record, temp, resistances["res_typ"][temp]["core"])
            for temp in temps_c}
    readings = {}
    for corner in corners:
        names = [f"{kind}_{vbe.tag(temp)}" for temp in temps_c for kind in ("vbe", "ib")]
        deck = vbe_deck(corner, {temp: laws[temp] / k for temp in temps_c})
        readings[corner] = _figures(f"currents_vbe_{corner}", deck, runs_dir, names)

    if "hbt_typ" not in readings:
        raise CurrentsError("the VBE shifts need the hbt_typ corner")
    table = {}
    for corner in corners:
        table[corner] = {}
        for temp in temps_c:
            name = vbe.tag(temp)
            voltage, base = readings[corner][f"vbe_{name}"], readings[corner][f"ib_{name}"]
            typical = readings["hbt_typ"][f"vbe_{name}"]
            if not (0.2 < voltage < 1.2 and base > 0):
                raise CurrentsError(f"Q1 unit at {corner}, {temp:g} C reads VBE {voltage} V "
                                    f"and IB {base} A")
            table[corner][temp] = {"shift_v": voltage - typical, "beta": laws[temp] / k / base,
                                   "vbe_v": voltage, "law_a": laws[temp]}
    for temp in temps_c:
        error_mv = (readings["hbt_typ"][f"vbe_{vbe.tag(temp)}"] - fit_vbe(record, temp)) * 1e3
        if abs(error_mv) > vbe.FIT_LIMIT_MV:
            raise CurrentsError(f"hbt_typ VBE at {temp:g} C misses the record's fit by "
                                f"{error_mv:.3f} mV (limit {vbe.FIT_LIMIT_MV} mV)")
    return table


# ------------------------------------------------------------------------------
# Core and divider equations
# ------------------------------------------------------------------------------

def core_point(vin, n, r1_ohm, r2_ohm, vbe_law_v, law_a, m, temp_c, beta=math.inf):
    """IC1, IC2 and the core current for a given VIN.

    Q1 follows VE = VIN - VBE1 with VBE1 = vbe_law_v + m VT ln(IC1/law_a), Q2
    carries N times Q1's area and its emitter current through R1 as well, and
    VE = (IE1 + IE2) R2.
    """
    vt = m * thermal_voltage(temp_c)
    gain = 1.0 + 1.0 / beta
    ln_n = math.log(n)

    # Q2 sets Q1 through the loop VBE1 - VBE2 = IE2 R1; VIN left over falls on R2
    def split(log_ic2):
        ic2 = math.exp(log_ic2)
        log_ic1 = log_ic2 - ln_n + ic2 * gain * r1_ohm / vt
        ic1 = math.exp(log_ic1)
        vbe1 = vbe_law_v + vt * (log_ic1 - math.log(law_a))
        return ic1, ic2, vbe1

    def residual(log_ic2):
        ic1, ic2, vbe1 = split(log_ic2)
        return vin - vbe1 - (ic1 + ic2) * gain * r2_ohm

    low, high = math.log(1e-40), math.log(max(abs(vin), 1e-3) / r2_ohm)
    for _ in range(BRACKET_STEPS):
        if residual(high) <= 0:
            break
        high += 1.0
    if not residual(low) > 0 >= residual(high):
        raise CurrentsError(f"no core operating point at VIN = {vin} V")
    log_ic2 = brentq(residual, low, high, xtol=1e-14, rtol=1e-14, maxiter=500)
    ic1, ic2, vbe1 = split(log_ic2)
    return {"ic1_a": ic1, "ic2_a": ic2, "vbe1_v": vbe1, "core_a": (ic1 + ic2) * gain,
            "ve_v": (ic1 + ic2) * gain * r2_ohm}


def divider_legs(divider, unit_ohm, pgood):
    """(upper, lower) leg of the string; MH shorts RH while PGOOD is low."""
    upper = (divider["ra"] + divider["rb"]) * unit_ohm
    lower = (divider["rc"] + (divider["rh"] if pgood else 0)) * unit_ohm
    return upper, lower


def divider_trips(divider, vinref_v):
    """Rising and falling trip at VDD for a VINREF, in V."""
    rising = vinref_v * sum(divider[leg] for leg in ("ra", "rb", "rc")) / divider["rc"]
    falling = vinref_v * sum(divider[leg] for leg in DIVIDER_LEGS) / (divider["rc"] + divider["rh"])
    return rising, falling


def pgood_state(vdd, rising_v, falling_v):
    """PGOOD at a static VDD: low below the falling trip, high above the rising trip."""
    if vdd < falling_v:
        return False
    if vdd > rising_v:
        return True
    raise CurrentsError(f"VDD = {vdd} V lies in the hysteresis band {falling_v:.3f} to "
                        f"{rising_v:.3f} V, where PGOOD is not decided")


def quiescent_point(vdd, pgood, divider, unit_ohm, core):
    """VIN with the base current drawn from the tap, and the currents there.

    core holds the arguments of core_point other than VIN.
    """
    upper, lower = divider_legs(divider, unit_ohm, pgood)
    open_v = vdd * lower / (upper + lower)
    thevenin = upper * lower / (upper + lower)
    gain = 1.0 + 1.0 / core["beta"]

    def residual(vin):
        point = core_point(vin, **core)
        base = (point["ic1_a"] + point["ic2_a"]) * (gain - 1.0)
        return vin - (open_v - base * thevenin)

    vin = brentq(residual, 0.0, open_v, xtol=1e-12, rtol=1e-14, maxiter=500)
    point = core_point(vin, **core)
    divider_a = vin / lower
    return {"vin_v": vin, "ve_v": point["ve_v"], "ic1_a": point["ic1_a"], "ic2_a": point["ic2_a"],
            "core_a": point["core_a"], "divider_a": divider_a,
            "total_a": point["core_a"] + divider_a}


def core_arguments(record, resistances, vbes, hbt_corner, res_corner, temp_c):
    """Arguments of core_point at one corner and temperature."""
    unit = resistances[res_corner][temp_c]["core"]
    hbt = vbes[hbt_corner][temp_c]
    law = hbt["law_a"]
    return {
        "n":         record["array"]["n"],
        "r1_ohm":    record["r1"]["units"] * unit,
        "r2_ohm":    record["r2"]["units"] * unit,
        "vbe_law_v": fit_vbe(record, temp_c) + hbt["shift_v"],
        "law_a":     law,
        "m":         ideality(record["vbe_fit"], temp_c),
        "temp_c":    temp_c,
        "beta":      hbt["beta"],
    }


# ------------------------------------------------------------------------------
# Quiescent table
# ------------------------------------------------------------------------------

def worst(rows, key="total_a"):
    """The row with the greatest value of key; the first of equal values."""
    if not rows:
        raise CurrentsError("no quiescent points to choose from")
    best = None
    for row in rows:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CurrentsError(f"point {row.get('corner')}, {row.get('temp_c')} C, "
                                f"{row.get('vdd_v')} V has no finite '{key}' ({value!r})")
        if best is None or value > best[key]:
            best = row
    return best


def quiescent_table(record, divider, runs_dir, vdds=VDD_POINTS, temps_c=TEMPS_C,
                    corners=tuple(CORNERS), resistances=None, vbes=None):
    """Core and divider current at every quiescent point, and the worst of them."""
    validate(record)
    check_divider(divider)
    if resistances is None:
        resistances = unit_resistances(record, divider, runs_dir, temps_c)
    if vbes is None:
        vbes = vbe_corners(record, resistances, runs_dir, temps_c)
    rising, falling = divider_trips(divider, record["equations"]["vinref_v"])

    rows = []
    for name in corners:
        _, hbt, res = CORNERS[name]
        for temp in temps_c:
            core = core_arguments(record, resistances, vbes, hbt, res, temp)
            unit = resistances[res][temp]["divider"]
            for vdd in vdds:
                pgood = pgood_state(vdd, rising, falling)
                point = quiescent_point(vdd, pgood, divider, unit, core)
                rows.append({"corner": name, "temp_c": temp, "vdd_v": vdd, "pgood": pgood,
                             **point})
    return {"rows": rows, "worst": worst(rows), "trip_rise_v": rising, "trip_fall_v": falling,
            "resistances": resistances, "vbe": vbes}


# ------------------------------------------------------------------------------
# Core current against ngspice
# ------------------------------------------------------------------------------

def divider_lines(divider):
    unit = divider["unit"]
    legs = (("RA", "vdd", "vcas"), ("RB", "vcas", "vin"), ("RC", "vin", "x"), ("RH", "x", "low"))
    return "\n".join(netlist.rhigh_string(name, divider[name.lower()], unit["w_um"], unit["l_um"],
                                          start, end, "0")
                     for name, start, end in legs)


CORE_FIGURES = ("core_current", "divider_current", "vin_tap")


def core_bench(record, divider, netlist_path, guess, runs_dir, hbt_corner=CHECK_CORNER[0],
               res_corner=CHECK_CORNER[1], temp_c=CHECK_TEMP_C, vdd=CHECK_VDD):
    """Core current into VSS, divider current and VIN from ngspice, PGOOD high.

    guess holds the predicted vin_v and ve_v, the starting point of the run.
    """
    path = Path(netlist_path)
    if not path.is_file():
        raise CurrentsError(f"{path}: no core netlist")
    deck = ngspice.render(ngspice.template("currents_core"), {
        "HBT":       hbt_corner,
        "RES":       res_corner,
        "NETLIST":   str(path.resolve()),
        "VDD":       ngspice.number(vdd),
        "DIVIDER":   divider_lines(check_divider(divider)),
        "VCE":       ngspice.number(COLLECTOR_STEP_V),
        "CELL":      record["cell"],
        "TEMP":      ngspice.number(temp_c),
        "VIN_GUESS": ngspice.number(round(guess["vin_v"], 4)),
        "VE_GUESS":  ngspice.number(round(guess["ve_v"], 4)),
    })
    return core_figures(_figures("currents_core", deck, runs_dir, CORE_FIGURES), vdd)


def core_figures(figures, vdd):
    """Figures of the core bench, which must describe a running core."""
    core, divider, vin = (figures[name] for name in CORE_FIGURES)
    if not (core > 0 and divider > 0 and 0 < vin < vdd):
        raise CurrentsError(f"core bench reads {core} A of core current, {divider} A of "
                            f"divider current and VIN = {vin} V at VDD = {vdd} V")
    return {"core_a": core, "divider_a": divider, "vin_v": vin}


def check_core_current(predicted_a, simulated_a, tolerance=CURRENT_TOLERANCE):
    """Predicted against ngspice core current; raises past the tolerance."""
    if not (math.isfinite(predicted_a) and predicted_a > 0):
        raise CurrentsError(f"predicted core current {predicted_a} A is not a current")
    relative = (simulated_a - predicted_a) / predicted_a
    if not math.isfinite(relative) or abs(relative) > tolerance:
        raise CurrentsError(f"ngspice core current {simulated_a:.5g} A misses the predicted "
                            f"{predicted_a:.5g} A by {relative * 100:.2f} % "
                            f"(tolerance {tolerance * 100:g} %)")
    return relative


def current_check(record, divider, netlist_path, runs_dir, table):
    """The predicted core current at the check point held against ngspice."""
    hbt, res = CHECK_CORNER
    core = core_arguments(record, table["resistances"], table["vbe"], hbt, res, CHECK_TEMP_C)
    unit = table["resistances"][res][CHECK_TEMP_C]["divider"]
    predicted = quiescent_point(CHECK_VDD, True, divider, unit, core)
    simulated = core_bench(record, divider, netlist_path, predicted, runs_dir)
    relative = check_core_current(predicted["core_a"], simulated["core_a"])
    return {"hbt": hbt, "res": res, "temp_c": CHECK_TEMP_C, "vdd_v": CHECK_VDD,
            "predicted": predicted, "simulated": simulated, "error": relative,
            "tolerance": CURRENT_TOLERANCE}


# ------------------------------------------------------------------------------
# Leakage shift at 125 C
# ------------------------------------------------------------------------------

def balance(core):
    """VIN where IC1 = IC2, and d(IC1 - IC2)/dVIN there."""
    def difference(vin):
        point = core_point(vin, **core)
        return point["ic1_a"] - point["ic2_a"]

    low, high = core["vbe_law_v"] - 0.3, core["vbe_law_v"] + 2.0
    if not difference(low) < 0 < difference(high):
        raise CurrentsError(f"no core balance between {low:.3f} and {high:.3f} V")
    vin = brentq(difference, low, high, xtol=1e-12, rtol=1e-14, maxiter=500)
    step = 1e-4
    slope = (difference(vin + step) - difference(vin - step)) / (2 * step)
    return vin, slope


def junction_sides(record, unit_a, device_a):
    """Junction leakage on Q1's collector (K units and QL) and on Q2's, in A.

    QL are units in a tile array and devices of Nx = N in a devices array.
    """
    array = record["array"]
    count, _ = q2_devices(array["layout"], array["n"], array["k"])
    off_a = device_a if array.get("off_nx", 1) > 1 else unit_a
    return array["k"] * unit_a + array["off_units"] * off_a, count * device_a


def predicted_shift(leakage_q1_a, leakage_q2_a, slope_a_per_v):
    """Balance VIN shift from a leakage imbalance, in V.

    The load sees IC + leakage on each collector, so balance falls where
    IC1 - IC2 equals the Q2-side minus the Q1-side leakage.
    """
    if not (math.isfinite(slope_a_per_v) and slope_a_per_v > 0):
        raise CurrentsError(f"core transconductance {slope_a_per_v} A/V is not positive")
    return (leakage_q2_a - leakage_q1_a) / slope_a_per_v


def bench_core(record):
    """The generated core subcircuit with each collector's substrate on its own port.

    Q1 and QL bodies go to S1, Q2 bodies to S2, dummies stay on VSS.
    """
    bodies = {"C1": "S1", "C2": "S2"}
    out = []
    for line in "\n".join(netlist.lines(record)).splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            line = f"{line} S1 S2"
        elif fields and fields[0].startswith("XQ") and netlist.NPN in fields:
            if len(fields) < 6 or fields[4] != "VSS":
                raise CurrentsError(f"npn13G2 line without its body on VSS: {line}")
            fields[4] = bodies.get(fields[1], "VSS")
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out)


def shift_bench(record, core, vin_predicted, runs_dir, temp_c=TEMP_HOT_C):
    """Balance VIN of the core with leaking and with leak-free junctions.

    core holds the arguments of core_point, for the starting guess.
    """
    collector = round(vin_predicted, 2)
    start = round(vin_predicted - SHIFT_SPAN_V, 3)
    first = core_point(start, **core)
    emitter2 = first["ve_v"] + first["ic2_a"] * (1 + 1 / core["beta"]) * core["r1_ohm"]
    deck = ngspice.render(ngspice.template("currents_shift"), {
        "CORE":      bench_core(record),
        "CELL":      record["cell"],
        "VIN_START": ngspice.number(start),
        "VIN_STOP":  ngspice.number(round(vin_predicted + SHIFT_SPAN_V, 3)),
        "VIN_STEP":  ngspice.number(SHIFT_STEP_V),
        "VCOL":      ngspice.number(collector),
        "TEMP":      ngspice.number(temp_c),
        "VE_GUESS":  ngspice.number(round(first["ve_v"], 4)),
        "VE2_GUESS": ngspice.number(round(emitter2, 4)),
    })
    figures = _figures("currents_shift", deck, runs_dir, ["vin_leak", "vin_free"])
    return {"vin_leak_v": figures["vin_leak"], "vin_free_v": figures["vin_free"],
            "shift_v": figures["vin_leak"] - figures["vin_free"], "collector_v": collector}


def check_shift(predicted_v, simulated_v, tolerance=SHIFT_TOLERANCE, floor_v=SHIFT_FLOOR_V):
    """Predicted against ngspice leakage shift; raises past the tolerance."""
    if not (math.isfinite(predicted_v) and math.isfinite(simulated_v)):
        raise CurrentsError(f"leakage shift is not finite ({predicted_v}, {simulated_v})")
    allowed = tolerance * abs(predicted_v) + floor_v
    error = simulated_v - predicted_v
    if abs(error) > allowed:
        raise CurrentsError(f"ngspice leakage shift {simulated_v * 1e3:.4f} mV misses the "
                            f"predicted {predicted_v * 1e3:.4f} mV by {error * 1e3:.4f} mV "
                            f"(allowed {allowed * 1e3:.4f} mV: {tolerance * 100:g} % "
                            f"and {floor_v * 1e3:g} mV)")
    return error


def leakage_shift(record, runs_dir, resistances, vbes):
    """Predicted and ngspice balance shift at 125 C, hbt_typ and res_typ."""
    core = core_arguments(record, resistances, vbes, "hbt_typ", "res_typ", TEMP_HOT_C)
    vin, slope = balance(core)
    collector = round(vin, 2)
    found = junction_leakage(record, "hbt_typ", TEMP_HOT_C, collector, runs_dir)
    unit_a, device_a = found["substrate_unit"], found["substrate_device"]
    q1_side, q2_side = junction_sides(record, unit_a, device_a)
    predicted = predicted_shift(q1_side, q2_side, slope)
    simulated = shift_bench(record, core, vin, runs_dir)
    error = check_shift(predicted, simulated["shift_v"])
    return {"vin_balance_v": vin, "slope_a_per_v": slope, "collector_v": collector,
            "unit_a": unit_a, "device_a": device_a, "q1_side_a": q1_side, "q2_side_a": q2_side,
            "predicted_v": predicted, "simulated": simulated, "error_v": error,
            "vdd_shift_v": predicted * record["equations"]["divider_gain"]}


# ------------------------------------------------------------------------------
# Leakage line at 125 C
# ------------------------------------------------------------------------------

def junction_leakage(record, hbt_corner, temp_c, collector_v, runs_dir):
    """Collector leakage of an npn13G2 unit and a Q2 device at one HBT corner, in A.

    "unit" and "device" are off (base and emitter on VSS), which adds the
    reverse base junction to the substrate junction. "substrate_unit" and
    "substrate_device" are the substrate junction alone, as a conducting
    device with its base near its collector sees it.
    """
    nx = record["array"]["nx"]
    deck = ngspice.render(ngspice.template("currents_leakage"), {
        "HBT":  hbt_corner,
        "VCOL": ngspice.number(collector_v),
        "NX":   str(nx),
        "TEMP": ngspice.number(temp_c),
    })
    names = ["leak_unit", "leak_device", "substrate_unit", "substrate_device"]
    figures = _figures(f"currents_leakage_{hbt_corner}", deck, runs_dir, names)
    found = {"unit": figures["leak_unit"], "device": figures["leak_device"],
             "substrate_unit": figures["substrate_unit"],
             "substrate_device": figures["substrate_device"]}

    # an Nx = 1 device is a unit, and the two readings differ only in the last digits
    if nx == 1:
        found["device"], found["substrate_device"] = found["unit"], found["substrate_unit"]
    for unit, device in (("unit", "device"), ("substrate_unit", "substrate_device")):
        if not (found[unit] > 0 and found[device] >= found[unit]):
            raise CurrentsError(f"leakage at {hbt_corner} reads {found[unit]} A a unit and "
                                f"{found[device]} A an Nx = {nx} device")
    if not found["substrate_unit"] <= found["unit"]:
        raise CurrentsError(f"substrate junction at {hbt_corner} leaks {found['substrate_unit']} A, "
                            f"more than the whole off unit ({found['unit']} A)")
    return found


def mos_leakage(devices, mos_corner, temp_c, vdd, runs_dir):
    """Drain leakage of each off MOS device at one MOS corner, in A."""
    if not devices:
        return []
    lines, figures = [], []
    for index, (kind, w_um, l_um) in enumerate(devices, start=1):
        size = f"w={ngspice.number(w_um * 1e-6)} l={ngspice.number(l_um * 1e-6)} ng=1"
        if kind == "nmos":
            lines += [f"Vm{index} vdd d{index} 0",
                      f"XM{index} d{index} 0 0 0 {MOS_CELLS[kind]} {size}"]
        else:
            lines += [f"Vm{index} d{index} 0 0",
                      f"XM{index} d{index} vdd vdd vdd {MOS_CELLS[kind]} {size}"]
        figures += [f"let leak_mos_{index} = i(Vm{index})", f"print leak_mos_{index}"]
    deck = ngspice.render(ngspice.template("currents_mos"), {
        "MOS":         mos_corner,
        "VDD":         ngspice.number(vdd),
        "MOS_DEVICES": "\n".join(lines),
        "TEMP":        ngspice.number(temp_c),
        "MOS_FIGURES": "\n".join(figures),
    })
    names = [f"leak_mos_{index}" for index in range(1, len(devices) + 1)]
    found = _figures(f"currents_mos_{mos_corner}", deck, runs_dir, names)
    drains = [found[name] for name in names]
    for device, drain in zip(devices, drains):
        if not drain >= 0:
            raise CurrentsError(f"off {device} at {mos_corner} draws {drain} A")
    return drains


def leakage_line(record, runs_dir, mos_devices=(), corners=tuple(CORNERS), temp_c=TEMP_HOT_C,
                 collector_v=sizing.LEAKAGE_COLLECTOR_V, vdd=VDD_POINTS[-1]):
    """Array and MOS leakage at every corner, and the worst against the budget.

    Every collector junction counts as an off unit, and every MOS device as
    off with the full supply across it.
    """
    validate(record)
    devices = check_mos(mos_devices)
    distinct = sorted(set(devices))
    junctions, drains = {}, {}
    rows = []
    for name in corners:
        mos, hbt, _ = CORNERS[name]
        if hbt not in junctions:
            junctions[hbt] = junction_leakage(record, hbt, temp_c, collector_v, runs_dir)
        if mos not in drains:
            drains[mos] = mos_leakage(distinct, mos, temp_c, vdd, runs_dir)
        q1_side, q2_side = junction_sides(record, junctions[hbt]["unit"], junctions[hbt]["device"])
        mos_a = sum(drain * devices.count(key) for key, drain in zip(distinct, drains[mos]))
        rows.append({"corner": name, "array_a": q1_side + q2_side, "mos_a": mos_a,
                     "total_a": q1_side + q2_side + mos_a})
    chosen = worst(rows)
    check_leakage(chosen["total_a"])
    return {"rows": rows, "worst": chosen, "budget_a": LEAKAGE_BUDGET_A, "temp_c": temp_c,
            "collector_v": collector_v, "vdd_v": vdd}


def check_leakage(total_a, budget_a=LEAKAGE_BUDGET_A):
    """Leakage at 125 C against its budget; raises past it."""
    if not (math.isfinite(total_a) and total_a >= 0):
        raise CurrentsError(f"leakage {total_a} A is not a current")
    if total_a > budget_a:
        raise CurrentsError(f"leakage {total_a * 1e9:.2f} nA at 125 C exceeds the budget "
                            f"of {budget_a * 1e9:.0f} nA")
    return budget_a - total_a


# ------------------------------------------------------------------------------
# Area budget
# ------------------------------------------------------------------------------

def _ring(width, height, margin):
    return (width + 2 * margin) * (height + 2 * margin) - width * height


def _unit_outline(w_um, l_um):
    """(width, height) a rhigh unit takes in a string row, spacing and tracks included."""
    return w_um + tech.RES_GAP, l_um + 2 * (tech.RES_TRACK_2 + tech.WIRE / 2) + tech.RES_ROW_GAP


def _string_block(slots_per_row, rows, outline, columns):
    width = slots_per_row * outline[0] + 2 * tech.RES_SIDE + columns * tech.RES_COLUMN_PITCH
    return width, rows * outline[1]


def mos_outline(w_um, l_um):
    """Area allowance of one MOS device, in um2."""
    return ((w_um + 2 * MOS_MARGIN_UM)
            * (l_um + 2 * MOS_DIFFUSION_UM + 2 * MOS_MARGIN_UM))


def area_budget(record, divider, mos_devices=()):
    """Area lines of the block, in um2, and their total."""
    check_divider(divider)
    devices = check_mos(mos_devices)
    ring = tech.RES_RING_GAP + tech.TIE_WIDTH
    guard = tech.GUARD_GAP + tech.TIE_WIDTH
    lines = []

    # core array and its guard ring
    plan = layout.array_plan(record)
    box = layout.array_box(record)
    array_area = plan["width"] * plan["height"]
    lines.append(("array", array_area,
                  f"{len(plan['placements'])} npn13G2 slots, {plan['rows']} rows"))
    lines.append(("array guard ring", box["area_um2"] - array_area, ""))

    # R1 and R2 with their dummies
    strings = layout.resistor_plan(record)
    unit = record["resistor_unit"]
    outline = _unit_outline(unit["w_um"], unit["l_um"])
    slots = sum(len(row) for row in strings)
    columns = len(layout.COLUMNS["left"]) + len(layout.COLUMNS["right"])
    width, height = _string_block(max(len(row) for row in strings), len(strings), outline, columns)
    lines.append(("R1/R2 units", slots * outline[0] * outline[1],
                  f"{slots} units with {slots - record['r1']['units'] - record['r2']['units']} "
                  f"dummies in {len(strings)} rows"))
    lines.append(("R1/R2 columns", width * height - slots * outline[0] * outline[1], ""))
    lines.append(("R1/R2 guard ring", _ring(width, height, ring), ""))

    # divider rows nearest a square, a dummy at each end of a row
    units = sum(divider[leg] for leg in DIVIDER_LEGS)
    outline = _unit_outline(divider["unit"]["w_um"], divider["unit"]["l_um"])
    rows = max(1, round(math.sqrt(units * outline[0] / outline[1])))
    per_row = -(-units // rows) + 2
    width, height = _string_block(per_row, rows, outline, DIVIDER_COLUMNS)
    lines.append(("divider units", rows * per_row * outline[0] * outline[1],
                  f"{units} units and {2 * rows} dummies in {rows} rows"))
    lines.append(("divider columns", width * height - rows * per_row * outline[0] * outline[1], ""))
    lines.append(("divider guard ring", _ring(width, height, ring), ""))

    # MOS devices as a square block in one guard ring
    mos_area = sum(mos_outline(w_um, l_um) for _, w_um, l_um in devices)
    lines.append(("MOS devices", mos_area, f"{len(devices)} devices"))
    side = math.sqrt(mos_area)
    lines.append(("MOS guard ring", _ring(side, side, guard) if devices else 0.0, ""))

    total = sum(area for _, area, _ in lines)
    return {"lines": [{"name": name, "area_um2": area, "note": note}
                      for name, area, note in lines], "total_um2": total}


def area_lines(budget):
    """The area budget as printed lines."""
    width = max(len(line["name"]) for line in budget["lines"])
    out = [f"  {'area':<{width}}  {'um2':>9}"]
    for line in budget["lines"]:
        note = f"  {line['note']}" if line["note"] else ""
        out.append(f"  {line['name']:<{width}}  {line['area_um2']:>9.0f}{note}")
    out.append(f"  {'total':<{width}}  {budget['total_um2']:>9.0f}")
    return out


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(record, divider, runs_dir, netlist_path, mos_devices=()):
    """Items of the current budget for one record: table, checks, leakage, area."""
    start = time.perf_counter()
    table = quiescent_table(record, divider, runs_dir)
    current = current_check(record, divider, netlist_path, runs_dir, table)
    shift = leakage_shift(record, runs_dir, table["resistances"], table["vbe"])
    leakage = leakage_line(record, runs_dir, mos_devices)
    area = area_budget(record, divider, mos_devices)
    return {"quiescent": table, "current_check": current, "leakage_shift": shift,
            "leakage": leakage, "area": area, "seconds": time.perf_counter() - start}


def summary(result):
    """Printed lines of a report."""
    table, current = result["quiescent"], result["current_check"]
    shift, leakage = result["leakage_shift"], result["leakage"]
    top = table["worst"]
    lines = [
        f"  trips from the record      rise {table['trip_rise_v']:.4f} V, "
        f"fall {table['trip_fall_v']:.4f} V",
        f"  worst quiescent point      {top['corner']}, {top['temp_c']:g} C, {top['vdd_v']:g} V, "
        f"PGOOD {'high' if top['pgood'] else 'low'}",
        f"    VIN                      {top['vin_v']:.4f} V",
        f"    core current             {top['core_a'] * 1e6:.4f} uA",
        f"    divider current          {top['divider_a'] * 1e6:.4f} uA",
        f"    core and divider         {top['total_a'] * 1e6:.4f} uA",
        f"  core current check         {current['hbt']}, {current['res']}, "
        f"{current['temp_c']:g} C, {current['vdd_v']:g} V",
        f"    predicted                {current['predicted']['core_a'] * 1e6:.4f} uA at VIN "
        f"{current['predicted']['vin_v']:.4f} V",
        f"    ngspice                  {current['simulated']['core_a'] * 1e6:.4f} uA at VIN "
        f"{current['simulated']['vin_v']:.4f} V",
        f"    error                    {current['error'] * 100:.3f} % "
        f"(tolerance {current['tolerance'] * 100:g} %)",
        f"  leakage shift at 125 C     Q1 side {shift['q1_side_a'] * 1e9:.3f} nA, "
        f"Q2 side {shift['q2_side_a'] * 1e9:.3f} nA",
        f"    balance, dI/dVIN         {shift['vin_balance_v']:.4f} V, "
        f"{shift['slope_a_per_v'] * 1e6:.4f} uA/V",
        f"    predicted                {shift['predicted_v'] * 1e3:.4f} mV at VIN, "
        f"{shift['vdd_shift_v'] * 1e3:.3f} mV at VDD",
        f"    ngspice                  {shift['simulated']['shift_v'] * 1e3:.4f} mV at VIN",
        f"  leakage at 125 C           {leakage['worst']['total_a'] * 1e9:.3f} nA at "
        f"{leakage['worst']['corner']} (array {leakage['worst']['array_a'] * 1e9:.3f} nA, "
        f"MOS {leakage['worst']['mos_a'] * 1e9:.3f} nA; budget {leakage['budget_a'] * 1e9:.0f} nA)",
    ]
    return lines + area_lines(result["area"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="radtripsizer.currents",
                                     description="Quiescent current, leakage and area budget.")
    parser.add_argument("record", help="sizing record, such as cells/uvlo_core.sizing.json")
    parser.add_argument("divider", help="divider JSON: unit, ra, rb, rc, rh")
    parser.add_argument("--netlist", help="core netlist (default: the record's name, .spice)")
    parser.add_argument("--mos", help="JSON file: a list of [type, W um, L um]")
    parser.add_argument("--runs", default="build/currents", help="runs folder")
    args = parser.parse_args(argv)

    try:
        sized = load_record(args.record)
        divider = json.loads(Path(args.divider).read_text())
        devices = json.loads(Path(args.mos).read_text()) if args.mos else []
    except (RecordError, OSError, json.JSONDecodeError) as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    path = args.netlist or str(Path(args.record)).replace(".sizing.json", ".spice")
    try:
        result = report(sized, divider, args.runs, path, devices)
    except CurrentsError as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    print(f"{sized['cell']} currents ({result['seconds']:.1f} s)")
    print("\n".join(summary(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
