# ------------------------------------------------------------------------------
# make_cases.py    Generates the hand-made GDS cases of the geometry proofs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as kdb

from radtripsizer import tech

# ------------------------------------------------------------------------------
# Drawing values (dbu, 1 nm)
# ------------------------------------------------------------------------------

DBU        = 0.001
PITCH      = 8000         # unit to unit, leaves room for a bar between columns
EMITTER    = (70, 900)    # EmWind of a standard unit
M1_ENC     = 300          # emitter Metal1 beyond EmWind
UNIT_RING  = (3000, 500)  # half size and width of a unit's own Activ ring
VIA        = 190
PAD        = 400
WIRE       = 400
TRUNK_GAP  = 5000         # top unit to the first trunk
TRUNK_STEP = 1000
RING_GAP   = 600          # unit outline to guard-ring Activ
RING_WIDTH = 800
PSD_ENC    = 200

# resistor block: rhigh units in one row, heads linked on Metal1 and Metal2
RES_WIDTH  = 2000
RES_LENGTH = 10000
RES_PITCH  = 3000
HEAD       = 400          # GatPoly beyond each end of the body
CONT_ENC   = 70           # GatPoly beyond Cont
M1_INSET   = 20           # head Metal1 inside the GatPoly
RES_MERGE  = 10           # straps run this far into the ring
RES_TRACKS = (1200, 1900, 2600)   # body end to each Metal2 track
RES_RING   = (4000, 1000, 800)    # body end and outer body side to the Metal1 ring, its width

# every emitter net on its own metal, so that routes never cross on one layer
LEVELS = {"E": 1, "E2": 2, "VSS": 3, "C1": 4}
JOG    = {1: 800, 2: 1600, 3: 2400, 4: 3200}

# a 3 x 3 tile: Q1 in the middle, Q2 at the edges, off units in the corners
TILE = {(1, 1): "E",
        (1, 0): "E2", (0, 1): "E2", (2, 1): "E2", (1, 2): "E2",
        (0, 0): "VSS", (2, 0): "VSS", (0, 2): "VSS", (2, 2): "VSS"}


# slots of the row from the left: R1 at 2 and 5 and R2 at 1, 3, 4 and 6 have
# their centroid at slot 3.5, with a dummy at each end
ROW = ("dummy", "r2", "r1", "r2", "r2", "r1", "r2", "dummy")

# links of the good row: side, track, slots and label; R1 runs from E2 through
# 2 and 5 to E, R2 from E through 1, 3, 4 and 6, whose bottom head drops to VSS
LINKS = (
    ("bottom", 0, (2,),   "E2"),
    ("top",    0, (2, 5), None),
    ("bottom", 1, (5, 1), "E"),
    ("top",    1, (1, 3), None),
    ("bottom", 2, (3, 4), None),
    ("top",    2, (4, 6), None),
)
TO_VSS = 6


# ------------------------------------------------------------------------------
# Cells and shapes
# ------------------------------------------------------------------------------

