# ------------------------------------------------------------------------------
# vbe.py    npn13G2 VBE(T) sweep at the core bias law, and its fit
# ------------------------------------------------------------------------------
import math

import numpy

from radtripsizer import equations, netlist, ngspice
from radtripsizer.record import significant as _round

STEP_C        = 5.0
SLOPE_TEMP_C  = 27.0
SLOPE_STEP_C  = 1.0

# limits of the fits against the ngspice points
FIT_LIMIT_MV   = 0.5
DELTA_LIMIT_MV = 0.05
SLOPE_LIMIT    = 0.05

# The B source must reproduce its law to the printed precision, so a deck
# whose temper stays put fails here.
LAW_TOLERANCE = 1e-7

IDEAL = {"m0": 1.0, "m1": 0.0}

# figures printed at each temperature
KINDS = ("vbe", "vbe2", "vptat", "ic")


class FitError(Exception):
    """A VBE sweep that is missing or garbled, or a fit that misses its limits."""


# ------------------------------------------------------------------------------
# Temperatures and figure names
# ------------------------------------------------------------------------------

def sweep_temperatures(temp_min_c, temp_max_c, step_c=STEP_C):
    """From temp_min_c to temp_max_c in steps of at most step_c, both ends kept."""
    if not temp_min_c < temp_max_c:
        raise FitError(f"empty temperature range {temp_min_c} to {temp_max_c} C")
    count = math.ceil((temp_max_c - temp_min_c) / step_c - 1e-9)
    return [round(temp_min_c + (temp_max_c - temp_min_c) * i / count, 6)
            for i in range(count + 1)]


def slope_temperatures():
    return [SLOPE_TEMP_C - SLOPE_STEP_C, SLOPE_TEMP_C + SLOPE_STEP_C]


def extra_temperatures():
    """The slope points and 27 C itself, run beside the sweep."""
    return sorted({*slope_temperatures(), SLOPE_TEMP_C})


def tag(temp_c):
    """Temperature as a figure-name suffix: -40 -> m40, 42.5 -> 42p5."""
    return f"{temp_c:g}".replace("-", "m").replace(".", "p")


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def law(ideality, n, temp_c):
    """Bias voltage m(T) (kT/q) ln N across R1, in V."""
    t = equations.kelvin(temp_c)
    return equations.K_OVER_Q * t * math.log(n) * (ideality["m0"] + ideality["m1"] * t)


def deck(spec, r1_units, w_um, l_um, ideality, temps_c):
    points = []
    for temp in temps_c:
        name = tag(temp)
        points += [f"option temp={ngspice.number(temp)}",
                   "op",
                   f"let vbe_{name} = v(c1)",
                   f"let vbe2_{name} = v(c2)",
                   f"let vptat_{name} = v(ptat)",
                   f"let ic_{name} = i(Vsense)"]
        points += [f"print {kind}_{name}" for kind in KINDS]
    return ngspice.render(ngspice.template("vbe_sweep"), {
        "K_OVER_Q":   ngspice.number(equations.K_OVER_Q),
        "LN_N":       ngspice.number(math.log(spec.n)),
        "M0":         ngspice.number(ideality["m0"]),
        "M1":         ngspice.number(ideality["m1"]),
        "R1_STRING":  netlist.rhigh_string("R1", r1_units, w_um, l_um, "r1_0", "0", "0"),
        "MIRROR_Q1":  ngspice.number(1.0 / spec.k),
        "MIRROR_Q2":  ngspice.number(1.0 / spec.q2_devices[0]),
        "NX_Q2":      str(spec.q2_devices[1]),
        "POINTS":     "\n".join(points),
    })


def read_sweep(figures, temps_c, n, ideality):
    """VBE1, VBE2 and bias current at each temperature from the figures."""
    rows = {}
    for temp in temps_c:
        name = tag(temp)
        try:
            vbe1, vbe2, vptat, current = (figures[f"{kind}_{name}"] for kind in KINDS)
        except KeyError as missing:
            raise FitError(f"sweep has no figure {missing} at {temp} C") from None
        expected = law(ideality, n, temp)
        if not abs(vptat - expected) <= LAW_TOLERANCE * abs(expected):
            raise FitError(f"bias voltage at {temp} C is {vptat} V, not the law's "
                           f"{expected:.9g} V")
        if not current > 0:
            raise FitError(f"bias current at {temp} C is {current} A")
        for value in (vbe1, vbe2):
            if not 0.2 < value < 1.2:
                raise FitError(f"VBE at {temp} C is {value} V, outside any forward bias")
        rows[temp] = {"vbe1": vbe1, "vbe2": vbe2, "ic": current}
    return rows


