# ------------------------------------------------------------------------------
# test_arrays.py    Array options study: variants, counts and ramp timing
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import pytest

from radtripsizer import arrays, equations, spec, vbe

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "uvlo.toml"
CELLS = ROOT / "cells"


# ------------------------------------------------------------------------------
# Specification variants
# ------------------------------------------------------------------------------

def test_variant_sets_every_key(tmp_path):
    path = tmp_path / "v.toml"
    path.write_text(arrays.variant(DEFAULT.read_text(), "core_x", "devices", 8, 9))
    value = spec.load(path)
    assert (value.cell, value.array, value.n, value.k, value.leakage_balance) == \
        ("core_x", "devices", 8, 9, True)


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"^leakage_balance.*\n", "", text, flags=re.M),
     "0 lines for 'leakage_balance'"),
    (lambda text: text + "k = 4\n",                               "2 lines for 'k'"),
])
def test_variant_of_a_garbled_spec_fails(change, words):
    with pytest.raises(arrays.StudyError, match=words):
        arrays.variant(change(DEFAULT.read_text()), "core_x", "tiles", 4, 1)


# ------------------------------------------------------------------------------
# Instance counts
# ------------------------------------------------------------------------------

def test_counts_by_hand():
    text = "\n".join([".subckt c VIN C1 C2 VSS",
                      "XQ1_1 C1 VIN E VSS npn13G2 Nx=1",
                      "* a comment",
                      "XQ2_1 C2 VIN E2 VSS npn13G2 Nx=4",
                      "XR1_1 E2 E VSS rhigh w=2e-6 l=1e-5 b=0",
                      "", ".ends c"])
    assert arrays.instance_counts(text) == (2, 3)


def test_committed_netlist_counts():
    """One tile and its dummy ring: 25 units; R1, R2 and their dummies beside."""
    sized = json.loads((CELLS / "uvlo_core_n4.sizing.json").read_text())
    npn, everything = arrays.instance_counts((CELLS / "uvlo_core_n4.spice").read_text())
    assert npn == 25
    assert everything > npn + sized["r1"]["units"] + sized["r2"]["units"]


def test_netlist_without_subcircuit_fails():
    with pytest.raises(arrays.StudyError, match="no complete subcircuit"):
        arrays.instance_counts("XQ1_1 C1 VIN E VSS npn13G2 Nx=1\n")


# ------------------------------------------------------------------------------
# Ramp timing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ramp(tmp_path_factory):
    return arrays.ramp_time(CELLS / "uvlo_core_n4.spice", "uvlo_core_n4", tmp_path_factory.mktemp("ramp"))


def test_ramp_runs_on_one_thread(ramp):
    assert 0 < ramp["analysis_s"] <= ramp["wall_s"]
    assert ramp["steps"] >= 1000


def test_ramp_currents_by_hand(ramp):
    """Above balance Q1 wins, and R2 carries (VIN - VBE1) / R2 of emitter current."""
    sized = json.loads((CELLS / "uvlo_core_n4.sizing.json").read_text())
    fit = sized["vbe_fit"]
    thermal = equations.K_OVER_Q * equations.kelvin(27.0)
    vbe1 = float(vbe.model(fit, 27.0)) + thermal * math.log(ramp["ic1_a"] / fit["ic_27c_a"])
    by_hand = (arrays.VIN_TOP_V - vbe1) / sized["r2"]["r_ohm"]
    assert ramp["ic1_a"] > ramp["ic2_a"]
    assert ramp["ic1_a"] + ramp["ic2_a"] == pytest.approx(by_hand, rel=0.03)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(arrays.StudyError, match="no netlist"):
        arrays.ramp_time(tmp_path / "none.spice", "uvlo_core_n4", tmp_path)


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(arrays.StudyError):
        arrays.ramp_time(CELLS / "uvlo_core_n4.spice", "nocell", tmp_path)


