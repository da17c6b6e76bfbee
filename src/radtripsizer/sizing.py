# ------------------------------------------------------------------------------
# sizing.py    Sizing of uvlo_core: N, K, R1, R2 and the record
# ------------------------------------------------------------------------------
import math

from radtripsizer import equations, layout, netlist, ngspice, tech, vbe
from radtripsizer.record import RecordError
from radtripsizer.record import significant as _round

GENERATOR = "radtripsizer size (src/radtripsizer/sizing.py)"
TILE      = "3x3"

TEMP_REF_C = 27.0

# rhigh at res_typ. The width loss is 0.04 um in the kit subcircuit plus
# another 0.04 um from xw in its model card. Each head adds 80 ohm um over W.
RHIGH_SHEET_OHM     = 1360.0
RHIGH_WIDTH_LOSS_UM = 0.08
RHIGH_HEAD_OHM_UM   = 80.0

# string choice. The zero-slope ratio at N = 8 (about 3.96) needs some 110
# units to fall inside the quantisation limit, so the search runs that far.
R1_UNITS_MIN          = 4
R1_UNITS_MAX          = 32
UNITS_MAX             = 160
UNIT_LENGTH_MIN_UM    = 4.0
UNIT_LENGTH_MAX_UM    = 40.0
QUANTISATION_LIMIT_MV = 1.0

# loop counts, and the bias-law change that counts as settled
PASSES       = 4
LENGTH_TRIES = 3
LAW_SETTLED  = 1e-4

# leakage balance: collector held where the cascode puts it
LEAKAGE_COLLECTOR_V = 1.0
LEAKAGE_DIGITS      = 1e-6

# checks against ngspice
CURRENT_LIMIT  = 0.01
BALANCE_STEP_V = 1e-3
BALANCE_SPAN_V = 0.5

# The balance run leaves out nothing but base current and VCE differences,
# worth well under 0.5 mV. The fit limits allow 0.5 mV in VBE1 and G times
# 0.05 mV in DVBE, so 2 mV holds while a factor 2 in the PTAT term (about
# 200 mV) or a DVBE taken as ideal (about 9 mV) fails.
VINREF_TOLERANCE_MV = 2.0


class SizingError(Exception):
    """A core that cannot be sized within the limits, or a failed check."""


# ------------------------------------------------------------------------------
# Resistor unit
# ------------------------------------------------------------------------------

def unit_resistance_hand(w_um, l_um):
    """rhigh unit at res_typ and 27 C from sheet and head resistance, in ohm."""
    body = RHIGH_SHEET_OHM * l_um / (w_um - RHIGH_WIDTH_LOSS_UM)
    return body + 2 * RHIGH_HEAD_OHM_UM / w_um


def unit_length_hand(w_um, r_ohm):
    """Length in um of a unit of r_ohm, on the grid."""
    body = r_ohm - 2 * RHIGH_HEAD_OHM_UM / w_um
    return tech.snap(body * (w_um - RHIGH_WIDTH_LOSS_UM) / RHIGH_SHEET_OHM)


def unit_resistance(w_um, l_um, runs_dir, volts=0.005, temp_c=TEMP_REF_C, name="rhigh_unit"):
    """rhigh unit resistance from an ngspice operating point, in ohm."""
    deck = ngspice.render(ngspice.template("rhigh_unit"), {
        "VFORCE": ngspice.number(volts),
        "W":      ngspice.number(w_um * 1e-6),
        "L":      ngspice.number(l_um * 1e-6),
        "TEMP":   ngspice.number(temp_c),
    })
    try:
        value = ngspice.run(name, deck, runs_dir, ["r_unit"])["r_unit"]
    except ngspice.SimulationError as error:
        raise SizingError(f"rhigh unit run failed: {error}") from None
    if not value > 0:
        raise SizingError(f"rhigh unit reads {value} ohm")
    return value


