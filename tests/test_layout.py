# ------------------------------------------------------------------------------
# test_layout.py    Layout of uvlo_core: ports, devices, ties and spacings
# ------------------------------------------------------------------------------
import copy
from collections import Counter

import gdstk
import klayout.db as kdb
import pytest

from radtripsizer import kit, layout, tech
from radtripsizer.record import RecordError

from standin import sized


def read(path):
    chip = kdb.Layout()
    chip.read(str(path))
    tops = chip.top_cells()
    assert [cell.name for cell in tops] == ["uvlo_core"]
    return chip, tops[0]


def flat(chip, top, layer):
    return kdb.Region(top.begin_shapes_rec(chip.layer(*layer))).merged()


def own(chip, top, layer):
    """Shapes drawn in the top cell itself, not in the device cells."""
    return kdb.Region(top.shapes(chip.layer(*layer))).merged()


def um(value):
    return int(round(value * 1000))


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    work = tmp_path_factory.mktemp("layout")
    return read(layout.build(sized(), work / "gds" / "uvlo_core.gds", work / "run"))


# ------------------------------------------------------------------------------
# N = 4, K = 1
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


def test_guard_ring_closed(small):
    chip, top = small
    devices = kdb.Region()
    for instance in top.each_inst():
        if instance.cell.name == "npn13G2":
            devices.insert(instance.bbox())
    array = devices.merged().bbox()

    # one Activ loop of the top cell holds the whole array in its hole
    rings = [polygon for polygon in own(chip, top, tech.ACTIV).each()
             if polygon.holes() == 1 and (polygon.bbox() & array) == array]
    assert len(rings) == 1
    ring = kdb.Region(rings[0])
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    assert (kdb.Region(array) - hole).is_empty()

    # pSD and Metal1 over all of it, contacts all along its centre line
    assert (ring - own(chip, top, tech.PSD)).is_empty()
    assert (ring - own(chip, top, tech.METAL1)).is_empty()
    contacts = own(chip, top, tech.CONT) & ring
    centre = ring.sized(-um(tech.TIE_WIDTH / 2) + 10)
    assert not centre.is_empty()
    assert (centre - contacts.sized(um(tech.TIE_CONT_PITCH))).is_empty()


def untied(chip, top):
    """N+ Activ outside a well that lies farther than the LU.b distance from a contacted tie."""
    activ = flat(chip, top, tech.ACTIV)
    nplus = activ - flat(chip, top, tech.PSD) - flat(chip, top, tech.NSD_BLOCK)
    ties = (activ & flat(chip, top, tech.PSD)).interacting(flat(chip, top, tech.CONT))
    return nplus, nplus - ties.sized(um(tech.LU_TIE_DISTANCE))


def test_substrate_ties_within_reach(small):
    nplus, far = untied(*small)
    assert nplus.count() >= 25
    assert far.is_empty()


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
# Larger array and bad inputs
# ------------------------------------------------------------------------------

def test_n8_k9_generates(tmp_path):
    path = layout.build(sized(n=8, k=9, r1=2, r2=5), tmp_path / "big.gds", tmp_path / "run")
    chip, top = read(path)
    counts = Counter(instance.cell.name for instance in top.each_inst())
    assert counts["npn13G2"] == 11 * 11
    roles = Counter(layout.array_plan(sized(n=8, k=9))["roles"].values())
    assert roles == {"q1": 9, "q2": 72, "dummy": 40}
    nplus, far = untied(chip, top)
    assert nplus.count() >= 121
    assert far.is_empty()


@pytest.mark.parametrize("change, words", [
    (lambda r: r["array"].update(n=6),          "no tile pattern"),
    (lambda r: r["array"].update(k=2),          "not a square"),
    (lambda r: r.pop("resistor_unit"),          "missing 'resistor_unit'"),
    (lambda r: r.update(cell="uvlo core"),      "not a cell name"),
])
def test_bad_array_fails_before_drawing(tmp_path, change, words):
    bad = copy.deepcopy(sized())
    change(bad)
    with pytest.raises(RecordError, match=words):
        layout.build(bad, tmp_path / "bad.gds", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="klayout is not on PATH"):
        layout.build(sized(), tmp_path / "out.gds", tmp_path / "run")
    assert not (tmp_path / "out.gds").exists()


def test_pcell_that_klayout_cannot_draw_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tech, "NPN_PCELL", "npn13G2X")
    with pytest.raises(layout.LayoutError, match="could not draw"):
        layout.build(sized(), tmp_path / "out.gds", tmp_path / "run")
    assert "npn13G2X" in (tmp_path / "run" / "pcells.log").read_text()
    assert not (tmp_path / "out.gds").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        layout.build(sized(), tmp_path / "out.gds", tmp_path / "run")


def test_wrong_unit_outline_fails():
    cell = gdstk.Cell("npn13G2")
    cell.add(gdstk.rectangle((-3.35, -3.33), (3.25, 3.78), layer=tech.PSD[0]))
    with pytest.raises(layout.LayoutError, match="outline"):
        layout.npn_geometry(cell)


def test_wrong_resistor_body_fails():
    cell = gdstk.Cell("rhigh")
    cell.add(gdstk.rectangle((0, 0), (2.0, 12.0), layer=tech.POLYRES[0]))
    with pytest.raises(layout.LayoutError, match="body"):
        layout.res_geometry(cell, sized())