def test_analysis_longer_than_wall_time_fails(tmp_path, monkeypatch):
    """A wall clock that read 1 us, below any transient, must not pass."""
    ticks = iter([0.0, 1e-6])
    monkeypatch.setattr(arrays.time, "perf_counter", lambda: next(ticks))
    with pytest.raises(arrays.StudyError, match="against a wall time"):
        arrays.ramp_time(CELLS / "uvlo_core_n4.spice", "uvlo_core_n4", tmp_path)


def test_log_without_analysis_time_fails(tmp_path, monkeypatch):
    template = arrays.ngspice.template("core_ramp").replace("rusage all\n", "")
    monkeypatch.setattr(arrays.ngspice, "template", lambda name: template)
    with pytest.raises(arrays.StudyError, match="printed 0 times"):
        arrays.ramp_time(CELLS / "uvlo_core_n4.spice", "uvlo_core_n4", tmp_path)


# ------------------------------------------------------------------------------
# Study table
# ------------------------------------------------------------------------------

def test_refused_point_is_listed(tmp_path):
    row = arrays.point(DEFAULT.read_text(), "devices", 8, 1, tmp_path, {})
    assert "common-centroid" in row["refused"]
    assert "refused" in arrays.table([row])


# ------------------------------------------------------------------------------
# Leakage left after the off units
# ------------------------------------------------------------------------------

def test_residual_leakage_by_hand():
    """72 units against 9 + 60 units of 90 pA leave 3 units, 270 pA."""
    array = {"off_units": 60, "leakage": {"unit_a": 90e-12, "q1_side_a": 9 * 90e-12,
                                          "ql_side_a": 60 * 90e-12, "q2_side_a": 72 * 90e-12}}
    assert arrays.residual_leakage(array) == pytest.approx(270e-12, rel=1e-9)


def test_residual_leakage_of_an_overbalanced_array_is_negative():
    array = {"off_units": 70, "leakage": {"unit_a": 90e-12, "q1_side_a": 9 * 90e-12,
                                          "ql_side_a": 70 * 90e-12, "q2_side_a": 72 * 90e-12}}
    assert arrays.residual_leakage(array) == pytest.approx(-7 * 90e-12, rel=1e-9)


def test_residual_leakage_without_figures_fails():
    with pytest.raises(arrays.StudyError, match="no leakage figures"):
        arrays.residual_leakage({"off_units": 0})
    with pytest.raises(arrays.StudyError, match="no leakage figures"):
        arrays.residual_leakage({"off_units": 3, "leakage": {"q1_side_a": 1e-10,
                                                             "q2_side_a": 4e-10}})


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def _option(name, area, sigma_mv=15.0, instances=300, proofs=True):
    return {"array": name, "n": 8, "k": 49, "area_um2": area, "sigma_mv": sigma_mv,
            "instances": instances, "proofs": proofs}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_smallest_fitting_array(order):
    rows = [_option("a", 25000.0), _option("b", 24000.0, instances=608),
            _option("c", 18000.0, sigma_mv=18.3), _option("d", 29000.0)][::order]
    assert arrays.choose(rows)["array"] == "a"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_breaks_an_area_tie_by_instances(order):
    rows = [_option("a", 25000.0, instances=400), _option("b", 25000.0, instances=300)][::order]
    assert arrays.choose(rows)["array"] == "b"


@pytest.mark.parametrize("change, fits", [({"sigma_mv": 17.99}, True), ({"sigma_mv": 18.01}, False),
                                          ({"instances": 400}, True), ({"instances": 401}, False),
                                          ({"proofs": False}, False)])
def test_choice_limits(change, fits):
    rows = [{**_option("a", 25000.0), **change}, {"array": "x", "n": 8, "k": 1, "refused": "K"}]
    if fits:
        assert arrays.choose(rows)["array"] == "a"
    else:
        with pytest.raises(arrays.StudyError, match="no option meets"):
            arrays.choose(rows)


def test_shared_terms_of_a_record_without_them_fail():
    with pytest.raises(arrays.StudyError, match="no RSS term divider"):
        arrays.shared_terms({"mismatch": {"rows": [{"name": "hbt", "sigma_mv": 1.0}]}})
