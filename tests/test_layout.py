# ------------------------------------------------------------------------------
# test_layout.py    Layout of the core cell: array options, ports, ties and spacings
# ------------------------------------------------------------------------------
import copy
import json
import subprocess
from collections import Counter
from fractions import Fraction
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from radtripsizer import geometry, kit, layout, tech
from radtripsizer.record import RecordError

from standin import sized

ROOT = Path(__file__).resolve().parents[1]

# array options drawn and checked in full; the cell name of one is not uvlo_core
BUILT = {
    "tiles_n4_k1":      {"r1": 8, "r2": 38},
    "tiles_n8_k9_ql":   {"n": 8, "k": 9, "off_units": 63, "cell": "uvlo_core_k9"},
    "devices_n8_k9_ql": {"n": 8, "k": 9, "layout": "devices", "off_units": 7},
    "devices_n10_k4":   {"n": 10, "k": 4, "layout": "devices"},
}

# and checked as plans only
PLANNED = {
    **BUILT,
    "tiles_n8_k9":       {"n": 8, "k": 9},
    "devices_n8_k9":     {"n": 8, "k": 9, "layout": "devices"},
    "devices_n10_k4_ql": {"n": 10, "k": 4, "layout": "devices", "off_units": 3},
    "devices_n2_k2":     {"n": 2, "k": 2, "layout": "devices"},
    "devices_n10_k2":    {"n": 10, "k": 2, "layout": "devices"},
    "devices_n2_k3":     {"n": 2, "k": 3, "layout": "devices", "off_units": 1},
    "devices_n8_k49_ql": {"n": 8, "k": 49, "layout": "devices", "off_units": 38},
}

# terminal nets (collector, base, emitter) of each role
TERMINALS = {
    "q1":    ("C1", "VIN", "E"),
    "q2":    ("C2", "VIN", "E2"),
    "ql":    ("C1", "VSS", "VSS"),
    "dummy": ("VSS", "VSS", "VSS"),
}


def record_of(options):
    options = {"r1": 2, "r2": 5, **options}
    cell = options.pop("cell", "uvlo_core")
    record = sized(**options)
    record["cell"] = cell
    record["array"]["off_nx"] = record["array"]["nx"]
    return record


def read(path, name="uvlo_core"):
    chip = kdb.Layout()
    chip.read(str(path))
    tops = chip.top_cells()
    assert [cell.name for cell in tops] == [name]
    return chip, tops[0]


def flat(chip, top, layer):
    return kdb.Region(top.begin_shapes_rec(chip.layer(*layer))).merged()


def own(chip, top, layer):
    """Shapes drawn in the top cell itself, not in the device cells."""
    return kdb.Region(top.shapes(chip.layer(*layer))).merged()


def um(value):
    return int(round(value * 1000))


def npn_instances(top):
    return [instance for instance in top.each_inst()
            if instance.cell.name.startswith(layout.NPN_CELL)]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Each option of BUILT drawn once for the module: record, GDS path, layout, top cell."""
    done = {}

    def get(name):
        if name not in done:
            record = record_of(BUILT[name])
            work = tmp_path_factory.mktemp(name)
            path = layout.build(record, work / "gds" / f"{record['cell']}.gds", work / "run")
            done[name] = (record, path, *read(path, record["cell"]))
        return done[name]

    return get


@pytest.fixture
def small(layouts):
    return layouts("tiles_n4_k1")[2:]


@pytest.fixture(params=sorted(BUILT))
def built(request, layouts):
    return layouts(request.param)


# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------

def centroid(plan, role):
    """Mean emitter window centre of a role in nm, worked out from the PCell's pitch."""
    points = []
    for placement in plan["placements"]:
        if placement["role"] != role:
            continue
        x0 = um(placement["x"] + tech.NPN_EMITTER[0])
        y0 = um(placement["y"] + tech.NPN_EMITTER[1])
        points += [(x0 + index * um(tech.NPN_FINGER), y0) for index in range(placement["nx"])]
    assert points, f"no {role} emitter"
    return (Fraction(sum(x for x, _ in points), len(points)),
            Fraction(sum(y for _, y in points), len(points)))


