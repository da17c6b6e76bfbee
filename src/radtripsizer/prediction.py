# ------------------------------------------------------------------------------
# prediction.py    Predicted VINREF, slope and bias current against ngspice
# ------------------------------------------------------------------------------
import argparse
import copy
import json
import math
import sys
import time
from pathlib import Path

from radtripsizer import equations, netlist, ngspice, record, vbe

# Slope points 10 K either side of 27 C. The central difference then errs by
# h^2 V'''/6, about 0.02 uV/K, while 1 uV in one balance VIN costs 0.05 uV/K.
TEMP_REF_C   = 27.0
SLOPE_STEP_C = 10.0

# bench defaults: cascode size, drains, and VCAS - VIN of 1.1 V at VIN = 1.02 V
CASCODE_W_UM   = 10.0
CASCODE_L_UM   = 1.0
DRAIN_V        = 2.2
HEADROOM_VIN_V = 1.02
HEADROOM_V     = 1.1
VCAS_RATIO     = (HEADROOM_VIN_V + HEADROOM_V) / HEADROOM_VIN_V

# Balance search: a coarse sweep, then a fine one about the coarse crossing.
# The coarse crossing lands within some 10 uV, and a fine window it misses
# makes the meas fail, so the run stops rather than read a wrong balance.
COARSE_SPAN_V = 0.2
COARSE_STEP_V = 10e-3
FINE_SPAN_V   = 0.5e-3
FINE_STEP_V   = 10e-6

# The detuned points move G by whole rhigh units until the predicted slope
# reaches this size, far outside the slope tolerance.
DETUNE_SLOPE_UV_PER_K = 200.0

# The cascode bench adds base current, the collector voltage and the cascodes
# to what the sizing balance run leaves out, and reads 0.1 to 0.4 mV below the
# prediction. The sizing check's 2 mV still fails a DVBE taken as ideal (about
# 9 mV) and a factor of 2 in the PTAT term (about 200 mV).
VINREF_TOLERANCE_MV = 2.0

# The PTAT and CTAT terms are each 1.3 to 1.5 mV/K and the detuned slopes
# 210 to 230 uV/K, while the bench reads within 1.3 uV/K of the prediction.
# 10 uV/K fails a swapped sign or a zero slope at a detuned point, a factor of
# 2 in either term, and a DVBE taken as ideal (about 90 uV/K).
SLOPE_TOLERANCE_UV_PER_K = 10.0

# Collector current is alpha times DVBE/R1, which puts the bench about 0.2 %
# low. 1 % fails a factor of 2 and a DVBE taken as ideal (about 2.3 %).
CURRENT_TOLERANCE = 0.01

# plausible balance VIN and current, outside which a reading is garbled
VIN_RANGE_V     = (0.5, 1.6)
CURRENT_RANGE_A = (1e-9, 1e-4)

# figures of each temperature, and the rows of a result
KINDS   = ("vinref", "ic", "vc")
FIGURES = ("vinref", "current", "slope", "slope_raised", "slope_lowered")


