# ------------------------------------------------------------------------------
# test_speed.py    Compensation, tap ratios and the delay budget
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from radtripsizer import block, blockbench, ngspice, speed
from radtripsizer.record import RecordError

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "cells" / "uvlo_core.sizing.json"
NETLIST = ROOT / "cells" / "uvlo.spice"
VSTEP   = ROOT / "tests" / "cases" / "speed" / "vstep.sp"

DIVIDER = {"ra": 47, "rb": 61, "rc": 59, "rh": 5}
STRINGS = {"vin": 0.25e-12, "vcas": 0.26e-12}


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


# ------------------------------------------------------------------------------
# Compensation by hand
# ------------------------------------------------------------------------------

def test_compensation_by_hand():
    """3 pF to VSS, 0.86 pF of bases, the 0.64 pF kick cap and 0.25 pF of
    strings at VIN, 0.26 pF of strings at VCAS: the cap across RB is the lower
    side times 59/61, the one across RA (59 lower + 120 x 0.26 pF)/47, and the
    injection 64/172 - 59/167 of VIN's total."""
    found = block.compensation(DIVIDER, 0.86e-12, 0.90e-12, 1.03e-12, 0.64e-12, STRINGS)
    caps = {name: cap["c_f"] for name, cap in found["caps"].items()}
    lower = 4.75e-12 + caps["CINJ"]
    series = caps["CA"] * caps["CB"] / (caps["CA"] + caps["CB"] + 0.26e-12)
    assert caps["CB"] == pytest.approx(lower * 59 / 61, rel=1e-6)
    assert caps["CA"] == pytest.approx((lower * 59 + 0.26e-12 * 120) / 47, rel=1e-6)
    assert caps["CINJ"] == pytest.approx((64 / 172 - 59 / 167) * (4.75e-12 + series), rel=1e-6)
    assert 0.12e-12 < caps["CINJ"] < 0.16e-12
    assert caps["CK"] == pytest.approx(0.64e-12)
    assert caps["CM2"] == pytest.approx(0.90e-12 + 0.64e-12 - 1.03e-12)
    assert found["step_ratio"] == pytest.approx(64 / 172 - 59 / 167)


def test_compensation_holds_the_resistive_ratio_in_both_states():
    """With the capacitance it was sized for, VIN takes 59/167 of a step at once
    with PGOOD low exactly, and 64/172 with PGOOD high within 1 %."""
    found = block.compensation(DIVIDER, 0.86e-12, 0.90e-12, 1.03e-12, 0.64e-12, STRINGS)
    caps = {name: cap["c_f"] for name, cap in found["caps"].items()}
    at_vin = 0.86e-12 + 0.64e-12 + 0.25e-12
    assert speed.instant_ratio(caps, at_vin, False, 0.26e-12) == pytest.approx(59 / 167, rel=1e-6)
    assert speed.instant_ratio(caps, at_vin, True, 0.26e-12) == pytest.approx(64 / 172, rel=0.01)


def test_match_cap_goes_on_the_smaller_collector_node():
    """With the kick cap counted on C1, C1 is the larger node here, so the
    match sits on C2; with a small kick and a larger C2 it sits on C1."""
    found = block.compensation(DIVIDER, 0.86e-12, 1.10e-12, 1.03e-12, 0.64e-12, STRINGS)
    assert "CM1" not in found["caps"] and "CM2" in found["caps"]
    found = block.compensation(DIVIDER, 0.86e-12, 0.20e-12, 1.03e-12, 0.64e-12, STRINGS)
    assert found["caps"]["CM1"]["c_f"] == pytest.approx(1.03e-12 - 0.84e-12)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), "1p"])
def test_compensation_refuses_a_garbled_capacitance(bad):
    with pytest.raises(RecordError):
        block.compensation(DIVIDER, bad, 0.9e-12, 1.0e-12, 0.64e-12, STRINGS)