def expected_counts(options):
    n, k = options.get("n", 4), options.get("k", 1)
    off = options.get("off_units", 0)
    if options.get("layout", "tiles") == "tiles":
        return {("q1", 1): k, ("q2", 1): n * k, ("ql", 1): off}
    return {("q1", 1): k, ("q2", n): k, ("ql", n): off}


@pytest.mark.parametrize("name", sorted(PLANNED))
def test_plan_counts_by_role_and_nx(name):
    options = PLANNED[name]
    plan = layout.array_plan(record_of(options))
    counts = Counter((p["role"], p["nx"]) for p in plan["placements"])
    active = {key: value for key, value in counts.items() if key[0] != "dummy"}
    assert active == {key: value for key, value in expected_counts(options).items() if value}
    allowed = {1, options["n"]} if options.get("layout") == "devices" else {1}
    assert {nx for role, nx in counts if role == "dummy"} <= allowed
    assert plan["counts"]["dummy"] == sum(v for (role, _), v in counts.items() if role == "dummy")


def test_plan_counts_of_tiles_in_full():
    plan = layout.array_plan(sized(n=8, k=9, off_units=63))
    assert plan["counts"] == {"q1": 9, "q2": 72, "ql": 63, "dummy": 54}
    assert plan["rows"] == 2 + 7 + 9
    assert len(plan["placements"]) == 11 * 18
    plan = layout.array_plan(sized())
    assert plan["counts"] == {"q1": 1, "q2": 4, "ql": 0, "dummy": 20}


@pytest.mark.parametrize("name", sorted(PLANNED))
def test_plan_centroids_coincide(name):
    plan = layout.array_plan(record_of(PLANNED[name]))
    assert centroid(plan, "q1") == centroid(plan, "q2")
    assert layout.emitter_centroid(plan, "q1") == centroid(plan, "q1")


def test_centroid_of_a_moved_unit_differs():
    plan = layout.array_plan(sized())
    moved = copy.deepcopy(plan)
    q2 = next(p for p in moved["placements"] if p["role"] == "q2")
    q2["x"] -= tech.NPN_OUTLINE[0]
    assert centroid(moved, "q2") != centroid(moved, "q1")
    assert centroid(moved, "q2")[0] == centroid(plan, "q2")[0] - Fraction(um(6.7), 4)


@pytest.mark.parametrize("name", ["devices_n10_k4", "devices_n2_k2", "devices_n10_k4_ql"])
def test_even_k_roles_are_point_symmetric(name):
    plan = layout.array_plan(record_of(PLANNED[name]))

    # doubled centres, so the half turn stays in whole nm
    slots = {}
    for p in plan["placements"]:
        if p["role"] in ("q1", "q2"):
            middle = um(p["x"]) * 2 + um(layout.npn_width(p["nx"]))
            row_middle = um(p["y"]) * 2 + um(tech.NPN_OUTLINE[1])
            slots[middle, row_middle] = p["role"]
    xs = [x for x, _ in slots]
    ys = [y for _, y in slots]
    centre = (min(xs) + max(xs), min(ys) + max(ys))
    turned = {(centre[0] - x, centre[1] - y): role for (x, y), role in slots.items()}
    assert turned == slots
    k = PLANNED[name]["k"]
    assert Counter(slots.values()) == {"q1": k, "q2": k}


