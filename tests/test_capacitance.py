# ------------------------------------------------------------------------------
# test_capacitance.py    Array node capacitance against ngspice AC runs
# ------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from radtripsizer import capacitance

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "cells" / "uvlo_core.sizing.json"
TILES  = ROOT / "cells" / "uvlo_core_k9.sizing.json"

NODES = ("vin", "c1", "c2")
FAKE_UNITS = {"cc_unit": 3e-15, "cc_device": 21e-15, "cc_off": 20e-15,
              "cb_unit": 4.5e-15, "cb_device": 35e-15, "c_cmim": 150e-15,
              "cbc_unit": 1.9e-15, "cbc_device": 15e-15, "c_rhigh": 4.2e-15, "c_hold": 4.9e-15}


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def runs(record, tmp_path_factory):
    """Unit probes and the core at hbt_typ, 27 C: unit figures, node sums, core AC values."""
    folder = tmp_path_factory.mktemp("runs")
    units = capacitance.unit_caps(record, "hbt_typ", 27.0, folder, "node_caps")
    core = capacitance.core_caps(record, "hbt_typ", 27.0, folder, "node_caps_core")
    return {"units": units, "sums": capacitance.node_caps(record, units), "core": core}


# ------------------------------------------------------------------------------
# Node sums against the core AC run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("node", [
    "c1", "c2",
    pytest.param("vin", marks=pytest.mark.xfail(strict=True, reason=(
        "the base probes hold the emitter at AC ground, but in the core E and E2 follow "
        "VIN (0.92 and 0.97 of it at 100 kHz), so Cbe is bootstrapped away: the core "
        "reads 0.86 pF against the 1.92 pF sum (ratio 0.45)"))),
])
def test_node_sum_against_core_run(runs, node):
    ratio = runs["core"][node] / runs["sums"][node]
    assert ratio == pytest.approx(1.0, abs=0.10)


def test_node_sums_of_the_sized_core(runs):
    """N = 8, K = 49, 38 off devices: C1 0.90 pF, C2 1.03 pF, VIN 1.92 pF by sum."""
    sums = runs["sums"]
    assert sums["c1"] == pytest.approx(0.90e-12, rel=0.02)
    assert sums["c2"] == pytest.approx(1.03e-12, rel=0.02)
    assert sums["vin"] == pytest.approx(1.92e-12, rel=0.02)


@pytest.mark.parametrize("path, counts", [
    (RECORD, {"q1": 49, "q2": 49, "ql": 38}),
    (TILES,  {"q1": 9,  "q2": 72, "ql": 63}),
])
def test_node_sums_by_count(path, counts):
    record = json.loads(path.read_text())
    sums = capacitance.node_caps(record, FAKE_UNITS)
    u = FAKE_UNITS
    assert sums["vin"] == pytest.approx(counts["q1"] * u["cb_unit"] + counts["q2"] * u["cb_device"])
    assert sums["c1"] == pytest.approx(counts["q1"] * u["cc_unit"] + counts["ql"] * u["cc_off"])
    assert sums["c2"] == pytest.approx(counts["q2"] * u["cc_device"])


# ------------------------------------------------------------------------------
# cmim
# ------------------------------------------------------------------------------

def test_cmim_by_hand_and_against_run(runs):
    """10 x 10 um: 150 fF of area and 40 um of edge at 40 aF, 151.6 fF."""
    assert capacitance.cmim_f(10, 10) == pytest.approx(151.6e-15, rel=1e-9)
    assert runs["units"]["c_cmim"] == pytest.approx(capacitance.cmim_f(10, 10), rel=0.02)


@pytest.mark.parametrize("w, l", [(0, 10), (10, -1.0), ("10", 10), (float("nan"), 10)])
def test_cmim_refuses_bad_sizes(w, l):
    with pytest.raises(capacitance.CapacitanceError, match="positive sizes"):
        capacitance.cmim_f(w, l)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

SUMS = {node: 1e-12 for node in NODES}


@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("ratio, passes", [(1.0999, True), (1.1001, False),
                                           (0.9001, True), (0.8999, False)])