def sweep(spec, r1_units, w_um, l_um, ideality, runs_dir, name="vbe_sweep"):
    temps = sweep_temperatures(spec.temp_min_c, spec.temp_max_c)
    every = temps + [temp for temp in extra_temperatures() if temp not in temps]
    names = [f"{kind}_{tag(temp)}" for temp in every for kind in KINDS]
    text = deck(spec, r1_units, w_um, l_um, ideality, every)
    try:
        figures = ngspice.run(name, text, runs_dir, names)
    except ngspice.SimulationError as error:
        raise FitError(f"VBE sweep failed: {error}") from None
    return temps, read_sweep(figures, every, spec.n, ideality)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def model(coefficients, temp_c):
    t = equations.kelvin(numpy.asarray(temp_c, dtype=float))
    return coefficients["a0"] - coefficients["a1"] * t - coefficients["a2"] * t * numpy.log(t)


def model_slope(coefficients, temp_c):
    """dVBE/dT of the fit, in V/K."""
    t = equations.kelvin(temp_c)
    return -coefficients["a1"] - coefficients["a2"] * (math.log(t) + 1)


def delta_model(ideality, n, temp_c):
    t = equations.kelvin(numpy.asarray(temp_c, dtype=float))
    return equations.K_OVER_Q * t * math.log(n) * (ideality["m0"] + ideality["m1"] * t)