def test_cmim_side_by_hand():
    """151.6 fF is 10 x 10 um; anything below the 7 um cmim is drawn at 7 um."""
    assert block.cmim_side(151.6e-15) == pytest.approx(10.0, abs=0.01)
    assert block.cmim_side(73.0e-15) == 7.0
    assert block.cmim_side(80.0e-15) > 7.0


# ------------------------------------------------------------------------------
# Tap ratio and overdrive
# ------------------------------------------------------------------------------

CAPS = {"CA": 4e-12, "CB": 4e-12, "CC": 1e-12, "CINJ": 0.1e-12}


def test_instant_ratio_by_hand():
    """CA and CB in series are 2 pF: 2/(2 + 0.1 + 1 + 1) with PGOOD low, and
    2.1/4.1 with PGOOD high, where HBN sits at VDD."""
    assert speed.instant_ratio(CAPS, 1e-12, pgood=False) == pytest.approx(2 / 4.1)
    assert speed.instant_ratio(CAPS, 1e-12, pgood=True) == pytest.approx(2.1 / 4.1)


def test_instant_ratio_refuses_no_capacitance():
    with pytest.raises(speed.SpeedError):
        speed.instant_ratio(CAPS, 0.0, pgood=False)


def test_overdrive_both_directions():
    """A rising step 2.5 to 2.95 V across a 2.90 V trip at ratio 0.35 taken
    at once leaves 0.35 x 0.05 V past; 10 % more taken at once adds 0.35 x 0.045."""
    assert speed.tap_overdrive(0.35, 0.35, 2.5, 2.90, 0.05) == pytest.approx(0.35 * 0.05)
    assert speed.tap_overdrive(0.385, 0.35, 2.5, 2.90, 0.05) == pytest.approx(
        0.35 * 0.05 + 0.035 * 0.45)
    assert speed.tap_overdrive(0.37, 0.37, 3.63, 2.75, 0.05) == pytest.approx(0.37 * 0.05)


def test_a_step_left_short_of_the_trip_raises():
    point = {"ratio_low": 0.35, "ratio_high": 0.37, "vin_f": 100e-12, "gate_f": 0.0}
    front = {"alpha": 0.8, "m": 2}
    with pytest.raises(speed.SpeedError, match="short of the trip"):
        speed.step_lines(point, {"caps": {name: {"c_f": value} for name, value in CAPS.items()}},
                         front, "rise", "rail", 2.5, 2.90)


# ------------------------------------------------------------------------------
# Worst step
# ------------------------------------------------------------------------------

def _entry(corner, total):
    return {"corner": corner, "temp_c": 27.0, "step": "rise", "start": "near", "total_s": total}


@pytest.mark.parametrize("order", [(1e-7, 2e-7), (2e-7, 1e-7)])
def test_worst_picks_the_longest_in_either_order(order):
    budget = [_entry("tt", order[0]), _entry("ss_wcs_wcs", order[1])]
    found = speed.worst(budget)
    assert found["total_s"] == 2e-7
    assert found["corner"] == ("ss_wcs_wcs" if order[1] > order[0] else "tt")


def test_worst_refuses_an_empty_or_garbled_budget():
    with pytest.raises(speed.SpeedError):
        speed.worst([])
    with pytest.raises(speed.SpeedError):
        speed.worst([_entry("tt", float("nan"))])
    with pytest.raises(speed.SpeedError):
        speed.worst([_entry("tt", "fast")])


# ------------------------------------------------------------------------------
# Against ngspice: tap share of a step, and the schematic ramp
# ------------------------------------------------------------------------------