class Case:
    """One layout under construction: a top cell, unit cells, emitter routes."""

    def __init__(self, top="uvlo_core"):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)
        self.units = {}
        self.placed = []
        self.nets = {}

    def layer(self, layer):
        return self.layout.layer(layer[0], layer[1])

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.layer(layer)).insert(kdb.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def unit(self, width, height):
        """Device cell of one emitter window, with its own Activ ring as the kit draws it."""
        key = (width, height)
        if key not in self.units:
            cell = self.layout.create_cell(f"unit_{width}x{height}")
            self.box(tech.EMWIND, -width // 2, -height // 2, width - width // 2,
                     height - height // 2, cell)
            self.box(tech.METAL1, -width // 2 - M1_ENC, -height // 2 - M1_ENC,
                     width - width // 2 + M1_ENC, height - height // 2 + M1_ENC, cell)
            half, ring = UNIT_RING
            outer = kdb.Region(kdb.Box(-half, -half, half, half))
            inner = kdb.Region(kdb.Box(-half + ring, -half + ring, half - ring, half - ring))
            cell.shapes(self.layer(tech.ACTIV)).insert(outer - inner)
            cell.shapes(self.layer(tech.PSD)).insert(outer.sized(PSD_ENC) - inner.sized(-PSD_ENC))
            self.units[key] = cell
        return self.units[key]

    def place(self, x, y, net=None, size=EMITTER, rotation=0):
        """A unit at (x, y) whose emitter joins `net` (None leaves it floating)."""
        cell = self.unit(*size)
        trans = kdb.Trans(rotation, False, kdb.Vector(x, y))
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        self.placed.append(cell.bbox().transformed(trans))
        if net is not None:
            self.nets.setdefault(net, []).append((x, y))

    def place_array(self, x, y, columns, rows, pitch, net):
        """Units as one array instance, `columns` x `rows` at `pitch`."""
        cell = self.unit(*EMITTER)
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(x, y)),
                                          kdb.Vector(pitch, 0), kdb.Vector(0, pitch),
                                          columns, rows))
        for col in range(columns):
            for row in range(rows):
                self.placed.append(cell.bbox().moved(x + col * pitch, y + row * pitch))
                self.nets.setdefault(net, []).append((x + col * pitch, y + row * pitch))

    def tile(self, x0=0, y0=0, moves=None, nets=None):
        """The 3 x 3 tile; `moves` shifts single units, `nets` reroutes them."""
        moves = moves or {}
        nets = nets or {}
        for (col, row), net in sorted(TILE.items()):
            dx, dy = moves.get((col, row), (0, 0))
            self.place(x0 + col * PITCH + dx, y0 + row * PITCH + dy, nets.get((col, row), net))

    # routes and rings

    def route(self, extra_labels=None):
        """Every net from its emitters up to its own metal, then to a labelled trunk."""
        extra_labels = extra_labels or {}
        top_y = max(box.top for box in self.placed)
        for net, points in sorted(self.nets.items()):
            level = LEVELS[net]
            metal = tech.METALS[level]
            trunk = top_y + TRUNK_GAP + level * TRUNK_STEP
            xs = []
            for x, y in points:
                for index in range(level):
                    self.square(tech.VIAS[index], x, y, VIA)
                    self.square(tech.METALS[index + 1], x, y, PAD)
                jog = x + JOG[level]
                self.box(metal, x - WIRE // 2, y - WIRE // 2, jog + WIRE // 2, y + WIRE // 2)
                self.box(metal, jog - WIRE // 2, y - WIRE // 2, jog + WIRE // 2,
                         trunk + WIRE // 2)
                xs.append(jog)
            self.box(metal, min(xs) - WIRE // 2, trunk - WIRE // 2, max(xs) + WIRE // 2,
                     trunk + WIRE // 2)
            for name in [net] + extra_labels.get(net, []):
                self.label(name, metal, min(xs), trunk)

    def label(self, name, metal, x, y):
        index = self.layout.layer(metal[0], tech.TEXT_DATATYPE)
        self.top.shapes(index).insert(kdb.Text(name, kdb.Trans(kdb.Vector(x, y))))

    def array_box(self, boxes=None):
        array = kdb.Box()
        for box in boxes if boxes is not None else self.placed:
            array += box
        return array

    def ring(self, inner=None, width=RING_WIDTH, psd=True):
        """Closed Activ loop around `inner` (default: every unit placed so far), pSD over it."""
        inner = inner if inner is not None else self.array_box().enlarged(RING_GAP, RING_GAP)
        outer = inner.enlarged(width, width)
        loop = kdb.Region(outer) - kdb.Region(inner)
        self.top.shapes(self.layer(tech.ACTIV)).insert(loop)
        if psd:
            cover = kdb.Region(outer.enlarged(PSD_ENC, PSD_ENC)) - kdb.Region(
                inner.enlarged(-PSD_ENC, -PSD_ENC))
            self.top.shapes(self.layer(tech.PSD)).insert(cover)
        return inner, outer

    def ring_of_bars(self, gap=0):
        """The loop drawn as four abutting bars; `gap` opens the right bar at its top end."""
        inner = self.array_box().enlarged(RING_GAP, RING_GAP)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        self.box(tech.ACTIV, outer.left, outer.bottom, outer.right, inner.bottom)
        self.box(tech.ACTIV, outer.left, inner.top, outer.right, outer.top)
        self.box(tech.ACTIV, outer.left, inner.bottom, inner.left, inner.top)
        self.box(tech.ACTIV, inner.right, inner.bottom, outer.right, inner.top - gap)
        self.top.shapes(self.layer(tech.PSD)).insert(
            kdb.Region(outer.enlarged(PSD_ENC, PSD_ENC))
            - kdb.Region(inner.enlarged(-PSD_ENC, -PSD_ENC)))
        return inner, outer

    # resistor block

    def resistor(self, width):
        """rhigh unit cell: body on PolyRes, a GatPoly head at each end with Cont and Metal1."""
        name = "rhigh" if width == RES_WIDTH else f"rhigh_w{width}"
        cell = self.layout.cell(name)
        if cell is not None:
            return cell
        cell = self.layout.create_cell(name)
        self.box(tech.POLYRES, 0, 0, width, RES_LENGTH, cell)
        for low, high in ((-HEAD, 0), (RES_LENGTH, RES_LENGTH + HEAD)):
            self.box(tech.GATPOLY, 0, low, width, high, cell)
            self.box(tech.CONT, CONT_ENC, low + CONT_ENC, width - CONT_ENC, high - CONT_ENC, cell)
            self.box(tech.METAL1, M1_INSET, low + M1_INSET, width - M1_INSET, high - M1_INSET,
                     cell)
        return cell

    def resistors(self, x0=0, y0=0, moves=None, widths=None, links=LINKS, labels=None,
                  straps=None, to_vss=TO_VSS):
        """The row of ROW with its body bottoms at y0; `moves` shifts units by slot,
        `widths` narrows them, `labels` renames a link's label (None drops it) and
        `straps` lists the dummy heads strapped to the ring (default: all)."""
        moves = moves or {}
        widths = widths or {}
        labels = labels or {}
        straps = straps if straps is not None else [(slot, side) for slot, role in enumerate(ROW)
                                                    if role == "dummy"
                                                    for side in ("bottom", "top")]

        # units and their heads: Metal1 box of each side, by slot
        heads = {}
        for slot in range(len(ROW)):
            dx, dy = moves.get(slot, (0, 0))
            width = widths.get(slot, RES_WIDTH)
            x, y = x0 + slot * RES_PITCH + dx, y0 + dy
            self.top.insert(kdb.CellInstArray(self.resistor(width).cell_index(),
                                              kdb.Trans(kdb.Vector(x, y))))
            heads[slot, "bottom"] = (x + width // 2, y - HEAD + M1_INSET, y - M1_INSET)
            heads[slot, "top"] = (x + width // 2, y + RES_LENGTH + M1_INSET,
                                  y + RES_LENGTH + HEAD - M1_INSET)

        # Metal1 tie ring, labelled VSS on its left side
        reach, side_gap, width = RES_RING
        inner = kdb.Box(x0 - side_gap, y0 - reach,
                        x0 + (len(ROW) - 1) * RES_PITCH + RES_WIDTH + side_gap,
                        y0 + RES_LENGTH + reach)
        outer = inner.enlarged(width, width)
        self.top.shapes(self.layer(tech.METAL1)).insert(kdb.Region(outer) - kdb.Region(inner))
        self.label("VSS", tech.METAL1, outer.left + width // 2, outer.center().y)

        # links: a Metal1 stub from each head to its track, a via, a Metal2 line along it
        for side, track, slots, label in links:
            y = (y0 - RES_TRACKS[track] if side == "bottom"
                 else y0 + RES_LENGTH + RES_TRACKS[track])
            xs = []
            for slot in slots:
                x, low, high = heads[slot, side]
                self.box(tech.METAL1, x - WIRE // 2, min(low, y - PAD // 2), x + WIRE // 2,
                         max(high, y + PAD // 2))
                self.square(tech.VIA1, x, y, VIA)
                self.square(tech.METAL2, x, y, PAD)
                xs.append(x)
            self.box(tech.METAL2, min(xs) - WIRE // 2, y - WIRE // 2, max(xs) + WIRE // 2,
                     y + WIRE // 2)
            name = labels.get(label, label)
            if name is not None:
                self.label(name, tech.METAL2, (min(xs) + max(xs)) // 2, y)

        # dummy heads strapped sideways to the ring, the last R2 head down to it
        for slot, side in straps:
            x, low, high = heads[slot, side]
            if slot < len(ROW) // 2:
                self.box(tech.METAL1, inner.left - RES_MERGE, low, x, high)
            else:
                self.box(tech.METAL1, x, low, inner.right + RES_MERGE, high)
        if to_vss is not None:
            x, low, high = heads[to_vss, "bottom"]
            self.box(tech.METAL1, x - WIRE // 2, inner.bottom - RES_MERGE, x + WIRE // 2, high)

    def write(self, folder, name):
        self.layout.write(str(Path(folder) / f"{name}.gds"))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# body bottom of the resistor row below a tile, clear of the tile's guard ring
CORE_BLOCK = (-3000, -25000)


def tile_case(folder, name, moves=None, nets=None, extra_labels=None, block=False):
    """The tile, routed and ringed; `block` adds the good resistor row below it."""
    case = Case()
    case.tile(moves=moves, nets=nets)
    case.route(extra_labels)
    case.ring()
    if block:
        case.resistors(*CORE_BLOCK)
    case.write(folder, name)


def centroid_cases(folder):
    tile_case(folder, "tile_good")

    # Q1 moved by 1 and 2 dbu; one of four Q2 units moved by 4 and 8 dbu, so that
    # Q2's centroid moves by 1 and 2 dbu
    tile_case(folder, "q1_off_1dbu", moves={(1, 1): (1, 0)})
    tile_case(folder, "q1_off_2dbu", moves={(1, 1): (2, 0)})
    tile_case(folder, "q2_off_1dbu", moves={(1, 2): (0, 4)})
    tile_case(folder, "q2_off_2dbu", moves={(1, 2): (0, 8)})

    # 1 dbu in x and in y: sqrt(2) dbu apart, past the tolerance
    tile_case(folder, "q1_off_diagonal", moves={(1, 1): (1, 1)})

    # emitter nets
    tile_case(folder, "emitter_unlabelled", nets={(2, 2): None})
    tile_case(folder, "emitter_on_c1", nets={(2, 2): "C1"})
    tile_case(folder, "emitter_two_labels", extra_labels={"E": ["VSS"]})
    tile_case(folder, "no_q1", nets={(1, 1): "VSS"})
    tile_case(folder, "no_q2", nets={position: "VSS" for position, net in TILE.items()
                                     if net == "E2"})

    # off units as one 2 x 2 array instance, Q1 turned by 90 degrees about its centre
    case = Case()
    for (col, row), net in sorted(TILE.items()):
        if net == "E2":
            case.place(col * PITCH, row * PITCH, net)
    case.place(PITCH, PITCH, "E", rotation=1)
    case.place_array(0, 0, 2, 2, 2 * PITCH, "VSS")
    case.route()
    case.ring()
    case.write(folder, "tile_arrayed")

    # Q1 of three windows of unequal area, Q2 of one:
    #   A  100 x 200 at (0, 0)          area 20000
    #   B  200 x 200 at (10000, 0)      area 40000
    #   C  100 x 100 at (0, 20000)      area 10000
    # x = 10000 * 40000 / 70000 = 40000 / 7 dbu, y = 20000 * 10000 / 70000 = 20000 / 7 dbu
    case = Case()
    case.place(0, 0, "E", (100, 200))
    case.place(10000, 0, "E", (200, 200))
    case.place(0, 20000, "E", (100, 100))
    case.place(10000, 20000, "E2", (300, 300))
    case.route()
    case.ring()
    case.write(folder, "three_windows")

    # no emitter at all, only a ring
    case = Case()
    case.ring(kdb.Box(0, 0, 10000, 10000))
    case.write(folder, "no_emitter")


def ring_cases(folder):
    # drawn as four bars: abutting, then opened by 1 dbu
    for name, gap in (("ring_bars_closed", 0), ("ring_gap_1dbu", 1)):
        case = Case()
        case.tile()
        case.route()
        case.ring_of_bars(gap)
        case.write(folder, name)

    # an off unit beyond the ring
    case = Case()
    case.tile()
    inner = case.array_box().enlarged(RING_GAP, RING_GAP)
    case.place(4 * PITCH, PITCH, "VSS")
    case.route()
    case.ring(inner)
    case.write(folder, "ring_device_outside")

    # a closed loop with a wide right side and a bay open to the right: the off
    # unit in the bay lies within the loop's box but outside its hole
    case = Case()
    case.tile()
    inner = case.array_box().enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    outer.right += 2 * PITCH
    bay = kdb.Box(inner.right + PITCH // 2, PITCH // 2, outer.right, 3 * PITCH // 2)
    case.place(bay.center().x + PITCH // 4, PITCH, "VSS")
    loop = kdb.Region(outer) - kdb.Region(inner) - kdb.Region(bay)
    case.top.shapes(case.layer(tech.ACTIV)).insert(loop)
    case.top.shapes(case.layer(tech.PSD)).insert(loop.sized(PSD_ENC))
    case.route()
    case.write(folder, "ring_device_in_bay")

    # two loops, one inside the other
    case = Case()
    case.tile()
    case.route()
    inner, outer = case.ring()
    case.ring(outer.enlarged(2 * RING_GAP, 2 * RING_GAP))
    case.write(folder, "two_rings")

    # a bar between the first and second column splits the hole in two
    case = Case()
    case.tile()
    case.route()
    inner, outer = case.ring()
    middle = PITCH // 2
    case.box(tech.ACTIV, middle - 200, inner.bottom, middle + 200, inner.top)
    case.box(tech.PSD, middle - 400, inner.bottom, middle + 400, inner.top)
    case.write(folder, "ring_two_holes")

    # Activ loop with pSD over its left half only
    case = Case()
    case.tile()
    case.route()
    inner, outer = case.ring(psd=False)
    case.box(tech.PSD, outer.left - PSD_ENC, outer.bottom - PSD_ENC, outer.center().x,
             outer.top + PSD_ENC)
    case.write(folder, "ring_no_psd")

    # no ring
    case = Case()
    case.tile()
    case.route()
    case.write(folder, "no_ring")


def resistor_case(folder, name, **options):
    case = Case()
    case.resistors(**options)
    case.write(folder, name)


def resistor_cases(folder):
    resistor_case(folder, "res_good")

    # one R1 unit of two moved by 200 and 202 nm in x, one R2 unit of four by 400
    # and 404 nm in y: the string's centroid moves by 100 and 101 nm
    resistor_case(folder, "res_r1_off_100", moves={2: (200, 0)})
    resistor_case(folder, "res_r1_off_101", moves={2: (202, 0)})
    resistor_case(folder, "res_r2_off_100", moves={3: (0, 400)})
    resistor_case(folder, "res_r2_off_101", moves={3: (0, 404)})

    # (120, 160) nm moves R1's centroid by (60, 80), so exactly 100 nm; (122, 162)
    # by (61, 81), so 101.4 nm
    resistor_case(folder, "res_r1_off_diagonal_100", moves={2: (120, 160)})
    resistor_case(folder, "res_r1_off_diagonal_101", moves={2: (122, 162)})

    # R1 unit at slot 5 half as wide (1000 nm)
    resistor_case(folder, "res_unequal_area", widths={5: 1000})

    # the right dummy's top head left unstrapped, on a net of its own
    resistor_case(folder, "res_unlabelled", straps=[(0, "bottom"), (0, "top"), (7, "bottom")])

    # R2 broken between slots 3 and 4
    resistor_case(folder, "res_broken_chain", links=[link for link in LINKS
                                                     if link[2] != (3, 4)])

    # the right dummy's top head on the R2 link of slots 4 and 6
    links = [link for link in LINKS if link[2] != (4, 6)] + [("top", 2, (4, 6, 7), None)]
    resistor_case(folder, "res_branch", links=links,
                  straps=[(0, "bottom"), (0, "top"), (7, "bottom")])

    # the R1 link between slots 2 and 5 labelled C1
    resistor_case(folder, "res_r1_on_c1",
                  links=[link if link[2] != (2, 5) else ("top", 0, (2, 5), "C1")
                         for link in LINKS])

    # R2 not dropped to VSS
    resistor_case(folder, "res_no_vss_end", to_vss=None)

    # labels: E2 left out, E2 written on the E link too
    resistor_case(folder, "res_no_e2", labels={"E2": None})
    case = Case()
    case.resistors()
    case.label("E2", tech.METAL2, 9000, -RES_TRACKS[1])
    case.write(folder, "res_two_labels")

    # E2 written on the R1 link between slots 2 and 5 as well, so on two nets
    case = Case()
    case.resistors()
    case.label("E2", tech.METAL2, 10500, RES_LENGTH + RES_TRACKS[0])
    case.write(folder, "res_e2_twice")

    # the top GatPoly head of the R1 unit at slot 5 missing
    case = Case()
    case.resistors(widths={5: 1000})
    shapes = case.layout.cell("rhigh_w1000").shapes(case.layer(tech.GATPOLY))
    shapes.erase(next(shape for shape in shapes.each() if shape.bbox().bottom > 0))
    case.write(folder, "res_open_head")

    # the whole core: tile and resistor row, good and with Q1 moved by 2 dbu
    tile_case(folder, "core_good", block=True)
    tile_case(folder, "core_q1_off_2dbu", moves={(1, 1): (2, 0)}, block=True)


def file_cases(folder):
    folder = Path(folder)
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(b"uvlo_core is not drawn here\n" * 8)

    # a HEADER record, then noise
    (folder / "truncated.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)

    # a library without cells
    layout = kdb.Layout()
    layout.dbu = DBU
    layout.write(str(folder / "no_cell.gds"))

    # two top cells: a good core, and a spare
    case = Case("uvlo_core")
    case.tile()
    case.route()
    case.ring()
    case.resistors(*CORE_BLOCK)
    other = case.layout.create_cell("spare")
    other.shapes(case.layer(tech.ACTIV)).insert(kdb.Box(0, 0, 1000, 1000))
    case.write(folder, "two_tops")


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: make_cases.py FOLDER")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    centroid_cases(folder)
    ring_cases(folder)
    resistor_cases(folder)
    file_cases(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
