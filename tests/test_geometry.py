# ------------------------------------------------------------------------------
# test_geometry.py    Geometry proofs on hand-made and built GDS
# ------------------------------------------------------------------------------
import copy
import json
import math
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from radtripsizer import geometry, layout, tech

from standin import sized

GENERATOR = Path(__file__).parent / "cases" / "geometry" / "make_cases.py"
RECORD    = Path(__file__).parents[1] / "cells" / "uvlo_core.sizing.json"

# the Q tile cases hold no resistor, so they run the array proofs alone
TILE = ("centroid", "guard-ring")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("geometry_cases")
    run = subprocess.run([sys.executable, str(GENERATOR), str(folder)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return folder


def prove(path, names=TILE, top=None):
    """The named proofs (None for all) on one file: {name: proof} and every printed line."""
    lines = []
    proofs = geometry.run(path, top, out=lines.append, names=names)
    return {proof.name: proof for proof in proofs}, lines


def reasons(proof):
    return "; ".join(proof.reasons)


def verdicts(lines):
    return [line for line in lines if line.startswith(("PASS:", "FAIL:"))]


# ------------------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------------------

def test_good_tile_passes_both(cases):
    proofs, lines = prove(cases / "tile_good.gds")
    assert proofs["centroid"].passed and proofs["guard-ring"].passed
    assert verdicts(lines) == [
        f"PASS: centroid check passed for {cases / 'tile_good.gds'}",
        f"PASS: guard-ring check passed for {cases / 'tile_good.gds'}",
    ]
    figures = proofs["centroid"].figures
    assert (figures["Q1"]["count"], figures["Q2"]["count"], figures["off"]["count"]) == (1, 4, 4)
    assert figures["distance_squared_um2"] == 0


def test_arrayed_and_turned_units_pass(cases):
    proofs, lines = prove(cases / "tile_arrayed.gds")
    assert proofs["centroid"].passed and proofs["guard-ring"].passed, lines
    assert proofs["centroid"].figures["off"]["count"] == 4
    assert proofs["guard-ring"].figures["inside"] == 9


@pytest.mark.parametrize("case", ["q1_off_1dbu", "q2_off_1dbu"])
def test_centroid_one_dbu_apart_passes(cases, case):
    proofs, lines = prove(cases / f"{case}.gds")
    assert proofs["centroid"].passed, proofs["centroid"].reasons
    assert proofs["centroid"].figures["distance_squared_um2"] == geometry.CENTROID_TOLERANCE ** 2
    assert "centroid: distance 1.000 nm, tolerance 1.000 nm" in lines


@pytest.mark.parametrize("case, distance", [
    ("q1_off_2dbu",     "2.000"),
    ("q2_off_2dbu",     "2.000"),
    ("q1_off_diagonal", "1.414"),
])
def test_centroid_past_tolerance_fails(cases, case, distance):
    proofs, lines = prove(cases / f"{case}.gds")
    assert not proofs["centroid"].passed
    assert proofs["guard-ring"].passed
    assert any("centroid check FAILED" in line and f"{distance} nm apart" in line
               for line in lines)


def test_centroid_by_hand(cases):
    # Q1 windows of 20000, 40000 and 10000 dbu2 at (0, 0), (10000, 0) and (0, 20000):
    # x = 10000 * 40000 / 70000 = 40000 / 7, y = 20000 * 10000 / 70000 = 20000 / 7 dbu
    proofs, lines = prove(cases / "three_windows.gds")
    q1 = proofs["centroid"].figures["Q1"]
    assert q1["count"] == 3
    assert q1["area2_dbu2"] == 2 * 70000
    assert q1["centroid_dbu"] == (Fraction(40000, 7), Fraction(20000, 7))
    assert any("Q1  net E   windows    3" in line and "(5.714286, 2.857143) um" in line
               for line in lines)


def test_moments_of_polygon_with_hole():
    # 12 x 6 box less a 2 x 2 hole at (2, 2): area 68,
    # x = (72 * 6 - 4 * 3) / 68 = 105 / 17, y = (72 * 3 - 4 * 3) / 68 = 3
    polygon = kdb.Polygon(kdb.Box(0, 0, 12, 6))
    polygon.insert_hole(kdb.Box(2, 2, 4, 4))
    centre, area2 = geometry.centroid([polygon])
    assert area2 == 136
    assert centre == (Fraction(105, 17), Fraction(3))


@pytest.mark.parametrize("case, words", [
    ("emitter_unlabelled", "1 emitter window on a net with no label"),
    ("emitter_on_c1",      "1 emitter window on net C1, which is not E, E2, VSS"),
    ("emitter_two_labels", "1 emitter window on one net labelled E and VSS"),
])
def test_emitter_off_the_role_nets_fails(cases, case, words):
    proofs, lines = prove(cases / f"{case}.gds")
    assert not proofs["centroid"].passed
    assert any(line.startswith(f"centroid: {words}") for line in lines)
    assert "not on exactly one of the nets E, E2, VSS" in verdicts(lines)[0]


@pytest.mark.parametrize("case, role", [("no_q1", "Q1"), ("no_q2", "Q2")])
def test_missing_role_fails(cases, case, role):
    proofs, lines = prove(cases / f"{case}.gds")
    assert not proofs["centroid"].passed
    assert f"no {role} emitter window" in verdicts(lines)[0]


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def test_ring_of_abutting_bars_passes(cases):
    proofs, lines = prove(cases / "ring_bars_closed.gds")
    assert proofs["guard-ring"].passed
    figures = dict(proofs["guard-ring"].figures)
    assert figures.pop("ring").holes() == 1
    assert figures == {"rings": 1, "holes": 1, "inside": 9, "outside": 0}


@pytest.mark.parametrize("case, words", [
    ("ring_gap_1dbu",       "the ring has 0 holes, not 1"),
    ("ring_device_outside", "0 Activ polygons of uvlo_core around the array, not 1"),
    ("ring_device_in_bay",  "1 device outside the ring's hole"),
    ("two_rings",           "2 Activ polygons of uvlo_core around the array, not 1"),
    ("ring_two_holes",      "the ring has 2 holes, not 1"),
    ("ring_no_psd",         "pSD misses"),
    ("no_ring",             "0 Activ polygons of uvlo_core around the array, not 1"),
])
def test_ring_faults_fail(cases, case, words):
    proofs, lines = prove(cases / f"{case}.gds")
    assert not proofs["guard-ring"].passed
    failed = [line for line in lines if "guard-ring check FAILED" in line]
    assert len(failed) == 1 and words in failed[0]


# ------------------------------------------------------------------------------
# Resistor pair
# ------------------------------------------------------------------------------

RESISTOR = ["resistor-pair"]


def test_good_row_passes(cases):
    proofs, lines = prove(cases / "res_good.gds", RESISTOR)
    proof = proofs["resistor-pair"]
    assert verdicts(lines) == [f"PASS: resistor-pair check passed for {cases / 'res_good.gds'}"]
    assert (proof.figures["R1"]["count"], proof.figures["R2"]["count"],
            proof.figures["dummy"]["count"]) == (2, 4, 2)
    assert proof.figures["distance_squared_um2"] == 0
    assert "resistor pair: units R1 2, R2 4, dummy 2" in lines
    assert "resistor pair: distance 0.000 nm, tolerance 100.000 nm" in lines


@pytest.mark.parametrize("case", ["res_r1_off_100", "res_r2_off_100", "res_r1_off_diagonal_100"])
def test_strings_100nm_apart_pass(cases, case):
    proofs, lines = prove(cases / f"{case}.gds", RESISTOR)
    proof = proofs["resistor-pair"]
    assert proof.passed, proof.reasons
    assert proof.figures["distance_squared_um2"] == geometry.RES_CENTROID_TOLERANCE ** 2
    assert "resistor pair: distance 100.000 nm, tolerance 100.000 nm" in lines


@pytest.mark.parametrize("case, distance", [
    ("res_r1_off_101",          "101.000"),
    ("res_r2_off_101",          "101.000"),
    ("res_r1_off_diagonal_101", "101.400"),
])
def test_strings_past_tolerance_fail(cases, case, distance):
    proofs, lines = prove(cases / f"{case}.gds", RESISTOR)
    proof = proofs["resistor-pair"]
    assert not proof.passed
    assert len(proof.reasons) == 1
    assert re.fullmatch(rf"R1 centroid \(.*\) um and R2 centroid \(.*\) um lie {distance} nm "
                        rf"apart, over 100.000 nm", proof.reasons[0])

    # the verdict does not read as the emitter centroid fault
    failed = verdicts(lines)
    assert len(failed) == 1 and failed[0].startswith("FAIL: resistor-pair check FAILED for")
    assert "centroid check FAILED" not in failed[0]


def test_string_centroid_by_hand(cases):
    # R1 bodies of 2000 x 10000 and 1000 x 10000 dbu at x 6000 and 15000, so
    # x = (2 * 7000 + 1 * 15500) / 3 = 29500 / 3 dbu and y = 5000 dbu
    proofs, lines = prove(cases / "res_unequal_area.gds", RESISTOR)
    r1 = proofs["resistor-pair"].figures["R1"]
    assert r1["count"] == 2
    assert r1["area2_dbu2"] == 2 * (20_000_000 + 10_000_000)
    assert r1["centroid_dbu"] == (Fraction(29500, 3), Fraction(5000))
    assert any(line.startswith("resistor pair: R1 net E2 to E ")
               and "centroid (9.833333, 5.000000) um" in line for line in lines)


@pytest.mark.parametrize("case, line, reason", [
    ("res_unlabelled",
     "unit at (22.000000, 5.000000) um with heads on net VSS and an unlabelled net is on no "
     "string and is not a dummy",
     "1 unit on no string and not a dummy, first at (22.000000, 5.000000) um"),
    ("res_broken_chain",
     "R2 from net E to net VSS stops after 2 units, after the unit at (10.000000, 5.000000) um",
     "R2 stops short of net VSS after 2 units"),
    ("res_r1_on_c1",
     "R1 from net E2 to net E: the unit at (7.000000, 5.000000) um leads onto net C1",
     "R1 leads onto net C1 after 1 unit"),
    ("res_no_vss_end",
     "R2 from net E to net VSS stops after 4 units, after the unit at (19.000000, 5.000000) um",
     "R2 stops short of net VSS after 4 units"),
    ("res_branch",
     "R2 from net E to net VSS branches after 3 units, into the units at (19.000000, 5.000000) "
     "um and (22.000000, 5.000000) um",
     "R2 branches after 3 units"),
    ("res_no_e2",
     "unit at (7.000000, 5.000000) um with heads on an unlabelled net and an unlabelled net is "
     "on no string",
     "no label E2 in uvlo_core"),
    ("res_two_labels",
     "one net labelled E and E2, first head at (4.000000, -0.200000) um",
     "one net labelled E and E2 holds resistor heads"),
    ("res_e2_twice",
     "unit at (7.000000, 5.000000) um with heads on net E2 and net E2 is on no string",
     "2 separate nets labelled E2 hold resistor heads"),
    ("res_open_head",
     "body at (15.500000, 5.000000) um touches 1 GatPoly head, not 2",
     "1 rhigh unit without two traced heads, first at (15.500000, 5.000000) um"),
])
def test_string_faults_fail(cases, case, line, reason):
    proofs, lines = prove(cases / f"{case}.gds", RESISTOR)
    proof = proofs["resistor-pair"]
    assert not proof.passed
    assert any(printed.startswith(f"resistor pair: {line}") for printed in lines), lines
    assert reason in reasons(proof)
    assert reason in verdicts(lines)[0]


def test_no_resistor_body_fails(cases):
    proofs, lines = prove(cases / "tile_good.gds", RESISTOR)
    assert not proofs["resistor-pair"].passed
    assert verdicts(lines) == [
        f"FAIL: resistor-pair check FAILED for {cases / 'tile_good.gds'}: no rhigh body "
        f"(PolyRes {tech.POLYRES[0]}/{tech.POLYRES[1]}) in uvlo_core"]


# ------------------------------------------------------------------------------
# Inputs and command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, words, resistor_words", [
    ("missing",    "no such file",   "no such file"),
    ("empty",      "empty file",     "empty file"),
    ("garbled",    "not a GDS file", "not a GDS file"),
    ("truncated",  "unreadable GDS", "unreadable GDS"),
    ("no_cell",    "no top cell",    "no top cell"),
    ("two_tops",   "2 top cells (spare, uvlo_core), name one with --top",
                   "2 top cells (spare, uvlo_core), name one with --top"),
    ("no_emitter", "no emitter window", "no rhigh body"),
])
def test_unusable_input_fails_all(cases, case, words, resistor_words, capsys):
    path = cases / f"{case}.gds"
    assert geometry.main([str(path)]) == 1
    printed = [line for line in capsys.readouterr().out.splitlines()
               if line.startswith(("PASS:", "FAIL:"))]
    assert len(printed) == 3
    assert "centroid check FAILED" in printed[0] and "guard-ring check FAILED" in printed[1]
    assert printed[2].startswith("FAIL: resistor-pair check FAILED")
    assert words in printed[0]
    assert resistor_words in printed[2]