def fit_unit(w_um, r_target, runs_dir, volts):
    """Unit length on the grid whose ngspice resistance is closest to r_target."""
    length = unit_length_hand(w_um, r_target)
    for _ in range(LENGTH_TRIES):
        value = unit_resistance(w_um, length, runs_dir, volts)
        better = tech.snap(length * r_target / value)
        if better == length:
            return length, value
        length = better
    return length, unit_resistance(w_um, length, runs_dir, volts)


# ------------------------------------------------------------------------------
# String choice
# ------------------------------------------------------------------------------

def tilt_vdd_mv(ratio, target, ptat_span_v, gain):
    """Drift at VDD from a ratio error: 2 dR times the DVBE swing, times gain."""
    return abs(2 * (ratio - target)) * ptat_span_v * gain * 1e3


def choose_strings(target, r1_ohm, w_um, ptat_span_v, gain):
    """(n1, n2) with the fewest units whose ratio tilt fits the limit."""
    candidates = []
    for n1 in range(R1_UNITS_MIN, R1_UNITS_MAX + 1):
        n2 = max(1, round(n1 * target))
        length = unit_length_hand(w_um, r1_ohm / n1)
        if n1 + n2 > UNITS_MAX or not UNIT_LENGTH_MIN_UM <= length <= UNIT_LENGTH_MAX_UM:
            continue

        if not layout.strings_placeable(n1, n2):
            continue
        cost = tilt_vdd_mv(n2 / n1, target, ptat_span_v, gain)
        candidates.append((cost > QUANTISATION_LIMIT_MV, n1 + n2, cost, n1, n2))
    if not candidates:
        raise SizingError(f"no R1 string of {R1_UNITS_MIN} to {R1_UNITS_MAX} units "
                          f"gives a unit of {UNIT_LENGTH_MIN_UM} to {UNIT_LENGTH_MAX_UM} um")
    over, _, cost, n1, n2 = min(candidates)
    if over:
        raise SizingError(f"best R2/R1 of {n2}/{n1} against {target:.4f} costs "
                          f"{cost:.2f} mV of drift at VDD (limit {QUANTISATION_LIMIT_MV} mV)")
    return n1, n2


# ------------------------------------------------------------------------------
# Second simulation: balance of the generated core
# ------------------------------------------------------------------------------

def core_balance(record, predicted_v, runs_dir, temp_c=TEMP_REF_C):
    """VIN where IC1 = IC2 in the record's core subcircuit, collectors held near VIN."""
    try:
        core = netlist.lines(record)
    except (RecordError, layout.LayoutError) as error:
        raise SizingError(f"core balance bench: {error}") from None
    collector = round(predicted_v, 2)
    start = max(0.3, round(predicted_v - BALANCE_SPAN_V, 2))
    stop = round(predicted_v + BALANCE_SPAN_V, 2)
    deck = ngspice.render(ngspice.template("core_balance"), {
        "CELL":       record["cell"],
        "CORE":       "\n".join(core),
        "VIN_START":  ngspice.number(start),
        "VIN_STOP":   ngspice.number(stop),
        "VIN_STEP":   ngspice.number(BALANCE_STEP_V),
        "VCOL":       ngspice.number(collector),
        "TEMP":       ngspice.number(temp_c),
    })
    try:
        figures = ngspice.run("core_balance", deck, runs_dir, ["vinref", "ic_balance"])
    except ngspice.SimulationError as error:
        raise SizingError(f"core balance run failed: {error}") from None
    return {"vinref_v": figures["vinref"], "ic_a": figures["ic_balance"],
            "collector_v": collector, "temp_c": temp_c}


def check_vinref(predicted_v, simulated_v, tolerance_mv=VINREF_TOLERANCE_MV):
    """Predicted against simulated VINREF; raises past the tolerance."""
    error_mv = (simulated_v - predicted_v) * 1e3
    if not math.isfinite(error_mv) or abs(error_mv) > tolerance_mv:
        raise SizingError(f"ngspice VINREF {simulated_v:.5f} V misses the predicted "
                          f"{predicted_v:.5f} V by {error_mv:.2f} mV "
                          f"(tolerance {tolerance_mv} mV)")
    return error_mv


