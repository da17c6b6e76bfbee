# ------------------------------------------------------------------------------
# test_geometry.py    Centroid and guard-ring proofs on hand-made and built GDS
# ------------------------------------------------------------------------------
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from radtripsizer import geometry, layout

from standin import sized

GENERATOR = Path(__file__).parent / "cases" / "geometry" / "make_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("geometry_cases")
    run = subprocess.run([sys.executable, str(GENERATOR), str(folder)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return folder


def prove(path, top=None):
    """Both proofs on one file: {name: proof} and every printed line."""
    lines = []
    proofs = geometry.run(path, top, out=lines.append)
    return {proof.name: proof for proof in proofs}, lines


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
# Inputs and command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("missing",    "no such file"),
    ("empty",      "empty file"),
    ("garbled",    "not a GDS file"),
    ("truncated",  "unreadable GDS"),
    ("no_cell",    "no top cell"),
    ("two_tops",   "2 top cells (spare, uvlo_core), name one with --top"),
    ("no_emitter", "no emitter window"),
])
def test_unusable_input_fails_both(cases, case, words, capsys):
    path = cases / f"{case}.gds"
    assert geometry.main([str(path)]) == 1
    printed = [line for line in capsys.readouterr().out.splitlines()
               if line.startswith(("PASS:", "FAIL:"))]
    assert len(printed) == 2
    assert "centroid check FAILED" in printed[0] and "guard-ring check FAILED" in printed[1]
    assert words in printed[0]


def test_named_top_cell(cases, capsys):
    assert geometry.main([str(cases / "two_tops.gds"), "--top", "uvlo_core"]) == 0
    assert geometry.main([str(cases / "two_tops.gds"), "--top", "nocell"]) == 1
    assert "no cell named nocell" in capsys.readouterr().out


def test_one_bad_file_fails_the_run(cases, capsys):
    assert geometry.main([str(cases / "tile_good.gds"), str(cases / "q1_off_2dbu.gds")]) == 1
    out = capsys.readouterr().out
    assert out.count("centroid check passed") == 1 and out.count("centroid check FAILED") == 1
    assert out.count("guard-ring check passed") == 2


def test_crashing_proof_fails(cases, monkeypatch):
    def crash(layout, top):
        raise ValueError("broken")
    monkeypatch.setitem(geometry.PROOFS, "centroid", crash)
    proofs, lines = prove(cases / "tile_good.gds")
    assert not proofs["centroid"].passed
    assert "proof crashed (ValueError: broken)" in verdicts(lines)[0]


def test_module_entry(cases):
    good = subprocess.run([sys.executable, "-m", "radtripsizer.geometry",
                           str(cases / "tile_good.gds")], capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    bad = subprocess.run([sys.executable, "-m", "radtripsizer.geometry",
                          str(cases / "ring_gap_1dbu.gds")], capture_output=True, text=True)
    assert bad.returncode == 1 and "guard-ring check FAILED" in bad.stdout


# ------------------------------------------------------------------------------
# Built layouts: the stand-in tile of N = 4, K = 1, and K = 2 Nx = 8 devices
# with three QL units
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


def test_built_layout_passes_both(built):
    record, path = built
    proofs, lines = prove(path)
    assert proofs["centroid"].passed and proofs["guard-ring"].passed, lines

    # one window a Q1 unit, N windows a Q2 tile share or device
    figures = proofs["centroid"].figures
    n, k = record["array"]["n"], record["array"]["k"]
    assert (figures["Q1"]["count"], figures["Q2"]["count"]) == (k, n * k)
    assert proofs["guard-ring"].figures["outside"] == 0