class PredictionError(Exception):
    """A prediction that misses ngspice, or a run or input that cannot be read."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _design(sized):
    """Plain figures of the record that the prediction needs."""
    try:
        record.validate(sized)
        fit = {key: float(sized["vbe_fit"][key]) for key in ("a0", "a1", "a2", "m0", "m1")}
        current = float(sized["bias"]["current_27c_a"])
    except (record.RecordError, KeyError, TypeError, ValueError) as error:
        raise PredictionError(f"sizing record cannot be used: {error!r}") from None
    if not all(math.isfinite(value) for value in [*fit.values(), current]) or current <= 0:
        raise PredictionError("sizing record holds a fit or current that is not a "
                              "positive finite number")
    unit = sized["resistor_unit"]
    return {
        "cell":    sized["cell"],
        "n":       sized["array"]["n"],
        "fit":     fit,
        "current": current,
        "n1":      sized["r1"]["units"],
        "n2":      sized["r2"]["units"],
        "w_um":    float(unit["w_um"]),
        "l_um":    float(unit["l_um"]),
    }


def gain(n1, n2):
    """PTAT gain G = 2 R2/R1 of strings of equal units."""
    return 2 * n2 / n1


def slope_temperatures():
    return [TEMP_REF_C - SLOPE_STEP_C, TEMP_REF_C + SLOPE_STEP_C]


def detune_units(fit, n, n1, n2, direction, target_uv_per_k=DETUNE_SLOPE_UV_PER_K):
    """Fewest units added (+1) or taken (-1) from R2 for a slope of target size."""
    for units in range(1, 10 * n2):
        r2 = n2 + direction * units
        if r2 < 1:
            break
        predicted = equations.slope(fit, gain(n1, r2), n, TEMP_REF_C) * 1e6
        if direction * predicted >= target_uv_per_k:
            return units
    raise PredictionError(f"no R2 of whole units gives a slope of "
                          f"{direction * target_uv_per_k:+g} uV/K")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def points(temps_c, start_v, stop_v):
    """Control lines of a coarse then fine balance search at each temperature."""
    lines = []
    for temp in temps_c:
        name = vbe.tag(temp)
        lines += [
            f"option temp={ngspice.number(temp)}",
            f"dc Vin {ngspice.number(start_v)} {ngspice.number(stop_v)} "
            f"{ngspice.number(COARSE_STEP_V)}",
            "let imbalance = i(Vd1) - i(Vd2)",
            f"meas dc coarse_{name} find v(vin) when imbalance=0",
            f"let fine_start = coarse_{name} - {ngspice.number(FINE_SPAN_V)}",
            f"let fine_stop = coarse_{name} + {ngspice.number(FINE_SPAN_V)}",
            f"dc Vin $&fine_start $&fine_stop {ngspice.number(FINE_STEP_V)}",
            "let imbalance = i(Vd1) - i(Vd2)",
            # meas keeps seven digits, so VIN is read as an offset from the
            # sweep start to keep a resolution of nanovolts
            "let offset = v(vin) - v(vin)[0]",
            f"meas dc offset_{name} find offset when imbalance=0",
            f"meas dc current_{name} find i(Vd1) when imbalance=0",
            f"meas dc collector_{name} find v(c1) when imbalance=0",
            f"let vinref_{name} = v(vin)[0] + offset_{name}",
            f"let ic_{name} = current_{name}",
            f"let vc_{name} = collector_{name}",
        ]
        lines += [f"print {kind}_{name}" for kind in KINDS]
    return lines


def deck(netlist_path, cell, temps_c, centre_v, cascode, lift_units=0, unit=None):
    """Bench text; lift_units of the (w_um, l_um) unit put under the VSS port."""
    if lift_units:
        w_um, l_um = unit
        cell_vss = "vss"
        lift = netlist.rhigh_string("RX", lift_units, w_um, l_um, "vss", "0", "0")
    else:
        cell_vss = "0"
        lift = "* no lift"
    start = max(VIN_RANGE_V[0], centre_v - COARSE_SPAN_V)
    stop = min(VIN_RANGE_V[1], centre_v + COARSE_SPAN_V)
    return ngspice.render(ngspice.template("core_cascode"), {
        "NETLIST":     str(Path(netlist_path).resolve()),
        "CELL":        cell,
        "VIN_START":   ngspice.number(start),
        "VCAS_RATIO":  ngspice.number(cascode["vcas_ratio"]),
        "VDRAIN":      ngspice.number(DRAIN_V),
        "CASCODE_W":   ngspice.number(cascode["w_um"] * 1e-6),
        "CASCODE_L":   ngspice.number(cascode["l_um"] * 1e-6),
        "CELL_VSS":    cell_vss,
        "LIFT":        lift,
        "POINTS":      "\n".join(points(temps_c, start, stop)),
    })


def figure_names(temps_c):
    return [f"{kind}_{vbe.tag(temp)}" for temp in temps_c for kind in KINDS]


def read(figures, temps_c):
    """Balance VIN, current and collector voltage at each temperature."""
    rows = {}
    for temp in temps_c:
        name = vbe.tag(temp)
        try:
            vin, current, collector = (figures[f"{kind}_{name}"] for kind in KINDS)
        except KeyError as missing:
            raise PredictionError(f"bench has no figure {missing} at {temp:g} C") from None
        if not VIN_RANGE_V[0] < vin < VIN_RANGE_V[1]:
            raise PredictionError(f"balance VIN at {temp:g} C reads {vin} V")
        if not CURRENT_RANGE_A[0] < current < CURRENT_RANGE_A[1]:
            raise PredictionError(f"balance current at {temp:g} C reads {current} A")
        rows[temp] = {"vin_v": vin, "ic_a": current, "collector_v": collector}
    return rows


def parse_log(text, temps_c):
    """Balance rows from an ngspice log; a missing or garbled figure raises."""
    try:
        figures = ngspice.parse(text, figure_names(temps_c))
    except ngspice.SimulationError as error:
        raise PredictionError(f"cascode bench output: {error}") from None
    return read(figures, temps_c)


def balance(name, text, temps_c, runs_dir):
    try:
        figures = ngspice.run(name, text, runs_dir, figure_names(temps_c))
    except ngspice.SimulationError as error:
        raise PredictionError(f"cascode bench failed: {error}") from None
    return read(figures, temps_c)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _finite(*values):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PredictionError(f"a figure is not a finite number: {values}")


def check_vinref(predicted_v, measured_v, tolerance_mv=VINREF_TOLERANCE_MV):
    """Error of VINREF in mV; raises past the tolerance."""
    _finite(predicted_v, measured_v)
    error_mv = (measured_v - predicted_v) * 1e3
    if abs(error_mv) > tolerance_mv:
        raise PredictionError(f"VINREF: ngspice {measured_v:.6f} V misses the predicted "
                              f"{predicted_v:.6f} V by {error_mv:+.3f} mV "
                              f"(tolerance {tolerance_mv:g} mV)")
    return error_mv


def check_slope(predicted_uv_per_k, measured_uv_per_k, tolerance_uv_per_k=SLOPE_TOLERANCE_UV_PER_K,
                label="slope"):
    """Error of dVINREF/dT in uV/K; raises past the tolerance."""
    _finite(predicted_uv_per_k, measured_uv_per_k)
    error = measured_uv_per_k - predicted_uv_per_k
    if abs(error) > tolerance_uv_per_k:
        raise PredictionError(f"{label}: ngspice {measured_uv_per_k:+.3f} uV/K misses the "
                              f"predicted {predicted_uv_per_k:+.3f} uV/K by {error:+.3f} uV/K "
                              f"(tolerance {tolerance_uv_per_k:g} uV/K)")
    return error


def check_current(predicted_a, measured_a, tolerance=CURRENT_TOLERANCE):
    """Relative error of the bias current; raises past the tolerance."""
    _finite(predicted_a, measured_a)
    if not predicted_a > 0:
        raise PredictionError(f"predicted bias current is {predicted_a} A")
    relative = (measured_a - predicted_a) / predicted_a
    if abs(relative) > tolerance:
        raise PredictionError(f"current: ngspice {measured_a:.5g} A misses the predicted "
                              f"{predicted_a:.5g} A by {relative * 100:+.3f} % "
                              f"(tolerance {tolerance * 100:g} %)")
    return relative


def check(result):
    """Every figure of a run_prediction result; one error lists all misses."""
    figures = result.get("figures", {}) if isinstance(result, dict) else {}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise PredictionError(f"result has no figure {', '.join(missing)}")
    misses = []
    for name in FIGURES:
        try:
            _check_row(name, figures[name])
        except PredictionError as error:
            misses.append(str(error))
    if misses:
        raise PredictionError("; ".join(misses))


def _check_row(name, row):
    try:
        kind, predicted, measured, tolerance = (row[key] for key in
                                                ("kind", "predicted", "measured", "tolerance"))
    except (KeyError, TypeError):
        raise PredictionError(f"{name}: row is incomplete") from None
    if kind == "vinref":
        check_vinref(predicted, measured, tolerance)
    elif kind == "slope":
        check_slope(predicted, measured, tolerance, label=name)
    elif kind == "current":
        check_current(predicted, measured, tolerance / 100)
    else:
        raise PredictionError(f"{name}: unknown figure kind {kind!r}")


# ------------------------------------------------------------------------------
# Prediction against the bench
# ------------------------------------------------------------------------------

def _passed(name, row):
    try:
        _check_row(name, row)
    except PredictionError:
        return False
    return True


def _row(kind, unit, predicted, measured, error, error_unit, tolerance, **more):
    row = {"kind": kind, "unit": unit, "predicted": predicted, "measured": measured,
           "error": error, "error_unit": error_unit, "tolerance": tolerance, **more}
    row["passed"] = _passed(kind, row)
    return row


def _slope_row(fit, n, n1, n2, rows, **more):
    low, high = slope_temperatures()
    predicted = equations.slope(fit, gain(n1, n2), n, TEMP_REF_C) * 1e6
    measured = (rows[high]["vin_v"] - rows[low]["vin_v"]) / (high - low) * 1e6
    return _row("slope", "uV/K", predicted, measured, measured - predicted, "uV/K",
                SLOPE_TOLERANCE_UV_PER_K, g=gain(n1, n2), **more)


def _lowered_netlist(sized, netlist_path, units, folder):
    """The record's cell regenerated with units fewer R2 units."""
    given = Path(netlist_path).read_text()
    if given != "\n".join(netlist.lines(sized)) + "\n":
        raise PredictionError(f"{netlist_path} is not the netlist the record generates, "
                              f"so the lowered point cannot be built from the record")
    lowered = copy.deepcopy(sized)
    lowered["r2"]["units"] -= units
    lowered["r2"]["r_ohm"] = lowered["r2"]["units"] * float(sized["resistor_unit"]["r_ohm"])
    return netlist.write(lowered, Path(folder) / f"{sized['cell']}_r2_{lowered['r2']['units']}.spice")