@pytest.mark.parametrize("name", ["devices_n8_k9", "devices_n2_k3"])
def test_odd_k_centre_row_follows_the_pattern(name):
    plan = layout.array_plan(record_of(PLANNED[name]))
    slot = um(layout.npn_width(PLANNED[name]["n"]))
    middle = um(plan["width"]) // 2
    rows = Counter(p["row"] for p in plan["placements"] if p["role"] == "q1")
    grid = sorted({p["row"] for p in plan["placements"] if p["role"] in ("q1", "q2")})
    centre_row = grid[len(grid) // 2]
    found = {}
    for p in plan["placements"]:
        if p["row"] != centre_row or p["role"] == "ql":
            continue
        offset = Fraction(um(p["x"]) * 2 + um(layout.npn_width(p["nx"])) - 2 * middle, 2 * slot)
        if abs(offset) <= 3:
            found[int(offset)] = p["role"]
    assert found == layout.CENTRE_ROW
    assert rows[centre_row] == 3


@pytest.mark.parametrize("offsets", [{-3: "q2", -2: "q1"}, {2: "q2", 3: "q1"}])
def test_centre_row_off_balance_fails(monkeypatch, offsets):
    monkeypatch.setitem(layout.__dict__, "CENTRE_ROW", {**layout.CENTRE_ROW, **offsets})
    with pytest.raises(layout.LayoutError, match="centroid"):
        layout.array_plan(record_of(PLANNED["devices_n8_k9"]))


def test_tile_off_balance_fails(monkeypatch):
    monkeypatch.setitem(layout.TILES, 4, ("QQd", "dCQ", "dQd"))
    with pytest.raises(layout.LayoutError, match="centroid"):
        layout.array_plan(sized())


def strip_unit(low, high):
    """Terminal boxes of an Nx = 1 unit with its emitter strip from low to high."""
    return {"outline": (-3.35, -3.33, 3.35, 3.78), "collector": (-0.925, 1.01, 0.925, 1.25),
            "base": (-0.975, -1.26, 0.975, -1.02), "emitter": (-0.925, low, 0.925, high)}


def test_emitter_strip_must_hold_both_tracks():
    tracks = layout._array_tracks({1: strip_unit(-0.785, 0.77)})
    low = tracks["E"] - tech.PAD / 2 - 3.33
    high = tracks["E2"] + tech.PAD / 2 - 3.33
    wide = layout._array_tracks({1: strip_unit(-0.785, 0.77), 8: strip_unit(low, high)})
    assert wide == tracks
    for bad in (strip_unit(low + 0.005, high), strip_unit(low, high - 0.005)):
        with pytest.raises(layout.LayoutError, match="misses its tracks"):
            layout._array_tracks({1: strip_unit(-0.785, 0.77), 8: bad})


def test_plan_rows_abut_and_gaps_are_listed():
    for name in sorted(PLANNED):
        plan = layout.array_plan(record_of(PLANNED[name]))
        rows = {}
        for p in plan["placements"]:
            left = um(p["x"])
            rows.setdefault(p["row"], []).append((left, left + um(layout.npn_width(p["nx"]))))
        gaps = Counter(round(gap[1] / tech.NPN_OUTLINE[1]) for gap in plan["gaps"])
        for row, spans in rows.items():
            spans.sort()
            assert all(b[0] >= a[1] for a, b in zip(spans, spans[1:])), (name, row)
            assert spans[0][0] == 0 and spans[-1][1] == um(plan["width"])
            assert gaps[row] == sum(1 for a, b in zip(spans, spans[1:]) if b[0] > a[1])


def test_off_units_split_above_and_below():
    plan = layout.array_plan(sized(n=8, k=9, off_units=63))
    grid = [p["row"] for p in plan["placements"] if p["role"] in ("q1", "q2")]
    below = sum(1 for p in plan["placements"] if p["role"] == "ql" and p["row"] < min(grid))
    above = sum(1 for p in plan["placements"] if p["role"] == "ql" and p["row"] > max(grid))
    assert below + above == 63
    assert abs(below - above) <= 9


def test_plan_counts_of_devices_in_full():
    """Seven Nx = 8 QL fill one band row of the 3 by 7 device grid."""
    plan = layout.array_plan(record_of(PLANNED["devices_n8_k9_ql"]))
    assert plan["counts"] == {"q1": 9, "q2": 9, "ql": 7, "dummy": 2 * 9 + 3 * 2 + 3 + 2}
    assert plan["rows"] == 2 + 1 + 3


def band_rows(plan):
    """Rows of the plan outside the device grid and inside the dummy ring."""
    grid = {p["row"] for p in plan["placements"] if p["role"] in ("q1", "q2")}
    return [row for row in range(1, plan["rows"] - 1) if row not in grid], min(grid), max(grid)


def test_off_devices_fill_bands_as_wide_as_the_grid():
    options = PLANNED["devices_n8_k49_ql"]
    plan = layout.array_plan(record_of(options))
    bands, low, high = band_rows(plan)
    slots = {um(p["x"]) for p in plan["placements"] if p["role"] == "q2"}
    assert len(slots) == 7 and len(bands) == -(-38 // 7)

    # every band slot holds an Nx = 8 device on a grid slot, between two ring units
    for row in bands:
        inside = sorted((um(p["x"]), p["role"], p["nx"]) for p in plan["placements"]
                        if p["row"] == row)
        assert [item[1:] for item in (inside[0], inside[-1])] == [("dummy", 1)] * 2
        assert {x for x, _, _ in inside[1:-1]} == slots
        assert {(role, nx) for _, role, nx in inside[1:-1]} <= {("ql", 8), ("dummy", 8)}

    below = sum(1 for p in plan["placements"] if p["role"] == "ql" and p["row"] < low)
    above = sum(1 for p in plan["placements"] if p["role"] == "ql" and p["row"] > high)
    assert below + above == 38 and abs(below - above) <= 7


def test_off_devices_of_another_nx_fail(monkeypatch):
    drawn = layout._off_bands
    monkeypatch.setattr(layout, "_off_bands", lambda count, width, nx: drawn(count, width, 1))
    with pytest.raises(layout.LayoutError, match=r"off devices of Nx = \[1\], not 8"):
        layout.array_plan(record_of(PLANNED["devices_n8_k9_ql"]))


def test_array_box_follows_the_plan():
    box = layout.array_box(sized())
    assert (box["width_um"], box["height_um"]) == pytest.approx((5 * 6.7 + 2.6, 5 * 7.11 + 2.6))
    assert box["area_um2"] == pytest.approx(box["width_um"] * box["height_um"])
    wide = layout.array_box(sized(n=10, k=4, layout="devices"))
    assert wide["width_um"] == pytest.approx(2 * 6.7 + 2 * 23.35 + 2.6)
    assert wide["height_um"] == pytest.approx(6 * 7.11 + 2.6)


# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------

# R1 and R2 counts of the three sized cores, the stand-in, and small strings
STRINGS = [(14, 61), (18, 71), (8, 41), (8, 38), (2, 5), (5, 26), (4, 21), (3, 8), (1, 6)]


def resistor_record(r1, r2):
    return sized(r1=r1, r2=r2)


@pytest.mark.parametrize("r1, r2", STRINGS)
def test_resistor_rows_turn_onto_themselves(r1, r2):
    plan = layout.resistor_plan(resistor_record(r1, r2))
    assert len({len(row) for row in plan}) == 1
    assert all(row[0] == "dummy" and row[-1] == "dummy" for row in plan)
    assert all("r1" in row and "r2" in row for row in plan)
    assert [row[::-1] for row in plan[::-1]] == plan
    counts = Counter(role for row in plan for role in row)
    assert (counts["r1"], counts["r2"]) == (r1, r2)
    assert layout.string_centroid(plan, "r1") == layout.string_centroid(plan, "r2")


@pytest.mark.parametrize("r1, r2", STRINGS)
def test_fill_units_sit_at_the_row_ends(r1, r2):
    for row in layout.resistor_plan(resistor_record(r1, r2)):
        inner = "".join("d" if role == "dummy" else "u" for role in row).strip("d")
        assert "d" not in inner, row


def test_rows_of_the_chosen_core():
    record = json.loads((ROOT / "cells" / "uvlo_core.sizing.json").read_text())
    plan = layout.resistor_plan(record)
    assert [row.count("r1") for row in plan] == [5, 4, 5]
    assert {len(row) for row in plan} == {27}


@pytest.mark.parametrize("r1, r2, placeable", [
    (14, 61, True), (61, 14, True), (8, 38, True), (15, 65, False), (1, 1, False),
])
def test_strings_placeable(r1, r2, placeable):
    assert layout.strings_placeable(r1, r2) is placeable


@pytest.mark.parametrize("r1, r2", [(15, 65), (1, 7), (3, 3)])
def test_two_odd_strings_fail(r1, r2):
    with pytest.raises(layout.LayoutError, match="both odd"):
        layout.resistor_plan(resistor_record(r1, r2))


def test_string_centroid_by_hand():
    # R1 at slots 1 and 4 of row 0, R2 at slots 2 and 3 of row 0 and slot 1 of row 1
    plan = [["dummy", "r1", "r2", "r2", "r1"], ["dummy", "r2", "dummy", "dummy", "dummy"]]
    assert layout.string_centroid(plan, "r1") == (Fraction(5, 2), Fraction(0))
    assert layout.string_centroid(plan, "r2") == (Fraction(2), Fraction(1, 3))


@pytest.mark.parametrize("row, swap", [(0, +1), (2, -1)])
def test_rows_moved_off_the_centroid_fail(monkeypatch, row, swap):
    original = layout._string_rows

    def moved(*args):
        plan = original(*args)
        first = plan[row].index("r1")
        plan[row][first], plan[row][first + swap] = plan[row][first + swap], plan[row][first]
        return plan

    monkeypatch.setattr(layout, "_string_rows", moved)
    with pytest.raises(layout.LayoutError, match="R1 centroid .* differs from R2 centroid"):
        layout.resistor_plan(sized(r1=14, r2=61))


def test_inner_dummy_fails_before_drawing(monkeypatch, tmp_path):
    record = record_of(BUILT["tiles_n4_k1"])
    plan = layout.resistor_plan(record)
    inner = copy.deepcopy(plan)
    middle = len(inner) // 2
    spot = inner[middle].index("r2", 2)
    inner[middle][spot] = "dummy"
    monkeypatch.setattr(layout, "resistor_plan", lambda record: inner)
    with pytest.raises(layout.LayoutError, match="is not at a row end"):
        layout.build(record, tmp_path / "gds" / "uvlo_core.gds", tmp_path / "run")


# ------------------------------------------------------------------------------
# Tile of N = 4, K = 1
# ------------------------------------------------------------------------------

def test_device_instances(small):
    chip, top = small
    counts = Counter(instance.cell.name for instance in top.each_inst())
    dummies = sum(slots.count("dummy") for slots in layout.resistor_plan(sized()))
    assert counts == {"npn13G2": 25, "rhigh": 8 + 38 + dummies}


@pytest.mark.parametrize("port", ["VIN", "C1", "C2", "VSS"])
def test_port_labelled_on_metal(small, port):
    chip, top = small
    found = []
    for metal in tech.METALS:
        texts = top.shapes(chip.layer(metal[0], tech.TEXT_DATATYPE))
        for shape in texts.each():
            if shape.is_text() and shape.text_string == port:
                found.append((metal, shape.text.trans.disp))
    assert len(found) == 1, f"{port}: {found}"
    metal, point = found[0]
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert (probe - flat(chip, top, metal)).is_empty()
    assert (probe - own(chip, top, (metal[0], tech.PIN_DATATYPE))).is_empty()


@pytest.mark.parametrize("net", ["E", "E2"])
def test_emitter_net_named_without_pin(small, net):
    chip, top = small
    found = []
    for metal in tech.METALS:
        for shape in top.shapes(chip.layer(metal[0], tech.TEXT_DATATYPE)).each():
            if shape.is_text() and shape.text_string == net:
                found.append((metal, shape.text.trans.disp))
        for shape in top.shapes(chip.layer(metal[0], tech.PIN_DATATYPE)).each():
            assert not (shape.is_text() and shape.text_string == net)
    assert len(found) == 1, f"{net}: {found}"
    metal, point = found[0]
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert (probe - flat(chip, top, metal)).is_empty()
    assert (probe & own(chip, top, (metal[0], tech.PIN_DATATYPE))).is_empty()


def test_resistor_units_keep_their_spacing(small):
    chip, top = small
    bodies = flat(chip, top, tech.POLYRES)
    assert bodies.count() == sum(len(slots) for slots in layout.resistor_plan(sized()))
    assert bodies.space_check(um(tech.RES_GAP) - 1).is_empty()
    assert flat(chip, top, tech.SALBLOCK).space_check(um(tech.SAL_SPACE)).is_empty()
    assert flat(chip, top, tech.EXTBLOCK).space_check(um(tech.EXTB_SPACE)).is_empty()


def test_own_values_keep_the_rules():
    enclosure = (tech.PAD - tech.VIA_SIZE) / 2
    assert enclosure >= tech.VIA_ENDCAP and tech.PAD ** 2 >= tech.MN_AREA
    assert (tech.WIRE - tech.VIA_SIZE) / 2 >= tech.VIA_ENDCAP
    assert (tech.WIRE_M1 - tech.VIA_SIZE) / 2 >= tech.VIA_ENDCAP
    for gap in (tech.TRACK_GAP, tech.BUS_PITCH - tech.WIRE, tech.SPINE_PITCH - tech.SPINE,
                tech.RES_COLUMN_PITCH - tech.PAD,
                tech.RES_TRACK_2 - tech.RES_TRACK_1 - tech.WIRE):
        assert gap >= max(tech.MN_WIDE_SPACE, tech.M1_WIDE_SPACE)
    assert (tech.TIE_WIDTH - tech.CONT_SIZE) / 2 >= tech.CONT_ACT_ENC
    assert tech.TIE_CONT_PITCH - tech.CONT_SIZE >= tech.CONT_SPACE
    assert tech.GUARD_GAP >= tech.ACT_SPACE
    assert tech.RES_GAP - 2 * tech.RHI_BLOCK_ENC >= max(tech.SAL_SPACE, tech.EXTB_SPACE)
    assert tech.RES_GAP - 2 * tech.RHI_IMPLANT_ENC >= tech.PSD_SPACE


# ------------------------------------------------------------------------------
# Every built option
# ------------------------------------------------------------------------------

def test_devices_drawn_as_planned(built):
    record, _, chip, top = built
    plan = layout.array_plan(record)
    drawn = Counter((instance.cell.name, instance.bbox().left, instance.bbox().bottom)
                    for instance in npn_instances(top))
    planned = Counter((layout.npn_name(p["nx"]), um(p["x"]), um(p["y"]))
                      for p in plan["placements"])
    assert drawn == planned


def untied(chip, top):
    """N+ Activ outside a well that lies farther than the LU.b distance from a contacted tie."""
    activ = flat(chip, top, tech.ACTIV)
    nplus = activ - flat(chip, top, tech.PSD) - flat(chip, top, tech.NSD_BLOCK)
    ties = (activ & flat(chip, top, tech.PSD)).interacting(flat(chip, top, tech.CONT))
    return nplus, nplus - ties.sized(um(tech.LU_TIE_DISTANCE))


def test_substrate_ties_within_reach(built):
    record, _, chip, top = built
    nplus, far = untied(chip, top)
    assert nplus.count() >= len(layout.array_plan(record)["placements"])
    assert far.is_empty()


def test_no_metal_over_a_resistor_body(built):
    _, _, chip, top = built
    bodies = flat(chip, top, tech.POLYRES)
    for metal in tech.METALS:
        assert (bodies & flat(chip, top, metal)).is_empty(), metal


def test_every_resistor_row_carries_both_tracks_on_both_sides(built):
    record, _, chip, top = built
    bodies = flat(chip, top, tech.POLYRES)
    metal2 = flat(chip, top, tech.METAL2)
    rows = {}
    for body in bodies.each():
        box = body.bbox()
        rows.setdefault((box.bottom, box.top), []).append(box)
    assert len(rows) == len(layout.resistor_plan(record))
    for (bottom, top_y), boxes in rows.items():
        left, right = min(b.left for b in boxes), max(b.right for b in boxes)
        for offset in (tech.RES_TRACK_1, tech.RES_TRACK_2):
            for y in (bottom - um(offset), top_y + um(offset)):
                line = kdb.Region(kdb.Box(left, y - 1, right, y + 1))
                assert not (line & metal2).is_empty(), (bottom, offset, y)


def guard_ring(chip, top):
    """The guard ring, as the product's guard-ring proof finds and proves it."""
    proof = geometry.guard_ring_proof(chip, top)
    assert proof.passed, proof.reasons
    return kdb.Region(proof.figures["ring"])


def test_guard_ring_closed(built):
    _, _, chip, top = built
    ring = guard_ring(chip, top)

    # pSD and Metal1 over all of it, contacts all along its centre line
    assert (ring - own(chip, top, tech.PSD)).is_empty()
    assert (ring - own(chip, top, tech.METAL1)).is_empty()
    contacts = own(chip, top, tech.CONT) & ring
    centre = ring.sized(-um(tech.TIE_WIDTH / 2) + 10)
    assert not centre.is_empty()
    assert (centre - contacts.sized(um(tech.TIE_CONT_PITCH))).is_empty()


def test_array_box_is_the_guard_ring(built):
    record, _, chip, top = built
    ring = guard_ring(chip, top).bbox()
    box = layout.array_box(record)
    assert (ring.width(), ring.height()) == (um(box["width_um"]), um(box["height_um"]))
    assert box["area_um2"] == pytest.approx(ring.width() * ring.height() * 1e-6)


def terminal_nets(path):
    """Net names of each npn13G2's collector, base and emitter, traced on metal alone."""
    chip = kdb.Layout()
    chip.read(str(path))
    top = chip.top_cell()
    devices = []
    for instance in npn_instances(top):
        labels = {shape.text_string: (instance.trans * shape.text.trans).disp
                  for shape in instance.cell.shapes(chip.layer(*tech.TEXT)).each()
                  if shape.is_text()}
        devices.append((instance.bbox().left, instance.bbox().bottom, labels))

    # the trace sees no Activ or substrate, so a terminal reaches VSS only by metal
    top.flatten(-1, True)
    trace = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(chip, top, []))
    metals = [trace.make_layer(chip.layer(*metal), f"metal{i}")
              for i, metal in enumerate(tech.METALS)]
    for index, metal in enumerate(metals):
        trace.connect(metal)
        text = trace.make_text_layer(chip.layer(tech.METALS[index][0], tech.TEXT_DATATYPE),
                                     f"text{index}")
        trace.connect(metal, text)
    for index, via in enumerate(tech.VIAS):
        layer = trace.make_layer(chip.layer(*via), f"via{index}")
        trace.connect(metals[index], layer)
        trace.connect(layer, metals[index + 1])
    trace.extract_netlist()

    nets = {}
    for x, y, labels in devices:
        names = []
        for terminal, metal in (("C", 0), ("B", 0), ("E", 1)):
            point = labels[terminal]
            net = trace.probe_net(metals[metal], kdb.DPoint(point.x / 1000, point.y / 1000))
            names.append(net.name if net else None)
        nets[x, y] = tuple(names)
    return nets


def test_terminals_on_their_nets_by_metal(built):
    record, path, _, _ = built
    nets = terminal_nets(path)
    plan = layout.array_plan(record)
    assert len(nets) == len(plan["placements"])
    for placement in plan["placements"]:
        assert nets[um(placement["x"]), um(placement["y"])] == TERMINALS[placement["role"]], \
            placement


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

# every record fault is listed in test_netlist.py; these show that the
# layout stops on one before it draws anything
@pytest.mark.parametrize("change, words", [
    (lambda r: r["array"].update(k=2),                            "not a square"),
    (lambda r: r["array"].update(layout="devices", nx=4, k=1),    "K must be 2"),
    (lambda r: r["array"].update(off_units=-1),                   "must not be negative"),
    (lambda r: r.pop("resistor_unit"),                            "missing 'resistor_unit'"),
    (lambda r: r.update(cell="uvlo core"),                        "not a cell name"),
])
def test_bad_array_fails_before_drawing(tmp_path, change, words):
    bad = copy.deepcopy(sized())
    change(bad)
    with pytest.raises(RecordError, match=words):
        layout.build(bad, tmp_path / "bad.gds", tmp_path / "run")
    assert not (tmp_path / "run").exists()
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("options", [
    {"n": 2, "k": 2, "layout": "devices"},
    {"n": 10, "k": 2, "layout": "devices"},
    {"n": 4, "k": 4},
])
def test_array_at_its_limits_plans(options):
    plan = layout.array_plan(sized(**options))
    assert plan["counts"]["q1"] == options["k"]


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="klayout is not on PATH"):
        layout.build(sized(), tmp_path / "out.gds", tmp_path / "run")
    assert not (tmp_path / "out.gds").exists()