def test_named_top_cell(cases, capsys):
    assert geometry.main([str(cases / "two_tops.gds"), "--top", "uvlo_core"]) == 0
    assert geometry.main([str(cases / "two_tops.gds"), "--top", "nocell"]) == 1
    assert "no cell named nocell" in capsys.readouterr().out


def test_one_bad_file_fails_the_run(cases, capsys):
    assert geometry.main([str(cases / "core_good.gds"), str(cases / "core_q1_off_2dbu.gds")]) == 1
    out = capsys.readouterr().out
    assert out.count("centroid check passed") == 1 and out.count("centroid check FAILED") == 1
    assert out.count("guard-ring check passed") == 2
    assert out.count("resistor-pair check passed") == 2


@pytest.mark.parametrize("name, case", [("centroid", "tile_good"),
                                        ("resistor-pair", "res_good")])
def test_crashing_proof_fails(cases, monkeypatch, name, case):
    def crash(layout, top):
        raise ValueError("broken")
    monkeypatch.setitem(geometry.PROOFS, name, crash)
    proofs, lines = prove(cases / f"{case}.gds", [name])
    assert not proofs[name].passed
    assert verdicts(lines) == [f"FAIL: {name} check FAILED for {cases / f'{case}.gds'}: "
                               f"proof crashed (ValueError: broken)"]