def check_current(predicted_a, simulated_a, limit=CURRENT_LIMIT):
    """Bias current of the sized R1 against ngspice; raises past the limit."""
    relative = (simulated_a - predicted_a) / predicted_a
    if not math.isfinite(relative) or abs(relative) > limit:
        raise SizingError(f"ngspice bias current {simulated_a:.4g} A misses the "
                          f"predicted {predicted_a:.4g} A by {relative * 100:.2f} % "
                          f"(limit {limit * 100:g} %)")
    return relative


# ------------------------------------------------------------------------------
# Leakage balance
# ------------------------------------------------------------------------------

def junction_leakage(nx, temp_c, runs_dir, collector_v=LEAKAGE_COLLECTOR_V):
    """Collector-substrate leakage of an off unit and an off Nx device, in A."""
    deck = ngspice.render(ngspice.template("junction_leakage"), {
        "VCOL": ngspice.number(collector_v),
        "NX":   str(nx),
        "TEMP": ngspice.number(temp_c),
    })
    try:
        figures = ngspice.run("junction_leakage", deck, runs_dir, ["leak_unit", "leak_device"])
    except ngspice.SimulationError as error:
        raise SizingError(f"leakage run failed: {error}") from None
    # at Nx = 1 both are the same device, equal to the last printed digit
    unit, device = figures["leak_unit"], figures["leak_device"]
    if not (unit > 0 and device >= unit * (1 - LEAKAGE_DIGITS)):
        raise SizingError(f"leakage reads {unit} A a unit and {device} A an Nx = {nx} device")
    return unit, device


def off_units(k, q2_count, unit_a, device_a, off_a):
    """QL that give Q1's collector the junction of Q2's: K units already sit there."""
    return max(0, round((q2_count * device_a - k * unit_a) / off_a))


def leakage_balance(spec, runs_dir):
    """QL count and the leakage figures behind it; none unless the spec asks.

    QL are built like Q2's instances: Nx = 1 units in tiles, Nx = N devices
    in a devices array.
    """
    if not spec.leakage_balance:
        return 0, None
    count, nx = spec.q2_devices
    unit, device = junction_leakage(nx, spec.temp_max_c, runs_dir)
    off = unit if nx == 1 else device
    ql = off_units(spec.k, count, unit, device, off)
    q1_side, q2_side, ql_side = spec.k * unit, count * device, ql * off
    figures = {
        "unit_a":      _round(unit),
        "device_a":    _round(device),
        "device_nx":   nx,
        "collector_v": LEAKAGE_COLLECTOR_V,
        "temp_c":      spec.temp_max_c,
        "q1_side_a":   _round(q1_side),
        "q2_side_a":   _round(q2_side),
        "ql_side_a":   _round(ql_side),
        "residual_a":  _round(q2_side - q1_side - ql_side),
    }
    return ql, figures


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def size(spec, runs_dir):
    """Sizing record of uvlo_core for spec; every failure is a SizingError."""
    try:
        return _size(spec, runs_dir)
    except (vbe.FitError, ngspice.SimulationError) as error:
        raise SizingError(str(error)) from None


