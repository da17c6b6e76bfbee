# ------------------------------------------------------------------------------
# test_equations.py    VINREF(T), slope, zero-slope gain and curvature
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from radtripsizer import equations, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "uvlo.toml")

# made-up coefficients of the right size; the ideal pair first
IDEAL = {"a0": 1.2, "a1": 1.0e-3, "a2": 1.5e-4, "m0": 1.0, "m1": 0.0}
REAL  = {"a0": 1.0086, "a1": 5.62e-4, "a2": 1.127e-4, "m0": 0.9716, "m1": 1.73e-4}
K_Q   = 8.617333262e-5


# ------------------------------------------------------------------------------
# One point by hand
# ------------------------------------------------------------------------------

def test_thermal_voltage_ln4_at_27c():
    assert equations.dvbe(IDEAL, 4, 27.0) == pytest.approx(0.0358564, abs=1e-7)


def test_vinref_by_hand_at_27c():
    t = 300.15
    vbe = 1.2 - 1.0e-3 * t - 1.5e-4 * t * math.log(t)
    assert vbe == pytest.approx(0.643029, abs=1e-6)
    by_hand = vbe + 10 * K_Q * t * math.log(4)
    assert equations.vinref(IDEAL, 10.0, 4, 27.0) == pytest.approx(by_hand, abs=1e-9)
    assert by_hand == pytest.approx(1.001593, abs=1e-6)


def test_slope_by_hand_at_27c():
    t = 300.15
    by_hand = -1.0e-3 - 1.5e-4 * (math.log(t) + 1) + 10 * K_Q * math.log(4)
    assert equations.slope(IDEAL, 10.0, 4, 27.0) == pytest.approx(by_hand, rel=1e-9)


def test_zero_slope_gain_by_hand():
    t = 42.5 + 273.15
    by_hand = (1.0e-3 + 1.5e-4 * (math.log(t) + 1)) / (K_Q * math.log(4))
    gain = equations.zero_slope_gain(IDEAL, 4, 42.5)
    assert gain == pytest.approx(by_hand, rel=1e-9)
    assert equations.slope(IDEAL, gain, 4, 42.5) == pytest.approx(0.0, abs=1e-12)


def test_ideality_terms_by_hand():
    """DVBE = (m0 + m1 T) (kT/q) ln N adds G (m0 + 2 m1 T) (k/q) ln N to the slope."""
    t, g = 300.15, 10.0
    delta = (0.9716 + 1.73e-4 * t) * K_Q * t * math.log(4)
    assert equations.dvbe(REAL, 4, 27.0) == pytest.approx(delta, rel=1e-9)
    by_hand = (-5.62e-4 - 1.127e-4 * (math.log(t) + 1)
               + g * (0.9716 + 2 * 1.73e-4 * t) * K_Q * math.log(4))
    assert equations.slope(REAL, g, 4, 27.0) == pytest.approx(by_hand, rel=1e-9)
    assert equations.curve(REAL, g, 4, 27.0) == pytest.approx(
        -1.127e-4 / t + 2 * g * 1.73e-4 * K_Q * math.log(4), rel=1e-9)


# ------------------------------------------------------------------------------
# Bow over the range
# ------------------------------------------------------------------------------

def test_bow_of_ideal_pair_by_hand():
    """With m1 = 0 the one stationary point is T = exp((G (k/q) ln N - a1) / a2 - 1)."""
    gain = equations.zero_slope_gain(IDEAL, 4, 42.5)
    peak = math.exp((gain * K_Q * math.log(4) - 1.0e-3) / 1.5e-4 - 1) - 273.15
    assert peak == pytest.approx(42.5, abs=1e-6)
    values = [equations.vinref(IDEAL, gain, 4, temp) for temp in (-40.0, 125.0, peak)]
    assert equations.bow(IDEAL, gain, 4, -40.0, 125.0) == pytest.approx(
        max(values) - min(values), abs=1e-12)
    assert equations.stationary_points(IDEAL, gain, 4, -40.0, 125.0) == [pytest.approx(42.5, abs=1e-6)]


@pytest.mark.parametrize("a1", [1.0e-3, -1.0e-3])
def test_bow_of_straight_line_either_sense(a1):
    line = {"a0": 1.2, "a1": a1, "a2": 0.0, "m0": 1.0, "m1": 0.0}
    assert equations.stationary_points(line, 0.0, 4, -40.0, 125.0) == []
    assert equations.bow(line, 0.0, 4, -40.0, 125.0) == pytest.approx(abs(a1) * 165.0, rel=1e-9)


def test_bow_picks_greatest_minus_least_with_unequal_ends():
    gain = equations.zero_slope_gain(IDEAL, 4, 42.5)
    for step in (+0.2, -0.2):
        values = [equations.vinref(IDEAL, gain + step, 4, temp) for temp in range(-40, 126)]
        assert equations.bow(IDEAL, gain + step, 4, -40.0, 125.0) == pytest.approx(
            max(values) - min(values), abs=1e-6)


# ------------------------------------------------------------------------------
# Summary for the record
# ------------------------------------------------------------------------------

def test_analyse_by_hand():
    target = equations.zero_slope_gain(REAL, 4, SPEC.temp_mid_c)
    found = equations.analyse(REAL, 4, target + 0.05, SPEC)
    reference = equations.vinref(REAL, target + 0.05, 4, 27.0)
    assert found["divider_gain"] == pytest.approx(2.90 / reference, rel=1e-12)
    assert found["curvature_vdd_mv"] == pytest.approx(found["curvature_vin_mv"] * 2.90 / reference)

    # the ratio error tilts VINREF by dG times the DVBE swing over the range
    swing = ((0.9716 + 1.73e-4 * 398.15) * K_Q * 398.15 * math.log(4)
             - (0.9716 + 1.73e-4 * 233.15) * K_Q * 233.15 * math.log(4))
    assert found["tilt_vin_mv"] == pytest.approx(0.05 * swing * 1e3, rel=1e-9)
    assert found["slope_error_uv_per_k"] == pytest.approx(0.05 * swing / 165 * 1e6, rel=1e-9)
    assert found["r2_over_r1_target"] == pytest.approx(target / 2)


def test_analyse_at_zero_slope_gain_has_no_tilt():
    target = equations.zero_slope_gain(REAL, 4, SPEC.temp_mid_c)
    found = equations.analyse(REAL, 4, target, SPEC)
    assert found["tilt_vdd_mv"] == 0.0
    assert found["slope_mid_uv_per_k"] == pytest.approx(0.0, abs=1e-6)
    assert found["drift_vin_mv"] == pytest.approx(found["curvature_vin_mv"])