def test_pcell_that_klayout_cannot_draw_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tech, "NPN_PCELL", "npn13G2X")
    with pytest.raises(layout.LayoutError, match="could not draw") as error:
        layout.build(sized(), tmp_path / "out.gds", tmp_path / "run")
    assert "npn13G2X" in (tmp_path / "run" / "pcells.log").read_text()
    assert "npn13G2X" in str(error.value)
    assert not (tmp_path / "out.gds").exists()


# ------------------------------------------------------------------------------
# Temporary folder of each klayout run
# ------------------------------------------------------------------------------

def test_klayout_runs_with_a_temporary_folder_of_their_own(tmp_path, monkeypatch):
    seen = []
    real_run = subprocess.run

    def spy(command, **options):
        if command[0] == "klayout":
            seen.append((Path(options["cwd"]).resolve(), dict(options["env"])))
        return real_run(command, **options)

    monkeypatch.setattr(layout.subprocess, "run", spy)
    for name in ("first", "second"):
        layout.build(sized(), tmp_path / f"{name}.gds", tmp_path / name)

    assert len(seen) == 2
    for folder, env in seen:
        for variable in ("TMPDIR", "TEMP", "TMP"):
            temporary = Path(env[variable])
            assert temporary.is_relative_to(folder)
            assert temporary.is_dir()
    assert seen[0][1]["TMPDIR"] != seen[1][1]["TMPDIR"]