def _size(spec, runs_dir):
    n, k, width = spec.n, spec.k, spec.resistor_width_um

    # The sweep drives the R1 string it sizes, with the DVBE law it measures,
    # so both are iterated until the strings and the law settle.
    ideality = dict(vbe.IDEAL)
    n1 = R1_UNITS_MIN
    r1_target = equations.dvbe(ideality, n, TEMP_REF_C) / spec.current_a
    length, unit = fit_unit(width, r1_target / n1, runs_dir, r1_target * spec.current_a / n1)
    chosen = None
    for _ in range(PASSES):
        fit = vbe.characterise(spec, n1, width, length, ideality, runs_dir)
        measured = {"m0": fit["m0"], "m1": fit["m1"]}
        settled = vbe.law_gap(ideality, measured, fit["temperatures"]) <= LAW_SETTLED
        ideality = measured

        # strings for the zero-slope ratio at the measured law
        delta = equations.dvbe(fit, n, TEMP_REF_C)
        r1_target = delta / spec.current_a
        target = equations.zero_slope_gain(fit, n, spec.temp_mid_c) / 2
        gain = spec.trip_rise_v / equations.vinref(fit, 2 * target, n, TEMP_REF_C)
        ptat_span = equations.dvbe(fit, n, spec.temp_max_c) - equations.dvbe(fit, n, spec.temp_min_c)
        n1, n2 = choose_strings(target, r1_target, width, ptat_span, gain)
        length, unit = fit_unit(width, r1_target / n1, runs_dir, delta / n1)
        if settled and chosen == (n1, n2, length):
            break
        chosen = (n1, n2, length)
    else:
        raise SizingError(f"strings and bias law did not settle in {PASSES} passes "
                          f"(last {n1} and {n2} units of {length} um)")

    # bias and equations at the chosen ratio
    r1, r2 = n1 * unit, n2 * unit
    current = delta / r1
    check_current(current, fit["ic_27c_a"])
    found = equations.analyse(fit, n, 2 * n2 / n1, spec, TEMP_REF_C)

    # off units on Q1's collector
    ql, leakage = leakage_balance(spec, runs_dir)
    array = {"layout": spec.array, "n": n, "k": k}
    if spec.array == "tiles":
        array["tile"] = TILE
    array.update({"device": "npn13G2", "nx": spec.q2_devices[1], "off_units": ql,
                  "off_nx": spec.q2_devices[1]})
    if leakage:
        array["leakage"] = leakage

    # record without the balance run, which needs the whole core
    predicted = {
        "g":                     round(found["g"], 6),
        "g_target":              round(found["g_target"], 6),
        "r2_over_r1":            round(found["r2_over_r1"], 6),
        "r2_over_r1_target":     round(found["r2_over_r1_target"], 6),
        "vinref_v":              round(found["vinref_v"], 6),
        "vinref_mid_v":          round(found["vinref_mid_v"], 6),
        "divider_gain":          round(found["divider_gain"], 5),
        "slope_ref_uv_per_k":    round(found["slope_ref_uv_per_k"], 3),
        "slope_mid_uv_per_k":    round(found["slope_mid_uv_per_k"], 3),
        "curvature_vin_mv":      round(found["curvature_vin_mv"], 3),
        "curvature_vdd_mv":      round(found["curvature_vdd_mv"], 3),
        "drift_vin_mv":          round(found["drift_vin_mv"], 3),
        "drift_vdd_mv":          round(found["drift_vdd_mv"], 3),
        "quantisation": {
            "ratio_error":          round(found["r2_over_r1"] - found["r2_over_r1_target"], 6),
            "slope_uv_per_k":       round(found["slope_error_uv_per_k"], 3),
            "tilt_vin_mv":          round(found["tilt_vin_mv"], 3),
            "tilt_vdd_mv":          round(found["tilt_vdd_mv"], 3),
            "limit_vdd_mv":         QUANTISATION_LIMIT_MV,
        },
    }
    temperatures = {
        "temp_ref_c":  TEMP_REF_C,
        "temp_mid_c":  spec.temp_mid_c,
        "temp_range_c": [spec.temp_min_c, spec.temp_max_c],
    }

    record = {
        "cell":      spec.cell,
        "kit":       spec.kit,
        "spec":      spec.path,
        "generator": GENERATOR,
        "array":     array,
        "resistor_unit": {
            "device":      "rhigh",
            "w_um":        width,
            "l_um":        length,
            "r_ohm":       round(unit, 2),
            "r_hand_ohm":  round(unit_resistance_hand(width, length), 2),
            "temp_c":      TEMP_REF_C,
            "corner":      "res_typ",
        },
        "r1": {"units": n1, "r_ohm": round(r1, 1), "target_ohm": round(r1_target, 1)},
        "r2": {"units": n2, "r_ohm": round(r2, 1)},
        "bias": {
            "current_a":          spec.current_a,
            "current_27c_a":      _round(current),
            "current_ngspice_a":  fit["ic_27c_a"],
            "q1_unit_a":          _round(current / k),
            "q2_unit_a":          _round(current / spec.q2_devices[0]),
            "vt_ln_n_v":          _round(equations.dvbe(vbe.IDEAL, n, TEMP_REF_C)),
            "dvbe_v":             _round(delta),
            "m_27c":              _round(delta / equations.dvbe(vbe.IDEAL, n, TEMP_REF_C)),
            "temp_c":             TEMP_REF_C,
        },
        "vbe_fit": fit,
        "equations": {**predicted, **temperatures},
    }

    # second simulation of VINREF, on the core subcircuit the record generates
    simulated = core_balance(record, found["vinref_v"], runs_dir)
    error_mv = check_vinref(found["vinref_v"], simulated["vinref_v"])
    check = {
        "vinref_v":       round(simulated["vinref_v"], 6),
        "error_mv":       round(error_mv, 3),
        "tolerance_mv":   VINREF_TOLERANCE_MV,
        "ic_a":           _round(simulated["ic_a"]),
        "collector_v":    simulated["collector_v"],
        "temp_c":         simulated["temp_c"],
    }
    record["equations"] = {**predicted, "vinref_ngspice": check, **temperatures}
    return record