def run_prediction(sized, netlist_path, runs_dir, cascode_w_um=CASCODE_W_UM,
                   cascode_l_um=CASCODE_L_UM, vcas_ratio=VCAS_RATIO):
    """Predicted and measured VINREF, slopes and current, with errors and tolerances."""
    design = _design(sized)
    sizes = (cascode_w_um, cascode_l_um, vcas_ratio)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in sizes) or vcas_ratio <= 1:
        raise PredictionError(f"cascode W {cascode_w_um} um, L {cascode_l_um} um and "
                              f"VCAS/VIN {vcas_ratio} must be positive, with VCAS above VIN")
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise PredictionError(f"netlist {netlist_path} is not there")
    runs_dir = Path(runs_dir)
    runs_dir.mkdir(parents=True, exist_ok=True)
    fit, n, n1, n2 = design["fit"], design["n"], design["n1"], design["n2"]
    unit = (design["w_um"], design["l_um"])
    cell = design["cell"]
    cascode = {"w_um": cascode_w_um, "l_um": cascode_l_um, "vcas_ratio": vcas_ratio}
    slope_temps = slope_temperatures()
    predicted_v = equations.vinref(fit, gain(n1, n2), n, TEMP_REF_C)
    raised = detune_units(fit, n, n1, n2, +1)
    lowered = detune_units(fit, n, n1, n2, -1)
    lowered_path = _lowered_netlist(sized, netlist_path, lowered, runs_dir)

    # designed core: balance at 27 C and either side
    temps = [TEMP_REF_C, *slope_temps]
    text = deck(netlist_path, cell, temps, predicted_v, cascode)
    rows = balance("core_cascode", text, temps, runs_dir)
    reference = rows[TEMP_REF_C]

    # raised G: VSS port lifted by extra units, so R2 grows by them
    centre = equations.vinref(fit, gain(n1, n2 + raised), n, TEMP_REF_C)
    text = deck(netlist_path, cell, slope_temps, centre, cascode,
                lift_units=raised, unit=unit)
    raised_rows = balance("core_cascode_raised", text, slope_temps, runs_dir)

    # lowered G: the cell regenerated with fewer R2 units
    centre = equations.vinref(fit, gain(n1, n2 - lowered), n, TEMP_REF_C)
    text = deck(lowered_path, cell, slope_temps, centre, cascode)
    lowered_rows = balance("core_cascode_lowered", text, slope_temps, runs_dir)

    error_mv = (reference["vin_v"] - predicted_v) * 1e3
    relative = (reference["ic_a"] - design["current"]) / design["current"]
    figures = {
        "vinref":  _row("vinref", "V", predicted_v, reference["vin_v"], error_mv, "mV",
                        VINREF_TOLERANCE_MV),
        "current": _row("current", "A", design["current"], reference["ic_a"],
                        relative * 100, "%", CURRENT_TOLERANCE * 100),
        "slope":   _slope_row(fit, n, n1, n2, rows, r2_units=n2),
        "slope_raised":  _slope_row(fit, n, n1, n2 + raised, raised_rows,
                                    r2_units=n2, lift_units=raised),
        "slope_lowered": _slope_row(fit, n, n1, n2 - lowered, lowered_rows,
                                    r2_units=n2 - lowered, lift_units=0),
    }
    return {
        "cell":     design["cell"],
        "n":        n,
        "k":        sized["array"]["k"],
        "corner":   "mos_tt, hbt_typ, res_typ",
        "bench": {
            "cascode_w_um":     cascode_w_um,
            "cascode_l_um":     cascode_l_um,
            "vcas_ratio":       vcas_ratio,
            "drain_v":          DRAIN_V,
            "temp_c":           TEMP_REF_C,
            "slope_temps_c":    slope_temps,
            "fine_step_v":      FINE_STEP_V,
            "collector_v":      reference["collector_v"],
            "vbc_v":            reference["vin_v"] - reference["collector_v"],
            "vcas_minus_vin_v": reference["vin_v"] * (vcas_ratio - 1),
            "raised_lift_units": raised,
            "lowered_r2_units":  n2 - lowered,
        },
        "balance": {
            "designed": {f"{temp:g}": row for temp, row in rows.items()},
            "raised":   {f"{temp:g}": row for temp, row in raised_rows.items()},
            "lowered":  {f"{temp:g}": row for temp, row in lowered_rows.items()},
        },
        "figures":  figures,
    }


