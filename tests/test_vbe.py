# ------------------------------------------------------------------------------
# test_vbe.py    VBE(T) sweep, fits and their checks
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from radtripsizer import equations, ngspice, sizing, spec, vbe

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vbe"
SPEC = spec.load(ROOT / "specs" / "uvlo_n4.toml")

# a made-up fit near the npn13G2 one, used for exact synthetic sweeps
COEFFICIENTS = {"a0": 1.0086, "a1": 5.62e-4, "a2": 1.127e-4}
LAW          = {"m0": 0.9716, "m1": 1.73e-4}

# the case sweep: R1 of 8 units 2 x 12.84 um, ideal law
CASE_UNITS, CASE_W, CASE_L = 8, 2.0, 12.84


def _temps():
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    return temps + [temp for temp in vbe.extra_temperatures() if temp not in temps]


def _names(temps):
    return [f"{kind}_{vbe.tag(temp)}" for temp in temps for kind in vbe.KINDS]


def _case(name):
    temps = _temps()
    figures = ngspice.parse((CASES / name).read_text(), _names(temps))
    return vbe.read_sweep(figures, temps, 4, vbe.IDEAL)


def _synthetic(temps):
    return list(vbe.model(COEFFICIENTS, temps))


# ------------------------------------------------------------------------------
# Temperatures
# ------------------------------------------------------------------------------

def test_sweep_covers_range_in_five_degree_steps():
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert len(temps) == 34
    assert max(numpy.diff(temps)) <= 5.0


def test_sweep_keeps_both_ends_of_an_odd_range():
    temps = vbe.sweep_temperatures(-40.0, 123.0)
    assert temps[0] == -40.0 and temps[-1] == 123.0
    assert max(numpy.diff(temps)) <= 5.0


def test_extra_points_straddle_27c():
    assert vbe.extra_temperatures() == [26.0, 27.0, 28.0]


@pytest.mark.parametrize("temp, name", [(-40.0, "m40"), (125.0, "125"), (42.5, "42p5"), (0.0, "0")])
def test_tag(temp, name):
    assert vbe.tag(temp) == name


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_fit_recovers_coefficients():
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    found = vbe.fit(temps, _synthetic(temps))
    for key, value in COEFFICIENTS.items():
        assert found[key] == pytest.approx(value, rel=1e-5)


def test_fit_delta_recovers_law():
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    found = vbe.fit_delta(temps, list(vbe.delta_model(LAW, 4, temps)), 4)
    assert found == pytest.approx(LAW, rel=1e-6)


@pytest.mark.parametrize("temps, values", [
    ([0.0, 10.0, 20.0], [0.7, 0.68, 0.66]),
    ([0.0, 10.0, 20.0, 30.0], [0.7, 0.68, 0.66]),
    ([0.0, 10.0, 20.0, 30.0], [0.7, 0.68, float("nan"), 0.64]),
])
def test_fit_refuses_short_or_bad_sweep(temps, values):
    with pytest.raises(vbe.FitError):
        vbe.fit(temps, values)


# ------------------------------------------------------------------------------
# Fit limit and worst point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv, passes", [(0.49, True), (0.51, False), (-0.51, False)])
def test_fit_limit(offset_mv, passes):
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    values = _synthetic(temps)
    values[7] += offset_mv * 1e-3
    if passes:
        temp, error = vbe.check_fit(COEFFICIENTS, temps, values)
        assert temp == temps[7] and error == pytest.approx(offset_mv * 1e-3, abs=1e-9)
    else:
        with pytest.raises(vbe.FitError, match="limit 0.5 mV"):
            vbe.check_fit(COEFFICIENTS, temps, values)


@pytest.mark.parametrize("first, second, worst", [(0.3, -0.4, 1), (-0.4, 0.3, 0)])
def test_worst_point_either_order(first, second, worst):
    temps = [-40.0, 0.0, 40.0, 125.0]
    values = _synthetic(temps)
    values[1] += first * 1e-3
    values[2] += second * 1e-3
    temp, error = vbe.check_fit(COEFFICIENTS, temps, values)
    assert temp == temps[1 + worst]
    assert error == pytest.approx((first, second)[worst] * 1e-3, abs=1e-9)