# ------------------------------------------------------------------------------
# Terminal summary
# ------------------------------------------------------------------------------

def summary(record):
    unit, fit, found = record["resistor_unit"], record["vbe_fit"], record["equations"]
    quantisation, check = found["quantisation"], found["vinref_ngspice"]
    rows = [
        ("array",             f"{record['array']['layout']}, N = {record['array']['n']}, "
                              f"K = {record['array']['k']}, Q2 Nx = {record['array']['nx']}, "
                              f"{record['array']['off_units']} off units"),
        ("rhigh unit",        f"{unit['w_um']} x {unit['l_um']} um, {unit['r_ohm']:.1f} ohm"),
        ("R1",                f"{record['r1']['units']} units, {record['r1']['r_ohm'] / 1e3:.2f} kohm"),
        ("R2",                f"{record['r2']['units']} units, {record['r2']['r_ohm'] / 1e3:.2f} kohm"),
        ("I at 27 C",         f"{record['bias']['current_27c_a'] * 1e6:.4f} uA"),
        ("VBE fit",           f"a0 {fit['a0']} V, a1 {fit['a1']} V/K, a2 {fit['a2']} V/K"),
        ("fit error",         f"{fit['max_error_mv']} mV at {fit['max_error_temp_c']:g} C"),
        ("VBE slope 27 C",    f"{fit['slope_27c']} mV/K (ngspice {fit['slope_27c_ngspice']})"),
        ("R2/R1",             f"{found['r2_over_r1']} (zero slope {found['r2_over_r1_target']})"),
        ("VINREF 27 C",       f"{found['vinref_v']} V (ngspice {check['vinref_v']} V)"),
        ("curvature",         f"{found['curvature_vin_mv']} mV at VIN, "
                              f"{found['curvature_vdd_mv']} mV at VDD"),
        ("ratio tilt",        f"{quantisation['slope_uv_per_k']} uV/K, "
                              f"{quantisation['tilt_vdd_mv']} mV at VDD"),
        ("drift at VDD",      f"{found['drift_vdd_mv']} mV"),
    ]
    width = max(len(name) for name, _ in rows)
    lines = [f"{record['cell']} sizing"]
    lines += [f"  {name:<{width}}  {value}" for name, value in rows]
    return "\n".join(lines)