# ------------------------------------------------------------------------------
# Table and command line
# ------------------------------------------------------------------------------

def _value(row, key):
    value = row[key]
    if row["unit"] == "A":
        return f"{value * 1e6:.5f} uA"
    if row["unit"] == "V":
        return f"{value:.6f} V"
    return f"{value:+.3f} {row['unit']}"


def table(result):
    """Text table of a run_prediction result."""
    head = (f"{'figure':<14} {'G':>7} {'predicted':>14} {'measured':>14} "
            f"{'error':>14} {'tolerance':>12} {'result':>6}")
    lines = [f"{result['cell']} (N = {result['n']}, K = {result['k']}) with cascodes "
             f"W/L {result['bench']['cascode_w_um']:g}/{result['bench']['cascode_l_um']:g} um, "
             f"{result['corner']}", head, "-" * len(head)]
    for name, row in result["figures"].items():
        g = f"{row['g']:.4f}" if "g" in row else ""
        lines.append(f"{name:<14} {g:>7} {_value(row, 'predicted'):>14} "
                     f"{_value(row, 'measured'):>14} "
                     f"{row['error']:>+9.3f} {row['error_unit']:<4} "
                     f"{row['tolerance']:>7g} {row['error_unit']:<4} "
                     f"{'pass' if _passed(name, row) else 'MISS':>6}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="radtripsizer.prediction",
                                     description="Hold the predicted VINREF, slope and bias "
                                                 "current against ngspice on the core with "
                                                 "its cascodes.")
    parser.add_argument("record", help="sizing record, such as cells/uvlo_core.sizing.json")
    parser.add_argument("netlist", help="core netlist generated from that record")
    parser.add_argument("--json", help="write the result to this file")
    parser.add_argument("--runs", default="build/runs/prediction", help="run folder")
    parser.add_argument("--cascode-w", type=float, default=CASCODE_W_UM, help="cascode W in um")
    parser.add_argument("--cascode-l", type=float, default=CASCODE_L_UM, help="cascode L in um")
    parser.add_argument("--vcas-ratio", type=float, default=VCAS_RATIO, help="VCAS over VIN")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        sized = record.load(args.record)
        result = run_prediction(sized, args.netlist, Path(args.runs) / sized["cell"],
                                args.cascode_w, args.cascode_l, args.vcas_ratio)
    except (record.RecordError, PredictionError) as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    result["wall_s"] = round(time.perf_counter() - started, 2)

    print(table(result))
    print(f"wall time {result['wall_s']} s")
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=2) + "\n")
    try:
        check(result)
    except PredictionError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