def test_tap_share_against_a_supply_step(record, tmp_path):
    """The share of a 100 mV step that VIN takes at once, from the cmim chain,
    against the block netlist 20 ns after the step (tt, 27 C, PGOOD low)."""
    comp = record["block"]["compensation"]
    log = blockbench.simulate(blockbench.deck(VSTEP.read_text(), NETLIST), tmp_path, NETLIST)
    figures = ngspice.parse(log, ["step_share", "settled_share", "pgood_end"])
    assert figures["pgood_end"] < 0.5
    assert figures["settled_share"] == pytest.approx(59 / 167, rel=0.02)
    caps = {name: cap["c_f"] for name, cap in comp["caps"].items()}
    at_vin = (record["speed"]["vin_f"]["hbt_typ"] + caps["CK"]
              + comp["strings_f"]["vin"])
    predicted = speed.instant_ratio(caps, at_vin, False, comp["strings_f"]["vcas"])
    assert figures["step_share"] == pytest.approx(predicted, rel=0.15)


POINTS = [("tt", -40.0), ("ss_bcs_bcs", 125.0)]


@pytest.mark.parametrize("corner, temp", POINTS)
def test_predicted_delay_against_the_ramp_within_a_factor_of_2(record, tmp_path, corner, temp):
    """Worst predicted step of each direction at one cold and one hot point,
    against delay_rise and delay_fall of the schematic ramp bench."""
    figures = blockbench.run("ramp", tmp_path / "ramp", NETLIST, corner, temp, 3.3)
    for step, name in (("rise", "delay_rise"), ("fall", "delay_fall")):
        predicted = max(entry["total_s"] for entry in record["speed"]["steps"]
                        if entry["corner"] == corner and entry["temp_c"] == temp
                        and entry["step"] == step) * 1e9
        assert predicted / 2 <= figures[name] <= predicted * 2, (
            f"{step} at {corner}, {temp:g} C: bench {figures[name]:.0f} ns, "
            f"predicted {predicted:.0f} ns")


# ------------------------------------------------------------------------------
# Steps that end short of a trip
# ------------------------------------------------------------------------------

NEAR_MISS = ROOT / "tests" / "cases" / "speed" / "near_miss.sp"

# (start, end, PGOOD wanted) of each step window in the deck, in s
WINDOWS = ((60e-6, 90e-6, False), (130e-6, 160e-6, True), (191e-6, 220e-6, True))


def wrong_samples(rows, windows=WINDOWS):
    """Samples of each window where PGOOD is on the wrong side of VDD/2."""
    if not rows:
        raise ValueError("no samples")
    counts = []
    for start, end, high in windows:
        inside = [(vdd, pgood) for time, vdd, pgood in rows if start < time < end]
        if not inside:
            raise ValueError(f"no samples between {start} and {end} s")
        counts.append(sum((pgood > vdd / 2) != high for vdd, pgood in inside))
    return counts


def test_wrong_samples_counts_each_window():
    rows = [(70e-6, 2.9, 0.0), (71e-6, 2.9, 2.9), (140e-6, 2.8, 2.8), (200e-6, 2.8, 2.8)]
    assert wrong_samples(rows) == [1, 0, 0]
    with pytest.raises(ValueError):
        wrong_samples([])
    with pytest.raises(ValueError):
        wrong_samples([(70e-6, 2.9, 0.0)])


@pytest.mark.parametrize("corner, temp", [("tt", 27.0), ("ss_wcs_wcs", -40.0)])
def test_steps_short_of_a_trip_leave_pgood(tmp_path, corner, temp):
    """A 10 ns step from 2.5 V to 40 mV below the rising trip leaves PGOOD
    low, and one from 3.63 V to 40 mV above the falling trip leaves it high
    (the kick cap balances the base-collector coupling of the array)."""
    text = blockbench.deck(NEAR_MISS.read_text(), NETLIST, corner, temp)
    blockbench.simulate(text, tmp_path, NETLIST)
    rows = [tuple(float(field) for field in line.split()[:3])
            for line in (tmp_path / "near_miss.txt").read_text().splitlines()[1:]]
    assert wrong_samples(rows) == [0, 0, 0]