@pytest.mark.parametrize("names, words", [
    ([],                      "no proof named at all"),
    (["nocheck"],             "no proof named nocheck"),
    (["centroid", "nocheck"], "no proof named nocheck"),
])
def test_unknown_proof_is_refused(cases, names, words):
    with pytest.raises(ValueError, match=words):
        geometry.run(cases / "core_good.gds", names=names)


def test_module_entry(cases):
    good = subprocess.run([sys.executable, "-m", "radtripsizer.geometry",
                           str(cases / "core_good.gds")], capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    bad = subprocess.run([sys.executable, "-m", "radtripsizer.geometry",
                          str(cases / "ring_gap_1dbu.gds")], capture_output=True, text=True)
    assert bad.returncode == 1 and "guard-ring check FAILED" in bad.stdout


# ------------------------------------------------------------------------------
# Built layouts: the stand-in tile of N = 4, K = 1, and K = 2 Nx = 8 devices
# with three QL units, both with R1 of 8 and R2 of 38 units
# ------------------------------------------------------------------------------

BUILDS = {
    "spec":       {},
    "devices_ql": {"n": 8, "k": 2, "layout": "devices", "off_units": 3},
}


@pytest.fixture(scope="module", params=sorted(BUILDS))
def built(request, tmp_path_factory):
    record = sized(**BUILDS[request.param])
    work = tmp_path_factory.mktemp(f"geometry_{request.param}")
    return record, layout.build(record, work / "gds" / "uvlo_core.gds", work / "run")


def test_built_layout_passes_all(built):
    record, path = built
    proofs, lines = prove(path, None)
    assert sorted(proofs) == sorted(geometry.PROOFS)
    assert all(proof.passed for proof in proofs.values()), lines

    # one window a Q1 unit, N windows a Q2 tile share or device
    figures = proofs["centroid"].figures
    n, k = record["array"]["n"], record["array"]["k"]
    assert (figures["Q1"]["count"], figures["Q2"]["count"]) == (k, n * k)
    assert proofs["guard-ring"].figures["outside"] == 0
    strings = proofs["resistor-pair"].figures
    assert (strings["R1"]["count"], strings["R2"]["count"]) == (8, 38)


# ------------------------------------------------------------------------------
# Built layouts of the committed uvlo_core record: as planned, and with one R1
# unit swapped with its R2 neighbour in the same row
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core_record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def core_layout(core_record, tmp_path_factory):
    work = tmp_path_factory.mktemp("geometry_core")
    return layout.build(core_record, work / "gds" / "uvlo_core.gds", work / "run")


def swapped(plan):
    """A copy of the plan with the first R1 unit that has an R2 unit to its right swapped with it."""
    moved = copy.deepcopy(plan)
    for slots in moved:
        for position in range(len(slots) - 1):
            if slots[position:position + 2] == ["r1", "r2"]:
                slots[position:position + 2] = ["r2", "r1"]
                return moved
    raise AssertionError("no R1 unit with an R2 unit to its right")


@pytest.fixture(scope="module")
def core_swapped(core_record, tmp_path_factory):
    plan = swapped(layout.resistor_plan(core_record))
    work = tmp_path_factory.mktemp("geometry_core_swapped")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(layout, "resistor_plan", lambda record: copy.deepcopy(plan))
        path = layout.build(core_record, work / "gds" / "uvlo_core.gds", work / "run")
    return plan, path


def test_core_record_passes_all(core_record, core_layout):
    proofs, lines = prove(core_layout, None)
    assert all(proof.passed for proof in proofs.values()), lines
    assert "resistor pair: distance 0.000 nm, tolerance 100.000 nm" in lines

    plan = layout.resistor_plan(core_record)
    figures = proofs["resistor-pair"].figures
    assert figures["R1"]["count"] == core_record["r1"]["units"]
    assert figures["R2"]["count"] == core_record["r2"]["units"]
    assert figures["dummy"]["count"] == sum(row.count("dummy") for row in plan)
    assert figures["distance_squared_um2"] == 0


def test_core_unit_moved_one_pitch_fails(core_record, core_swapped):
    plan, path = core_swapped
    assert layout.string_centroid(plan, "r1") != layout.string_centroid(plan, "r2")
    proofs, lines = prove(path, RESISTOR)
    proof = proofs["resistor-pair"]
    assert not proof.passed
    n1, n2 = core_record["r1"]["units"], core_record["r2"]["units"]
    assert (proof.figures["R1"]["count"], proof.figures["R2"]["count"]) == (n1, n2)

    # the R1 unit moves by +pitch and the R2 unit by -pitch along x, so the R1
    # centroid moves by pitch / n1 and the R2 centroid by pitch / n2 the other way
    pitch = core_record["resistor_unit"]["w_um"] + tech.RES_GAP
    hand_nm = 1000 * pitch * math.sqrt((1 / n1 + 1 / n2) ** 2)

    figure_nm = 1000 * math.sqrt(proof.figures["distance_squared_um2"])
    printed = [line for line in lines if line.startswith("resistor pair: distance ")]
    assert len(printed) == 1
    printed_nm = float(re.match(r"resistor pair: distance ([0-9.]+) nm", printed[0]).group(1))
    assert abs(figure_nm - hand_nm) <= 1 and abs(printed_nm - hand_nm) <= 1
    assert len(proof.reasons) == 1
    assert f"lie {printed_nm:.3f} nm apart, over 100.000 nm" in proof.reasons[0]


@pytest.mark.parametrize("cell", ["uvlo_core_k9", "uvlo_core_n4"])
def test_other_core_records_pass_all(cell, tmp_path):
    record = json.loads((RECORD.parent / f"{cell}.sizing.json").read_text())
    path = layout.build(record, tmp_path / "gds" / f"{cell}.gds", tmp_path / "run")
    proofs, lines = prove(path, None)
    assert all(proof.passed for proof in proofs.values()), lines
    strings = proofs["resistor-pair"].figures
    assert (strings["R1"]["count"], strings["R2"]["count"]) == (record["r1"]["units"],
                                                                record["r2"]["units"])