def test_klayout_environment_ignores_the_callers_temporary_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", "/tmp")
    env = layout.klayout_environment(tmp_path / "run")
    assert Path(env["TMPDIR"]).is_relative_to((tmp_path / "run").resolve())


def test_klayout_failure_quotes_the_log_tail(tmp_path, monkeypatch):
    lines = [f"line {index}" for index in range(12)]

    def failing(command, **options):
        return subprocess.CompletedProcess(command, 1, "\n".join(lines), "")

    monkeypatch.setattr(layout.subprocess, "run", failing)
    with pytest.raises(layout.LayoutError) as error:
        layout.draw_pcells(sized(), tmp_path / "run")
    message = str(error.value)
    assert "line 11" in message and f"line {12 - layout.LOG_TAIL}" in message
    assert f"line {11 - layout.LOG_TAIL}" not in message


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        layout.build(sized(), tmp_path / "out.gds", tmp_path / "run")


def fake_npn(nx, width=None, pitch=tech.NPN_FINGER, windows=None):
    """An outline and emitter windows only, shaped like an npn13G2 of nx emitters."""
    cell = gdstk.Cell(layout.npn_name(nx))
    width = layout.npn_width(nx) if width is None else width
    cell.add(gdstk.rectangle((-3.35, -3.33), (width - 3.35, 3.78), layer=tech.PSD[0]))
    for index in range(nx if windows is None else windows):
        x = index * pitch
        cell.add(gdstk.rectangle((x - 0.035, -0.45), (x + 0.035, 0.45), layer=tech.EMWIND[0]))
    return cell


@pytest.mark.parametrize("nx, width", [(1, 6.6), (8, layout.npn_width(8) - 0.01),
                                       (8, layout.npn_width(8) + 0.01), (10, layout.npn_width(8))])
def test_wrong_device_outline_fails(nx, width):
    with pytest.raises(layout.LayoutError, match="outline"):
        layout.npn_geometry(fake_npn(nx, width), nx)


@pytest.mark.parametrize("pitch, windows", [(tech.NPN_FINGER + 0.005, 8),
                                            (tech.NPN_FINGER - 0.005, 8),
                                            (tech.NPN_FINGER, 7)])
def test_misplaced_emitter_windows_fail(pitch, windows):
    cell = fake_npn(8, pitch=pitch, windows=windows)
    with pytest.raises(layout.LayoutError, match="emitter windows"):
        layout.npn_geometry(cell, 8)


def test_wrong_resistor_body_fails():
    cell = gdstk.Cell("rhigh")
    cell.add(gdstk.rectangle((0, 0), (2.0, 12.0), layer=tech.POLYRES[0]))
    with pytest.raises(layout.LayoutError, match="body"):
        layout.res_geometry(cell, sized())
