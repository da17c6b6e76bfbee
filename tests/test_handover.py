# ------------------------------------------------------------------------------
# test_handover.py    Order of the pre-latch and post-latch switching points
# ------------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import pytest

from radtripsizer import handover, ngspice

ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "cells" / "uvlo_core.sizing.json"
HAND   = ROOT / "tests" / "cases" / "handover" / "rise_tt.sp"


@pytest.fixture(scope="module")
def front():
    return json.loads(RECORD.read_text())["frontend"]


def _row(margin, edge="rise", mos="mos_tt", temp=27.0):
    return {"edge": edge, "mos": mos, "temp_c": temp, "pre_v": 1.5, "post_v": 1.5 + margin,
            "margin_v": margin}


# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

def test_halves_of_the_record(front):
    rise = handover.halves(front["devices"], "rise")
    fall = handover.halves(front["devices"], "fall")
    assert sorted(rise["pre"]) == ["MN4", "MP10"] and sorted(rise["post"]) == ["MN5", "MN7", "MP11"]
    assert sorted(fall["pre"]) == ["MN3", "MP9"] and sorted(fall["post"]) == ["MN6", "MN8", "MP12"]
    assert rise["post"]["MP11"]["pins"] == "POST VSS VDD VDD"
    assert rise["post"]["MN5"]["pins"] == "POST IN VSS VSS"


def test_halves_without_the_post_latch_input_fail(front):
    devices = {name: device for name, device in front["devices"].items() if name != "MN5"}
    with pytest.raises(handover.HandoverError, match="gate on PL"):
        handover.halves(devices, "rise")


def test_halves_without_a_pull_up_fail(front):
    devices = {name: device for name, device in front["devices"].items() if name != "MP9"}
    with pytest.raises(handover.HandoverError, match="fall pre half"):
        handover.halves(devices, "fall")


def test_halves_with_a_device_off_the_rails_fail(front):
    devices = copy.deepcopy(front["devices"])
    devices["MP11"]["pins"] = "PGOOD_B PGOOD X VDD"
    with pytest.raises(handover.HandoverError, match="off the rails"):
        handover.halves(devices, "rise")


@pytest.mark.parametrize("devices", [{}, None, {"MN5": {"pins": "PGOOD_B PL VSS"}},
                                     {"MN5": "garbled"}])
def test_halves_of_a_missing_or_garbled_table_fail(devices):
    with pytest.raises(handover.HandoverError):
        handover.halves(devices, "rise")


def test_halves_of_an_unknown_edge_fail(front):
    with pytest.raises(handover.HandoverError, match="no edge"):
        handover.halves(front["devices"], "sideways")


def test_margin_sigma_by_hand(front):
    """Rising edge: NMOS 0.6 um2 (MN4) against 1.6 um2 (MN5, MN7), PMOS
    0.9 um2 (MP10) against 1.5 um2 (MP11), at 7.0 and 4.5 mV um."""
    hand = math.hypot(7.0e-3 * math.sqrt(1 / 0.6 + 1 / 1.6), 4.5e-3 * math.sqrt(1 / 0.9 + 1 / 1.5))
    found = handover.halves(front["devices"], "rise")
    assert handover.margin_sigma(found) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("sigmas", [{"rise": 0.012, "fall": 0.010}, {"rise": 0.010, "fall": 0.012}])
def test_limit_takes_the_larger_edge_sigma_in_either_order(sigmas):
    assert handover.limit(sigmas) == pytest.approx(handover.MARGIN_SIGMAS * 0.012)


@pytest.mark.parametrize("sigmas", [{}, None, {"rise": math.nan}, {"rise": -0.01},
                                    {"rise": "0.01"}])
def test_limit_of_missing_or_garbled_sigmas_fails(sigmas):
    with pytest.raises(handover.HandoverError):
        handover.limit(sigmas)


# ------------------------------------------------------------------------------
# Rows and the check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margin, passes", [(0.049, False), (0.051, True)])
def test_check_just_past_the_limit(margin, passes):
    if passes:
        assert handover.check([_row(margin)], 0.050)["margin_v"] == margin
    else:
        with pytest.raises(handover.HandoverError, match="SR-10"):
            handover.check([_row(margin)], 0.050)


@pytest.mark.parametrize("order", [(0.30, 0.20), (0.20, 0.30)])
def test_check_picks_the_least_margin_in_either_order(order):
    rows = [_row(order[0], "rise"), _row(order[1], "fall")]
    least = handover.check(rows, 0.050)
    assert least["margin_v"] == 0.20 and least["edge"] == ("fall" if order[1] == 0.20 else "rise")


def test_check_reports_a_swapped_order():
    with pytest.raises(handover.HandoverError, match=r"-300 mV"):
        handover.check([_row(0.2), _row(-0.3, "fall")], 0.050)


def test_check_of_no_rows_fails():
    with pytest.raises(handover.HandoverError, match="no switching points"):
        handover.check([], 0.050)


def test_row_inside_the_sweep():
    row = handover.row("rise", "mos_tt", 27.0, 2.9, {"pre_v": 1.5, "post_v": 2.0})
    assert row["margin_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("values", [{"pre_v": 1.5}, {"pre_v": 1.5, "post_v": math.nan},
                                    {"pre_v": 1.5, "post_v": 3.0}, {"pre_v": 0.0, "post_v": 2.0},
                                    {"pre_v": True, "post_v": 2.0}, None])
def test_row_of_missing_or_garbled_figures_fails(values):
    with pytest.raises(handover.HandoverError):
        handover.row("rise", "mos_tt", 27.0, 2.9, values)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_switching_points_against_a_hand_written_deck(front, tmp_path):
    """Second simulation: the hand-written rising half at tt, 27 C."""
    hand = ngspice.run("hand", HAND.read_text(), tmp_path, handover.FIGURES)
    found = handover.halves(front["devices"], "rise")
    tool = ngspice.run("tool", handover.deck(found, "mos_tt", 27.0, 2.9), tmp_path,
                       handover.FIGURES)
    for name in handover.FIGURES:
        assert tool[name] == pytest.approx(hand[name], abs=1e-3)
    assert hand["post_v"] > hand["pre_v"]


def test_the_record_holds_the_order_at_every_corner(front, tmp_path):
    result = handover.size(front, tmp_path)
    assert len(result["rows"]) == 18
    assert all(row["margin_v"] >= result["limit_v"] for row in result["rows"])
    stored = front["handover"]["least"]
    assert {key: result["least"][key] for key in ("edge", "mos", "temp_c")} == \
        {key: stored[key] for key in ("edge", "mos", "temp_c")}
    assert result["least"]["margin_v"] == pytest.approx(stored["margin_v"], rel=1e-4)


def test_the_former_post_latch_input_fails(front, tmp_path):
    """SR-10: MN5 and MN6 at 2/0.5 switch below the pre-latch."""
    changed = copy.deepcopy(front)
    for name in ("MN5", "MN6"):
        changed["devices"][name].update(w_um=2.0, l_um=0.5)
    with pytest.raises(handover.HandoverError, match="SR-10"):
        handover.size(changed, tmp_path)