@pytest.mark.parametrize("offset_mv, passes", [(0.049, True), (0.051, False)])
def test_delta_limit(offset_mv, passes):
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    values = list(vbe.delta_model(LAW, 4, temps))
    values[-1] -= offset_mv * 1e-3
    if passes:
        assert vbe.check_delta(LAW, 4, temps, values)[0] == 125.0
    else:
        with pytest.raises(vbe.FitError, match="limit 0.05 mV"):
            vbe.check_delta(LAW, 4, temps, values)


def test_worst_point_refuses_empty_input():
    with pytest.raises(vbe.FitError):
        vbe.worst_point([], [])


# ------------------------------------------------------------------------------
# Slope limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [
    (1.049, True), (0.951, True), (1.051, False), (0.949, False), (2.0, False), (0.5, False),
    (-1.0, False),
])
def test_slope_limit(ratio, passes):
    difference = -1.3174e-3
    if passes:
        assert vbe.check_slope(ratio * difference, difference) <= 0.05
    else:
        with pytest.raises(vbe.FitError, match="limit 5 %"):
            vbe.check_slope(ratio * difference, difference)


@pytest.mark.parametrize("fitted, difference", [(-1.3e-3, 0.0), (float("nan"), -1.3e-3)])
def test_slope_refuses_bad_input(fitted, difference):
    with pytest.raises(vbe.FitError):
        vbe.check_slope(fitted, difference)


def test_model_slope_against_difference():
    step = 1e-3
    difference = (vbe.model(COEFFICIENTS, 27 + step) - vbe.model(COEFFICIENTS, 27 - step)) / (2 * step)
    assert vbe.model_slope(COEFFICIENTS, 27.0) == pytest.approx(float(difference), rel=1e-6)


# ------------------------------------------------------------------------------
# Sweep output
# ------------------------------------------------------------------------------

def test_case_sweep_fits_within_limit():
    rows = _case("sweep_ok.out")
    temps = vbe.sweep_temperatures(-40.0, 125.0)
    found = vbe.fit(temps, [rows[temp]["vbe1"] for temp in temps])
    every = sorted(rows)
    temp, error = vbe.check_fit(found, every, [rows[temp]["vbe1"] for temp in every])
    assert abs(error) < 0.5e-3


def test_garbled_sweep_fails():
    with pytest.raises(ngspice.SimulationError, match="vbe_25"):
        _case("sweep_garbled.out")


def test_missing_sweep_point_fails():
    with pytest.raises(ngspice.SimulationError, match="'vbe_125' is missing"):
        _case("sweep_missing.out")


def test_missing_sweep_file_fails():
    with pytest.raises(OSError):
        _case("sweep_absent.out")


def test_stuck_temperature_fails():
    with pytest.raises(vbe.FitError, match="bias voltage at 125.0 C"):
        _case("sweep_stuck.out")


def test_figures_short_of_a_point_fail():
    temps = _temps()
    figures = ngspice.parse((CASES / "sweep_ok.out").read_text(), _names(temps))
    del figures["vbe2_m40"]
    with pytest.raises(vbe.FitError, match="no figure 'vbe2_m40'"):
        vbe.read_sweep(figures, temps, 4, vbe.IDEAL)


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    return vbe.characterise(SPEC, CASE_UNITS, CASE_W, CASE_L, vbe.IDEAL, runs)


def test_characterise_runs_within_limits(characterised):
    fit = characterised
    assert fit["temperatures"][0] == -40.0 and fit["temperatures"][-1] == 125.0
    assert fit["max_error_mv"] <= 0.5
    assert fit["slope_error_pct"] <= 5.0
    assert -2.0 < fit["slope_27c"] < -1.0


def test_bias_current_against_hand(characterised):
    """27 C bias of the sweep against (kT/q) ln N over the hand-calculated string."""
    fit = characterised
    hand = (equations.K_OVER_Q * 300.15 * math.log(4)
            / (CASE_UNITS * sizing.unit_resistance_hand(CASE_W, CASE_L)))
    assert fit["ic_27c_a"] == pytest.approx(hand, rel=0.02)


def test_law_gap():
    assert vbe.law_gap(LAW, LAW, [-40.0, 125.0]) == 0.0
    wider = {"m0": LAW["m0"] * 1.001, "m1": LAW["m1"] * 1.001}
    assert vbe.law_gap(wider, LAW, [-40.0, 125.0]) == pytest.approx(1e-3, rel=1e-6)
