# ------------------------------------------------------------------------------
# make_cases.py    Hand-made GDS cases for the geometry proofs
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

# every emitter net on its own metal, so that routes never cross on one layer
LEVELS = {"E": 1, "E2": 2, "VSS": 3, "C1": 4}
JOG    = {1: 800, 2: 1600, 3: 2400, 4: 3200}

# a 3 x 3 tile: Q1 in the middle, Q2 at the edges, off units in the corners
TILE = {(1, 1): "E",
        (1, 0): "E2", (0, 1): "E2", (2, 1): "E2", (1, 2): "E2",
        (0, 0): "VSS", (2, 0): "VSS", (0, 2): "VSS", (2, 2): "VSS"}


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

    def write(self, folder, name):
        self.layout.write(str(Path(folder) / f"{name}.gds"))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def tile_case(folder, name, moves=None, nets=None, extra_labels=None):
    case = Case()
    case.tile(moves=moves, nets=nets)
    case.route(extra_labels)
    case.ring()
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

    # two top cells, each a good tile
    case = Case("uvlo_core")
    case.tile()
    case.route()
    case.ring()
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
    file_cases(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