def test_check_just_inside_and_outside(node, ratio, passes):
    simulated = dict(SUMS, **{node: SUMS[node] * ratio})
    if passes:
        assert capacitance.check(SUMS, simulated, 0.10)[node] == pytest.approx(ratio)
    else:
        with pytest.raises(capacitance.CapacitanceError, match=f"node {node}:"):
            capacitance.check(SUMS, simulated, 0.10)


@pytest.mark.parametrize("ratios, worst", [({"vin": 1.2, "c1": 1.5}, "c1"),
                                           ({"vin": 1.5, "c1": 1.2}, "vin"),
                                           ({"c2": 0.6, "vin": 1.3}, "c2"),
                                           ({"c2": 1.3, "vin": 0.6}, "vin")])
def test_check_names_the_worst_node(ratios, worst):
    simulated = {node: SUMS[node] * ratios.get(node, 1.0) for node in NODES}
    with pytest.raises(capacitance.CapacitanceError, match=f"node {worst}:"):
        capacitance.check(SUMS, simulated, 0.10)


@pytest.mark.parametrize("simulated", [{"vin": 1e-12, "c1": 1e-12},
                                       {"vin": 1e-12, "c1": 1e-12, "c2": float("nan")}])
def test_check_refuses_missing_or_unreadable(simulated):
    with pytest.raises(capacitance.CapacitanceError, match="c2"):
        capacitance.check(SUMS, simulated, 0.10)


# ------------------------------------------------------------------------------
# Garbled records and runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [("k", None), ("off_nx", None), ("layout", None),
                                        ("k", -49), ("n", "8"), ("off_units", -1),
                                        ("off_nx", 0), ("layout", "rows")])
def test_node_caps_refuses_garbled_array(record, key, value):
    bad = copy.deepcopy(record)
    if value is None:
        del bad["array"][key]
    else:
        bad["array"][key] = value
    with pytest.raises(capacitance.CapacitanceError, match=f"array.{key}"):
        capacitance.node_caps(bad, FAKE_UNITS)


@pytest.mark.parametrize("table, key, value", [("bias", "current_a", None),
                                               ("bias", "current_a", "0.5u"),
                                               ("equations", "vinref_v", -1.0)])
def test_unit_caps_refuses_garbled_bias(record, tmp_path, table, key, value):
    bad = copy.deepcopy(record)
    if value is None:
        del bad[table][key]
    else:
        bad[table][key] = value
    with pytest.raises(capacitance.CapacitanceError, match=f"{table}.{key}"):
        capacitance.unit_caps(bad, "hbt_typ", 27.0, tmp_path, "node_caps_garbled")


def test_unit_caps_on_unknown_hbt_section_fails(record, tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="hbt_nokit"):
        capacitance.unit_caps(record, "hbt_nokit", 27.0, tmp_path, "node_caps_nokit")


# ------------------------------------------------------------------------------
# Kick balance and string capacitance
# ------------------------------------------------------------------------------

def test_kick_by_hand():
    """49 Q2 devices of 15 fF less 49 Q1 units of 1.9 fF of base-collector coupling."""
    record = json.loads(RECORD.read_text())
    assert capacitance.kick_caps(record, FAKE_UNITS) == pytest.approx(49 * (15e-15 - 1.9e-15))


def test_kick_against_the_unit_run(runs):
    """The base-collector share of the probed units, 1.87 fF a unit and 15.0 fF
    a device of Nx = 8 in a scratch AC run that drove the base alone."""
    units = runs["units"]
    assert units["cbc_unit"] == pytest.approx(1.87e-15, rel=0.1)
    assert units["cbc_device"] == pytest.approx(14.96e-15, rel=0.1)
    assert units["cbc_unit"] < units["cb_unit"] and units["cbc_device"] < units["cb_device"]


def test_rhigh_units_by_hand(runs):
    """A 2 x 16.83 um divider unit against substrate: about 4.2 fF, 4.17 fF in a
    scratch AC run; the 0.5 x 50 um hold unit about 4.9 fF."""
    assert runs["units"]["c_rhigh"] == pytest.approx(4.17e-15, rel=0.1)
    assert runs["units"]["c_hold"] == pytest.approx(4.86e-15, rel=0.1)