def _columns(temps_c, vbe_v, least):
    temps = numpy.asarray(temps_c, dtype=float)
    values = numpy.asarray(vbe_v, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise FitError("temperatures and values do not pair up")
    if len(numpy.unique(temps)) < least:
        raise FitError(f"fit needs at least {least} temperatures, "
                       f"not {len(numpy.unique(temps))}")
    if not (numpy.isfinite(temps).all() and numpy.isfinite(values).all()):
        raise FitError("sweep holds a value that is not finite")
    return equations.kelvin(temps), values


def _solve(columns, values):
    # columns scaled to order one, because T, T ln T and T^2 are nearly collinear
    scale = numpy.abs(columns).max(axis=0)
    solution, *_ = numpy.linalg.lstsq(columns / scale, values, rcond=None)
    return solution / scale


def fit(temps_c, vbe_v):
    """Least-squares a0, a1, a2 of VBE = a0 - a1 T - a2 T ln T, rounded."""
    t, values = _columns(temps_c, vbe_v, 4)
    columns = numpy.column_stack([numpy.ones_like(t), -t, -t * numpy.log(t)])
    a0, a1, a2 = _solve(columns, values)
    return {"a0": _round(a0), "a1": _round(a1), "a2": _round(a2)}


def fit_delta(temps_c, delta_v, n):
    """Least-squares m0, m1 of VBE1 - VBE2 = (m0 + m1 T) (kT/q) ln N, rounded."""
    t, values = _columns(temps_c, delta_v, 3)
    base = equations.K_OVER_Q * t * math.log(n)
    m0, m1 = _solve(numpy.column_stack([base, base * t]), values)
    return {"m0": _round(m0), "m1": _round(m1)}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def worst_point(temps_c, errors_v):
    """(temperature, error) of the greatest error in magnitude."""
    errors = numpy.asarray(errors_v, dtype=float)
    if len(temps_c) == 0 or len(temps_c) != len(errors):
        raise FitError("no sweep points to hold the fit against")
    if not numpy.isfinite(errors).all():
        raise FitError("sweep holds a value that is not finite")
    worst = int(numpy.argmax(numpy.abs(errors)))
    return float(temps_c[worst]), float(errors[worst])


def check_fit(coefficients, temps_c, vbe_v, limit_mv=FIT_LIMIT_MV):
    """Worst point of the VBE fit; raises when it lies more than limit_mv off."""
    errors = numpy.asarray(vbe_v, dtype=float) - model(coefficients, temps_c)
    temp, error = worst_point(temps_c, errors)
    if abs(error) * 1e3 > limit_mv:
        raise FitError(f"VBE fit misses ngspice by {error * 1e3:.3f} mV at {temp:g} C "
                       f"(limit {limit_mv} mV)")
    return temp, error


def check_delta(ideality, n, temps_c, delta_v, limit_mv=DELTA_LIMIT_MV):
    """Worst point of the DVBE fit; raises when it lies more than limit_mv off."""
    errors = numpy.asarray(delta_v, dtype=float) - delta_model(ideality, n, temps_c)
    temp, error = worst_point(temps_c, errors)
    if abs(error) * 1e3 > limit_mv:
        raise FitError(f"DVBE fit misses ngspice by {error * 1e3:.4f} mV at {temp:g} C "
                       f"(limit {limit_mv} mV)")
    return temp, error


def check_slope(fit_slope, difference_slope, limit=SLOPE_LIMIT):
    """Relative error of the fitted slope; raises past limit or on a sign error."""
    if not (math.isfinite(fit_slope) and math.isfinite(difference_slope)):
        raise FitError("slope is not finite")
    if difference_slope == 0:
        raise FitError("finite-difference slope is zero")
    relative = abs(fit_slope - difference_slope) / abs(difference_slope)
    if relative > limit:
        raise FitError(f"fitted slope {fit_slope * 1e3:.4f} mV/K differs from the "
                       f"ngspice difference {difference_slope * 1e3:.4f} mV/K by "
                       f"{relative * 100:.2f} % (limit {limit * 100:g} %)")
    return relative


def law_gap(applied, measured, temps_c):
    """Greatest relative gap between two ideality laws over the temperatures."""
    def m(ideality, temp):
        return ideality["m0"] + ideality["m1"] * equations.kelvin(temp)
    return max(abs(m(applied, temp) / m(measured, temp) - 1) for temp in temps_c)


# ------------------------------------------------------------------------------
# Characterisation for the sizing record
# ------------------------------------------------------------------------------

def characterise(spec, r1_units, w_um, l_um, ideality, runs_dir):
    """Sweep, fit and check VBE1(T) and DVBE(T) with the bias law of ideality."""
    temps, rows = sweep(spec, r1_units, w_um, l_um, ideality, runs_dir)
    every = sorted(rows)
    vbe1 = [rows[temp]["vbe1"] for temp in every]
    delta = [rows[temp]["vbe1"] - rows[temp]["vbe2"] for temp in every]

    # fits on the sweep, checked at every ngspice point
    swept_vbe1 = [rows[temp]["vbe1"] for temp in temps]
    swept_delta = [rows[temp]["vbe1"] - rows[temp]["vbe2"] for temp in temps]
    coefficients = fit(temps, swept_vbe1)
    measured = fit_delta(temps, swept_delta, spec.n)
    worst_temp, worst = check_fit(coefficients, every, vbe1)
    delta_temp, delta_worst = check_delta(measured, spec.n, every, delta)

    # slope at 27 C against a central difference
    low, high = slope_temperatures()
    difference = (rows[high]["vbe1"] - rows[low]["vbe1"]) / (high - low)
    fitted = model_slope(coefficients, SLOPE_TEMP_C)
    relative = check_slope(fitted, difference)

    return {
        **coefficients,
        **measured,
        "units":                 {"a0": "V", "a1": "V/K", "a2": "V/K", "m0": "1",
                                  "m1": "1/K", "T": "K"},
        "form":                  "VBE1(T) = a0 - a1 T - a2 T ln T, "
                                 "DVBE(T) = (m0 + m1 T) (kT/q) ln N",
        "device":                f"npn13G2 Nx=1, Q2 Nx={spec.q2_devices[1]}",
        "bias_law":              "IC1 = I/K a Q1 unit, IC2 = I/(Q2 count) a Q2 device, "
                                 "I = DVBE(T)/R1(T), VBC = 0, VCS = 0",
        "bias_law_m0":           ideality["m0"],
        "bias_law_m1":           ideality["m1"],
        "temperatures":          temps,
        "vbe_v":                 [_round(value, 9) for value in swept_vbe1],
        "dvbe_v":                [_round(value, 9) for value in swept_delta],
        "ic_27c_a":              _round(rows[SLOPE_TEMP_C]["ic"]),
        "max_error_mv":          round(abs(worst) * 1e3, 4),
        "max_error_temp_c":      worst_temp,
        "max_error_limit_mv":    FIT_LIMIT_MV,
        "dvbe_max_error_mv":     round(abs(delta_worst) * 1e3, 5),
        "dvbe_max_error_temp_c": delta_temp,
        "dvbe_limit_mv":         DELTA_LIMIT_MV,
        "slope_27c":             round(fitted * 1e3, 5),
        "slope_27c_ngspice":     round(difference * 1e3, 5),
        "slope_units":           "mV/K",
        "slope_temps_c":         [low, high],
        "slope_error_pct":       round(relative * 100, 3),
        "slope_limit_pct":       SLOPE_LIMIT * 100,
    }
