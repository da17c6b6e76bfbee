# ------------------------------------------------------------------------------
# equations.py    VINREF(T) of the core, its slope and curvature
# ------------------------------------------------------------------------------
import math

import sympy
from scipy.optimize import brentq

# Boltzmann constant over electron charge, exact SI values
K_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN   = 273.15

# slope samples a degree apart to find every stationary point of VINREF
SAMPLES_PER_K = 1

# ------------------------------------------------------------------------------
# Symbolic model
# ------------------------------------------------------------------------------
# DVBE = m(T) (kT/q) ln N with m(T) = m0 + m1 T; the ideal pair has m0 = 1, m1 = 0.

T, a0, a1, a2, m0, m1, G, N, k_q = sympy.symbols("T a0 a1 a2 m0 m1 G N k_q", real=True)

VBE    = a0 - a1 * T - a2 * T * sympy.log(T)
DVBE   = (m0 + m1 * T) * k_q * T * sympy.log(N)
VINREF = VBE + G * DVBE
SLOPE  = sympy.diff(VINREF, T)
CURVE  = sympy.diff(VINREF, T, 2)
G_ZERO = sympy.solve(sympy.Eq(SLOPE, 0), G)[0]

_ARGS = (T, a0, a1, a2, m0, m1, G, N, k_q)
_dvbe   = sympy.lambdify(_ARGS, DVBE, "math")
_vinref = sympy.lambdify(_ARGS, VINREF, "math")
_slope  = sympy.lambdify(_ARGS, SLOPE, "math")
_curve  = sympy.lambdify(_ARGS, CURVE, "math")
_g_zero = sympy.lambdify((T, a0, a1, a2, m0, m1, N, k_q), G_ZERO, "math")


def kelvin(temp_c):
    return temp_c + KELVIN


def _values(fit, g, n, temp_c):
    return (kelvin(temp_c), fit["a0"], fit["a1"], fit["a2"],
            fit.get("m0", 1.0), fit.get("m1", 0.0), g, n, K_OVER_Q)


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------
# fit holds a0, a1, a2 of VBE1 and, when measured, m0 and m1 of DVBE.

def dvbe(fit, n, temp_c):
    """VBE1 - VBE2 at balance, in V; fit needs only m0 and m1."""
    law = {"a0": 0.0, "a1": 0.0, "a2": 0.0, "m0": fit["m0"], "m1": fit["m1"]}
    return _dvbe(*_values(law, 0.0, n, temp_c))


def vinref(fit, g, n, temp_c):
    """VINREF at temp_c for PTAT gain g = 2 R2/R1, in V."""
    return _vinref(*_values(fit, g, n, temp_c))


def slope(fit, g, n, temp_c):
    """dVINREF/dT at temp_c, in V/K."""
    return _slope(*_values(fit, g, n, temp_c))


def curve(fit, g, n, temp_c):
    """d2VINREF/dT2 at temp_c, in V/K2."""
    return _curve(*_values(fit, g, n, temp_c))


def zero_slope_gain(fit, n, temp_c):
    """G = 2 R2/R1 that gives dVINREF/dT = 0 at temp_c."""
    return _g_zero(*_values(fit, 0.0, n, temp_c)[:6], n, K_OVER_Q)


def stationary_points(fit, g, n, temp_min_c, temp_max_c):
    """Temperatures inside the range where dVINREF/dT = 0."""
    count = max(2, math.ceil((temp_max_c - temp_min_c) * SAMPLES_PER_K))
    temps = [temp_min_c + (temp_max_c - temp_min_c) * i / count for i in range(count + 1)]
    slopes = [slope(fit, g, n, temp) for temp in temps]
    points = []
    for i in range(count):
        if slopes[i] == 0:
            points.append(temps[i])
        elif slopes[i] * slopes[i + 1] < 0:
            points.append(brentq(lambda temp: slope(fit, g, n, temp),
                                 temps[i], temps[i + 1], xtol=1e-9))
    return [point for point in points if temp_min_c < point < temp_max_c]


def bow(fit, g, n, temp_min_c, temp_max_c):
    """Greatest minus least VINREF over the range, in V."""
    temps = [temp_min_c, temp_max_c] + stationary_points(fit, g, n, temp_min_c, temp_max_c)
    values = [vinref(fit, g, n, temp) for temp in temps]
    return max(values) - min(values)


# ------------------------------------------------------------------------------
# Summary for the sizing record
# ------------------------------------------------------------------------------

def analyse(fit, n, g, spec, temp_ref_c=27.0):
    """VINREF, slopes and curvature for the zero-slope gain and for gain g."""
    g_target = zero_slope_gain(fit, n, spec.temp_mid_c)
    reference = vinref(fit, g, n, temp_ref_c)
    gain = spec.trip_rise_v / reference
    span = spec.temp_max_c - spec.temp_min_c

    ideal_bow = bow(fit, g_target, n, spec.temp_min_c, spec.temp_max_c)
    actual_bow = bow(fit, g, n, spec.temp_min_c, spec.temp_max_c)

    # a gain error dG adds dG DVBE(T) to VINREF
    ptat_span = dvbe(fit, n, spec.temp_max_c) - dvbe(fit, n, spec.temp_min_c)
    slope_error = (g - g_target) * ptat_span / span

    return {
        "g_target":              g_target,
        "g":                     g,
        "r2_over_r1_target":     g_target / 2,
        "r2_over_r1":            g / 2,
        "vinref_v":              reference,
        "vinref_mid_v":          vinref(fit, g, n, spec.temp_mid_c),
        "divider_gain":          gain,
        "slope_mid_uv_per_k":    slope(fit, g, n, spec.temp_mid_c) * 1e6,
        "slope_ref_uv_per_k":    slope(fit, g, n, temp_ref_c) * 1e6,
        "slope_error_uv_per_k":  slope_error * 1e6,
        "tilt_vin_mv":           abs(g - g_target) * ptat_span * 1e3,
        "tilt_vdd_mv":           abs(g - g_target) * ptat_span * gain * 1e3,
        "curvature_vin_mv":      ideal_bow * 1e3,
        "curvature_vdd_mv":      ideal_bow * gain * 1e3,
        "drift_vin_mv":          actual_bow * 1e3,
        "drift_vdd_mv":          actual_bow * gain * 1e3,
    }
