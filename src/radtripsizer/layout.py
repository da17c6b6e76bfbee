# ------------------------------------------------------------------------------
# layout.py    Layout of the core cell from the sizing record
# ------------------------------------------------------------------------------
import datetime
import json
import math
import subprocess
from fractions import Fraction
from pathlib import Path

import gdstk

from radtripsizer import kit, tech
from radtripsizer.record import q2_devices, validate

NPN_CELL  = "npn13G2"
RES_CELL  = "rhigh"
PCELLS    = Path(__file__).parent / "klayout" / "pcells.py"
LOG_TAIL  = 5
TIMESTAMP = datetime.datetime(2000, 1, 1)        # fixed, so equal records give equal files

# side columns of the resistor block, from the units outward: series links
# between rows, then the string ends
COLUMNS = {"left": ("r1", "r2", "E2", "E"), "right": ("r1", "r2", "E")}


class LayoutError(Exception):
    """The PCells could not be drawn, or were not what the generator expects."""


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# tile patterns, rows listed from the bottom: C is Q1, Q is Q2, d a dummy
TILES = {
    4: ("dQd",
        "QCQ",
        "dQd"),
    8: ("QQQ",
        "QCQ",
        "QQQ"),
}
ROLES      = {"C": "q1", "Q": "q2", "d": "dummy"}
ROLE_ORDER = ("q1", "q2", "ql", "dummy")

# centre row of an odd K of Q2 devices, by slot offset from the grid centre:
# the Q1 offsets sum to zero, and so do the Q2 offsets
CENTRE_ROW = {-3: "q1", -2: "q2", -1: "q2", 0: "dummy", 1: "q1", 2: "q1", 3: "q2"}


def _nm(um):
    return int(round(um * 1000))


def npn_width(nx):
    """Outline width of an npn13G2 of Nx emitters, um."""
    return tech.snap(tech.NPN_OUTLINE[0] + (nx - 1) * tech.NPN_FINGER)


def _split(total, parts):
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def _tile_grid(n, k):
    """Rows of (role, nx, x) from the bottom, x in nm from the left of the grid."""
    side = math.isqrt(k)
    unit = _nm(tech.NPN_OUTLINE[0])
    rows = []
    for row in range(3 * side):
        pattern = TILES[n][row % 3]
        rows.append([(ROLES[pattern[col % 3]], 1, col * unit) for col in range(3 * side)])
    return rows, [("dummy", 1, col * unit) for col in range(3 * side)], 3 * side * unit


def _device_shape(n, k):
    """Rows and columns of device slots: enough pairs, and the outline nearest a square."""
    slot = _nm(npn_width(n))
    height = _nm(tech.NPN_OUTLINE[1])
    best = None
    for rows in range(1, 2 * k + 2):
        for cols in range(1, 2 * k + 8):
            if k % 2:
                if rows % 2 == 0 or cols % 2 == 0 or cols < len(CENTRE_ROW):
                    continue
                if (rows * cols - len(CENTRE_ROW)) // 2 < k - 3:
                    continue
            elif (rows + cols) % 2 or (rows * cols) // 2 < k:
                continue
            key = (max(cols * slot, rows * height), rows * cols, rows)
            if best is None or key < best[0]:
                best = (key, rows, cols)
    return best[1], best[2]


def _device_roles(rows, cols, k, slot, height):
    """Role of every slot, point-symmetric in pairs about the grid centre."""
    roles = {}
    if k % 2:
        for offset, role in CENTRE_ROW.items():
            roles[rows // 2, cols // 2 + offset] = role

    # pairs of slots that a half turn about the centre exchanges, nearest first
    def distance(place):
        row, col = place
        return ((2 * col - cols + 1) * slot) ** 2 + ((2 * row - rows + 1) * height) ** 2

    pairs = []
    for row in range(rows):
        for col in range(cols):
            place, mirror = (row, col), (rows - 1 - row, cols - 1 - col)
            if place in roles or place > mirror:
                continue
            if place == mirror:
                roles[place] = "dummy"
                continue
            pairs.append((place, mirror))
    pairs.sort(key=lambda pair: (distance(pair[0]), pair[0]))

    # checkerboard: Q1 pairs on one parity and Q2 pairs on the other where the
    # counts allow; the parity that keeps the active slots nearest the centre wins
    quota = (k - 3 * (k % 2)) // 2
    best = None
    for parity in (0, 1):
        chosen, left = {}, []
        counts = {"q1": 0, "q2": 0}
        for pair in pairs:
            role = "q1" if sum(pair[0]) % 2 == parity else "q2"
            if counts[role] < quota:
                chosen[pair] = role
                counts[role] += 1
            else:
                left.append(pair)
        for pair in left:
            role = "q1" if counts["q1"] < quota else "q2" if counts["q2"] < quota else None
            if role:
                chosen[pair] = role
                counts[role] += 1
        score = sum(distance(pair[0]) for pair in chosen)
        if best is None or score < best[0]:
            best = (score, chosen)

    for pair in pairs:
        role = best[1].get(pair, "dummy")
        roles[pair[0]] = roles[pair[1]] = role
    return roles


def _device_grid(n, k):
    """Rows of (role, nx, x): a Q2 device fills its slot, a Q1 unit sits centred in it."""
    rows, cols = _device_shape(n, k)
    slot = _nm(npn_width(n))
    unit = _nm(tech.NPN_OUTLINE[0])
    roles = _device_roles(rows, cols, k, slot, _nm(tech.NPN_OUTLINE[1]))
    grid = []
    for row in range(rows):
        items = []
        for col in range(cols):
            role = roles[row, col]
            if role == "q1":
                items.append(("q1", 1, col * slot + (slot - unit) // 2))
            else:
                items.append((role, n, col * slot))
        grid.append(items)
    return grid, [("dummy", n, col * slot) for col in range(cols)], cols * slot


def _off_bands(off_units, width, nx):
    """Rows of QL of Nx = nx below and above the grid, nearest the grid first on each side."""
    if off_units == 0:
        return [], []
    slot = _nm(npn_width(nx))
    per_row = width // slot
    count = -(-off_units // per_row)
    lead = (width - per_row * slot) // 2

    # bands alternate below and above, so the larger counts of the split sit nearest the grid
    below, above = [], []
    for index, devices in enumerate(_split(off_units, count)):
        start = (per_row - devices) // 2
        row = [("ql" if start <= place < start + devices else "dummy", nx, lead + place * slot)
               for place in range(per_row)]
        (below if index % 2 == 0 else above).append(row)
    return below[::-1], above


def array_plan(record):
    """Every npn13G2 of the core: role, Nx and outline corner, plus the empty gaps."""
    validate(record)
    array = record["array"]
    n, k, off = array["n"], array["k"], array["off_units"]
    off_nx = array.get("off_nx", array["nx"])
    if array["layout"] == "tiles":
        grid, ring, width = _tile_grid(n, k)
    else:
        grid, ring, width = _device_grid(n, k)
    below, above = _off_bands(off, width, off_nx)

    # a ring of dummy units around the grid and its bands
    unit = _nm(tech.NPN_OUTLINE[0])
    height = _nm(tech.NPN_OUTLINE[1])
    rows = [ring] + below + grid + above + [ring]
    total = width + 2 * unit
    placements, gaps = [], []
    for index, items in enumerate(rows):
        y = index * height
        row = [("dummy", 1, 0)] + [(role, nx, unit + x) for role, nx, x in items]
        row.append(("dummy", 1, unit + width))
        edge = 0
        for role, nx, x in row:
            if x > edge:
                gaps.append((edge / 1000, y / 1000, x / 1000, (y + height) / 1000))
            elif x < edge:
                raise LayoutError(f"array: devices overlap in row {index}")
            placements.append({"role": role, "nx": nx, "x": x / 1000, "y": y / 1000,
                               "row": index})
            edge = x + _nm(npn_width(nx))
        if edge != total:
            raise LayoutError(f"array: row {index} is {edge} nm wide, not {total}")

    counts = {role: sum(1 for p in placements if p["role"] == role) for role in ROLE_ORDER}
    q2, _ = q2_devices(array["layout"], n, k)
    if counts["q1"] != k or counts["q2"] != q2 or counts["ql"] != off:
        raise LayoutError(f"array: {counts} do not follow K = {k}, N = {n}")
    wrong = sorted({p["nx"] for p in placements if p["role"] == "ql"} - {off_nx})
    if wrong:
        raise LayoutError(f"array: off devices of Nx = {wrong}, not {off_nx}")
    plan = {"layout": array["layout"], "width": total / 1000,
            "height": len(rows) * height / 1000, "rows": len(rows),
            "placements": placements, "gaps": gaps, "counts": counts}
    first, second = emitter_centroid(plan, "q1"), emitter_centroid(plan, "q2")
    if first != second:
        raise LayoutError(f"array: Q1 centroid {first} differs from Q2 centroid {second}")
    return plan


def emitters(placement):
    """Centres of a placement's emitter windows, in nm from the array corner."""
    x = _nm(placement["x"] + tech.NPN_EMITTER[0])
    y = _nm(placement["y"] + tech.NPN_EMITTER[1])
    pitch = _nm(tech.NPN_FINGER)
    return [(x + index * pitch, y) for index in range(placement["nx"])]


def emitter_centroid(plan, role):
    """Mean emitter window centre of one role, as exact fractions of a nm."""
    points = [point for p in plan["placements"] if p["role"] == role for point in emitters(p)]
    return (Fraction(sum(x for x, _ in points), len(points)),
            Fraction(sum(y for _, y in points), len(points)))


def array_box(record):
    """Outer box of the array's guard ring from tech values alone, without KLayout."""
    plan = array_plan(record)
    margin = 2 * (tech.GUARD_GAP + tech.TIE_WIDTH)
    width = tech.snap(plan["width"] + margin)
    height = tech.snap(plan["height"] + margin)
    return {"width_um": width, "height_um": height, "area_um2": round(width * height, 4)}


def _interleave(first, second):
    """Slots of a row with `first` units of R1 spread evenly among `second` of R2."""
    slots = first + second
    chosen = {math.floor((index + 0.5) * slots / first) for index in range(first)} if first else set()
    return ["r1" if slot in chosen else "r2" for slot in range(slots)]


def _palindrome(first, second):
    """A row that reads the same from either end: halves interleaved, the odd unit centred."""
    if first % 2 and second % 2:
        raise LayoutError(f"a row of {first} R1 and {second} R2 units has no centre for both")
    half = _interleave(first // 2, second // 2)
    middle = ["r1"] if first % 2 else ["r2"] if second % 2 else []
    return half + middle + half[::-1]


def _share(count, rows):
    """Units in each row: rows that a half turn exchanges get equal shares."""
    base, extra = divmod(count, rows)
    shares = [base] * rows
    if extra % 2:
        shares[rows // 2] += 1
        extra -= 1
    for pair in range(extra // 2):
        shares[pair] += 1
        shares[rows - 1 - pair] += 1
    return shares


def strings_placeable(r1, r2):
    """Whether R1 and R2 of these counts can share one centroid in the rows.

    A unit left without a partner under the half turn must sit at the centre,
    so at most one string may have an odd count.
    """
    return not (r1 % 2 and r2 % 2)


def _row_slots(r1, r2, rows):
    """Slots a row for `rows` rows that a half turn maps onto themselves, or None.

    An odd string needs a centre slot, so both the row count and the row length
    must then be odd. Fill units come in pairs at the row ends.
    """
    if not strings_placeable(r1, r2) or (rows % 2 == 0 and (r1 + r2) % 2):
        return None
    slots = -(-(r1 + r2) // rows)
    while (rows * slots - r1 - r2) % 2:
        slots += 1
    return slots


def _string_rows(r1, r2, rows, slots):
    """Rows of R1, R2 and fill units, top row first, unchanged by a half turn."""
    first = _share(r1, rows)
    fill = _share(rows * slots - r1 - r2, rows)
    plan = []
    for row in range(rows):
        mirror = rows - 1 - row
        second = slots - first[row] - fill[row]
        if first[row] < 1 or second < 1:
            raise LayoutError(f"resistor row {row} of {rows} holds {first[row]} R1 and "
                              f"{second} R2 units, not both strings")
        if row == mirror:
            ends = ["dummy"] * (fill[row] // 2)
            plan.append(ends + _palindrome(first[row], second) + ends)
        elif row < mirror:
            plan.append(["dummy"] * fill[row] + _interleave(first[row], second))
        else:
            plan.append(plan[mirror][::-1])
    return plan


def string_centroid(plan, string):
    """Mean (slot, row) of a string's units, as exact fractions of the pitches."""
    places = [(position, row) for row, slots in enumerate(plan)
              for position, role in enumerate(slots) if role == string]
    return (Fraction(sum(p for p, _ in places), len(places)),
            Fraction(sum(r for _, r in places), len(places)))


def _resistor_extent(record, row_units, rows):
    pitch = record["resistor_unit"]["w_um"] + tech.RES_GAP
    columns = (len(COLUMNS["left"]) + len(COLUMNS["right"]) - 2) * tech.RES_COLUMN_PITCH
    margin = tech.RES_SIDE + tech.WIRE + tech.RES_RING_GAP + tech.TIE_WIDTH
    width = (row_units + 2) * pitch + 2 * margin + columns
    height = rows * _row_pitch(record) + 2 * (tech.RES_RING_GAP + tech.TIE_WIDTH)
    return width, height


def _row_pitch(record):
    return tech.snap(record["resistor_unit"]["l_um"] + 2 * (tech.RES_TRACK_2 + tech.WIRE / 2)
                     + tech.RES_ROW_GAP)


def resistor_plan(record):
    """Rows of rhigh units, top row first: R1 and R2 on one centroid, a dummy at each end."""
    validate(record)
    r1 = record["r1"]["units"]
    r2 = record["r2"]["units"]
    box = array_box(record)
    array_width, array_height = box["width_um"], box["height_um"]

    # every row holds both strings, so a string never skips a row
    best = None
    for rows in range(1, min(r1, r2) + 1):
        slots = _row_slots(r1, r2, rows)
        if slots is None:
            continue
        width, height = _resistor_extent(record, slots, rows)
        area = max(width, array_width + 5 * tech.SPINE_PITCH) * (array_height + height)
        if best is None or area < best[0] - 1e-6:
            best = (area, rows, slots)
    if best is None:
        raise LayoutError(f"R1 of {r1} and R2 of {r2} units are both odd, so no half turn "
                          f"maps the strings onto themselves")

    plan = [["dummy"] + row + ["dummy"] for row in _string_rows(r1, r2, best[1], best[2])]
    first, second = string_centroid(plan, "r1"), string_centroid(plan, "r2")
    if first != second:
        raise LayoutError(f"resistors: R1 centroid {first} differs from R2 centroid {second}")
    return plan


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def npn_name(nx):
    return NPN_CELL if nx == 1 else f"{NPN_CELL}_nx{nx}"


def draw_pcells(record, work_dir, nxs=(1,)):
    """Draw each distinct PCell once with KLayout; returns the GDS path."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    output = work_dir / "pcells.gds"
    if output.exists():
        output.unlink()

    unit = record["resistor_unit"]
    cells = [{"name": npn_name(nx), "pcell": tech.NPN_PCELL, "params": {"Nx": str(nx)}}
             for nx in sorted(set(nxs))]
    cells.append({"name": RES_CELL, "pcell": tech.RES_PCELL,
                  "params": {"w": _um(unit["w_um"]), "l": _um(unit["l_um"]), "b": "0"}})
    job = {
        "library": tech.PCELL_LIBRARY,
        "output":  str(output.resolve()),
        "cells":   cells,
    }
    job_path = work_dir / "pcells.json"
    job_path.write_text(json.dumps(job, indent=2) + "\n")

    command = ["klayout", "-zz", "-r", str(PCELLS), "-rd", f"job={job_path.resolve()}"]
    try:
        run = subprocess.run(command, cwd=work_dir, env=klayout_environment(work_dir),
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise LayoutError("klayout is not on PATH") from None
    log = run.stdout + run.stderr
    (work_dir / "pcells.log").write_text(log)
    if run.returncode != 0 or not output.exists():
        tail = " | ".join(line.strip() for line in log.strip().splitlines()[-LOG_TAIL:])
        raise LayoutError(f"klayout could not draw the PCells (exit {run.returncode}); "
                          f"see {work_dir / 'pcells.log'}: {tail or 'no output'}")
    return output


def klayout_environment(work_dir):
    """Environment of one klayout run, with a temporary folder inside its run folder."""
    # The kit's PCell library writes each preprocessed module to a fixed name in
    # the temporary folder and deletes it after import, so runs that share one
    # folder can delete each other's file.
    temporary = Path(work_dir).resolve() / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    env = kit.environment()
    env["KLAYOUT_PATH"] = str(kit.klayout_path())
    for name in ("TMPDIR", "TEMP", "TMP"):
        env[name] = str(temporary)
    return env


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def _shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def _holding(cell, layer, point):
    for polygon in _shapes(cell, layer):
        if gdstk.inside([point], [polygon])[0]:
            return _box(polygon)
    raise LayoutError(f"{cell.name}: no shape on {layer} under {point}")


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def npn_geometry(cell, nx=1):
    """Outline, terminals and substrate ring of an npn13G2 of `nx` emitters, as drawn."""
    outline = _box(cell)
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    if abs(width - npn_width(nx)) > 1e-3 or abs(height - tech.NPN_OUTLINE[1]) > 1e-3:
        raise LayoutError(f"{cell.name}: outline {width:.3f} x {height:.3f} um, "
                          f"not {npn_width(nx)} x {tech.NPN_OUTLINE[1]} for Nx = {nx}")

    # emitter windows where the floorplan puts them, in one row at the finger pitch
    windows = sorted(_box(p) for p in _shapes(cell, tech.EMWIND))
    centres = [((w[0] + w[2]) / 2, (w[1] + w[3]) / 2) for w in windows]
    expected = [(outline[0] + tech.NPN_EMITTER[0] + index * tech.NPN_FINGER,
                 outline[1] + tech.NPN_EMITTER[1]) for index in range(nx)]
    if len(centres) != nx or any(abs(a - c) > 1e-3 or abs(b - d) > 1e-3
                                 for (a, b), (c, d) in zip(centres, expected)):
        raise LayoutError(f"{cell.name}: emitter windows at {centres}, not {expected}")

    labels = {label.text: label.origin for label in cell.labels
              if (label.layer, label.texttype) == tech.TEXT}
    for name in ("C", "B", "E"):
        if name not in labels:
            raise LayoutError(f"{cell.name}: no terminal label {name}")

    # the substrate ring is the largest Activ shape; its hole is what the outer box loses
    ring = max(_shapes(cell, tech.ACTIV), key=lambda p: p.area())
    outer = _box(ring)
    rect = gdstk.rectangle(outer[:2], outer[2:])
    holes = [_box(p) for p in gdstk.boolean(rect, ring, "not")]
    holes = [h for h in holes if h[0] > outer[0] and h[2] < outer[2]]
    if len(holes) != 1:
        raise LayoutError(f"{cell.name}: substrate ring is not one closed loop")

    return {
        "nx":         nx,
        "outline":    outline,
        "collector":  _holding(cell, tech.METAL1, labels["C"]),
        "base":       _holding(cell, tech.METAL1, labels["B"]),
        "emitter_m1": _union([_holding(cell, tech.METAL1, centre) for centre in centres]),
        "emitter":    _holding(cell, tech.METAL2, labels["E"]),
        "ring_outer": outer,
        "ring_inner": holes[0],
    }


def res_geometry(cell, record):
    """Body and contact heads of the rhigh unit."""
    bodies = _shapes(cell, tech.POLYRES)
    if len(bodies) != 1:
        raise LayoutError(f"{cell.name}: expected one resistor body, found {len(bodies)}")
    body = _box(bodies[0])
    unit = record["resistor_unit"]
    if abs(body[2] - body[0] - unit["w_um"]) > 1e-3 or abs(body[3] - body[1] - unit["l_um"]) > 1e-3:
        raise LayoutError(f"{cell.name}: body {body} is not {unit['w_um']} x {unit['l_um']} um")
    heads = sorted((_box(p) for p in _shapes(cell, tech.METAL1)), key=lambda b: b[1])
    if len(heads) != 2:
        raise LayoutError(f"{cell.name}: expected two contact heads, found {len(heads)}")
    return {"outline": _box(cell), "body": body, "bottom": heads[0], "top": heads[1]}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Canvas:
    """Shapes of the top cell, snapped to the grid."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = tech.snap(x), tech.snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def ring(self, layer, outer, inner):
        outer_rect = gdstk.rectangle(*_snapped(outer))
        inner_rect = gdstk.rectangle(*_snapped(inner))
        for polygon in gdstk.boolean(outer_rect, inner_rect, "not",
                                     layer=layer[0], datatype=layer[1]):
            self.cell.add(polygon)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2,
                  y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2,
                  max(y0, y1) + width / 2)

    def stack(self, x, y, low, high):
        """Vias from METALS[low] up to METALS[high], with a pad on every metal."""
        for level in range(low, high + 1):
            self.square(tech.METALS[level], x, y, tech.PAD)
        for level in range(low, high):
            self.square(tech.VIAS[level], x, y, tech.VIA_SIZE)

    def label(self, text, metal, x, y, half):
        """Port: a pin shape and its text."""
        layer, _ = metal
        self.rect((layer, tech.PIN_DATATYPE), x - half, y - half, x + half, y + half)
        self.name(text, metal, x, y)

    def name(self, text, metal, x, y):
        """Net name: text on the metal's text datatype alone."""
        self.cell.add(gdstk.Label(text, (tech.snap(x), tech.snap(y)), layer=metal[0],
                                  texttype=tech.TEXT_DATATYPE))


def _snapped(box):
    return (tech.snap(box[0]), tech.snap(box[1])), (tech.snap(box[2]), tech.snap(box[3]))


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _contact_loop(canvas, box):
    """One closed row of contacts along the centre line `box` of a ring."""
    x0, y0, x1, y1 = box
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
    for (ax, ay), (bx, by) in zip(corners, corners[1:]):
        last = (bx, by) == (x0, y0)
        length = math.hypot(bx - ax, by - ay)
        steps = max(1, math.floor(length / tech.TIE_CONT_PITCH + 1e-9))
        stop = steps - 1 if last else steps
        for step in range(1, stop + 1):
            canvas.square(tech.CONT, ax + (bx - ax) * step / steps, ay + (by - ay) * step / steps,
                          tech.CONT_SIZE)
    canvas.square(tech.CONT, x0, y0, tech.CONT_SIZE)


def tie_ring(canvas, inner):
    """Closed p+ substrate tie around `inner` (Activ box edge): Activ, pSD, Cont, Metal1."""
    outer = _grow(inner, tech.TIE_WIDTH)
    canvas.ring(tech.ACTIV, outer, inner)
    canvas.ring(tech.METAL1, outer, inner)
    canvas.ring(tech.PSD, _grow(outer, tech.TIE_PSD_ENC), _grow(inner, -tech.TIE_PSD_ENC))
    _contact_loop(canvas, _grow(inner, tech.TIE_WIDTH / 2))
    return outer


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def _unit_ties(canvas, unit, ox, oy):
    """Contacts on the unit's own substrate ring and Metal1 out to its outline."""
    outline = unit["outline"]
    ring_in = unit["ring_inner"]
    ring_out = unit["ring_outer"]
    canvas.ring(tech.METAL1, (ox + outline[0], oy + outline[1], ox + outline[2], oy + outline[3]),
                (ox + ring_in[0], oy + ring_in[1], ox + ring_in[2], oy + ring_in[3]))
    centre = ((ring_out[0] + ring_in[0]) / 2, (ring_out[1] + ring_in[1]) / 2,
              (ring_out[2] + ring_in[2]) / 2, (ring_out[3] + ring_in[3]) / 2)
    _contact_loop(canvas, (ox + centre[0], oy + centre[1], ox + centre[2], oy + centre[3]))


def _array_tracks(units):
    """Track heights above a row's bottom: collectors and VIN on Metal2, emitters on Metal3."""
    # every device of a row shares the tracks, so they clear the tallest collector
    # and the lowest base of every PCell drawn
    bottom = {nx: unit["outline"][1] for nx, unit in units.items()}
    collector = max(unit["collector"][3] - bottom[nx] for nx, unit in units.items())
    base = min(unit["base"][1] - bottom[nx] for nx, unit in units.items())
    first = units[min(units)]
    middle = (first["emitter"][1] + first["emitter"][3]) / 2 - bottom[min(units)]

    c1 = collector + tech.TERMINAL_CLEARANCE + tech.WIRE / 2
    offset = (tech.WIRE + tech.TRACK_GAP) / 2
    tracks = {"C1": tech.snap(c1), "C2": tech.snap(c1 + tech.WIRE + tech.TRACK_GAP),
              "VIN": tech.snap(base - tech.TERMINAL_CLEARANCE - tech.WIRE / 2),
              "E": tech.snap(middle - offset), "E2": tech.snap(middle + offset)}

    # each emitter strip must hold the via pads of both emitter tracks
    for nx, unit in units.items():
        low, high = unit["emitter"][1] - bottom[nx], unit["emitter"][3] - bottom[nx]
        if low > tracks["E"] - tech.PAD / 2 or high < tracks["E2"] + tech.PAD / 2:
            raise LayoutError(f"Nx = {nx}: emitter strip {low}..{high} um misses its tracks")
    return tracks


# terminal nets of each role: collector, base, emitter
NETS = {
    "q1": ("C1", "VIN", "E"),
    "q2": ("C2", "VIN", "E2"),
    "ql": ("C1", "VSS", "VSS"),
}


def _tie_terminals(canvas, unit, ox, oy, collector_too):
    """Base and emitter (and the collector too for a dummy) joined on Metal1 to the unit's tie."""
    collector, base, emitter = unit["collector"], unit["base"], unit["emitter_m1"]
    if collector_too:
        x0 = min(collector[0], base[0], emitter[0])
        x1 = max(collector[2], base[2], emitter[2])
        canvas.rect(tech.METAL1, ox + x0, oy + base[1], ox + x1, oy + collector[3])
    else:
        x0 = emitter[0]
        canvas.rect(tech.METAL1, ox + emitter[0], oy + base[1], ox + emitter[2], oy + emitter[3])
    middle = (emitter[1] + emitter[3]) / 2
    canvas.rect(tech.METAL1, ox + unit["ring_inner"][0] - tech.OVERLAP,
                oy + middle - tech.WIRE / 2, ox + x0, oy + middle + tech.WIRE / 2)


def draw_array(canvas, plan, cells, units):
    """Devices, ties, terminal stubs and gap fill; returns the outline and each row's tracks."""
    tracks = _array_tracks(units)
    row_nets = {}

    for placement in plan["placements"]:
        unit = units[placement["nx"]]
        role = placement["role"]
        outline = unit["outline"]
        ox = placement["x"] - outline[0]
        oy = placement["y"] - outline[1]
        canvas.cell.add(gdstk.Reference(cells[placement["nx"]], (ox, oy)))
        _unit_ties(canvas, unit, ox, oy)

        if role == "dummy":
            _tie_terminals(canvas, unit, ox, oy, collector_too=True)
            continue
        if role == "ql":
            _tie_terminals(canvas, unit, ox, oy, collector_too=False)

        net_c, net_b, net_e = NETS[role]
        used = row_nets.setdefault(placement["row"], {})
        collector, base, emitter = unit["collector"], unit["base"], unit["emitter"]
        cx = ox + (collector[0] + collector[2]) / 2
        bx = ox + (base[0] + base[2]) / 2
        ex = ox + (emitter[0] + emitter[2]) / 2
        stubs = []

        # collector stub on Metal1 up to its Metal2 track
        yc = placement["y"] + tracks[net_c]
        canvas.rect(tech.METAL1, cx - tech.WIRE_M1 / 2, oy + collector[1],
                    cx + tech.WIRE_M1 / 2, yc + tech.PAD / 2)
        canvas.stack(cx, yc, 0, 1)
        stubs.append((net_c, cx, yc))

        # base stub down to VIN, emitter pad straight up to its Metal3 track
        if net_b == "VIN":
            yb = placement["y"] + tracks["VIN"]
            canvas.rect(tech.METAL1, bx - tech.WIRE_M1 / 2, yb - tech.PAD / 2,
                        bx + tech.WIRE_M1 / 2, oy + base[3])
            canvas.stack(bx, yb, 0, 1)
            stubs.append(("VIN", bx, yb))
        if net_e in ("E", "E2"):
            ye = placement["y"] + tracks[net_e]
            canvas.stack(ex, ye, 1, 2)
            stubs.append((net_e, ex, ye))

        for net, x, y in stubs:
            start = used.get(net, (x, y))
            used[net] = (min(start[0], x), y)

    # gaps beside narrower devices: pSD and Metal1 across, so implant and tie metal run on
    for gap in plan["gaps"]:
        canvas.rect(tech.PSD, *gap)
        canvas.rect(tech.METAL1, *gap)

    return (0.0, 0.0, plan["width"], plan["height"]), row_nets


# ------------------------------------------------------------------------------
# Resistor strings
# ------------------------------------------------------------------------------

def _res_unit_x(left, pitch, row, position):
    """Left edge of the body of the unit at `position` in `row`."""
    return left + position * pitch


def _opposite(side):
    return "top" if side == "bottom" else "bottom"


def _string_order(plan, string):
    """(row, position) of each unit of a string in series order: rows alternate direction."""
    order = []
    for row, slots in enumerate(plan):
        found = [position for position, role in enumerate(slots) if role == string]
        order.extend((row, position) for position in (found if row % 2 == 0 else found[::-1]))
    return order


def draw_resistors(canvas, record, plan, res_cell, res, left, top):
    """Units, series links and dummy straps below `top`; returns the inner box and string ends."""
    w = record["resistor_unit"]["w_um"]
    pitch = w + tech.RES_GAP
    row_pitch = _row_pitch(record)
    body = res["body"]
    track_offset = {"r1": tech.RES_TRACK_1, "r2": tech.RES_TRACK_2}

    # rows from the top, their body spans and unit centres
    longest = max(len(slots) for slots in plan)
    first_x = (left + tech.RES_RING_GAP + tech.WIRE / 2
               + (len(COLUMNS["left"]) - 1) * tech.RES_COLUMN_PITCH + tech.RES_SIDE)
    body_top = top - tech.RES_RING_GAP - (tech.RES_TRACK_2 + tech.WIRE / 2)
    bottoms = [tech.snap(body_top - record["resistor_unit"]["l_um"] - row * row_pitch)
               for row in range(len(plan))]
    tops = [bottom + record["resistor_unit"]["l_um"] for bottom in bottoms]
    right_edge = first_x + (longest - 1) * pitch + w
    columns = {
        "right": {key: right_edge + tech.RES_SIDE + index * tech.RES_COLUMN_PITCH
                  for index, key in enumerate(COLUMNS["right"])},
        "left":  {key: first_x - tech.RES_SIDE - index * tech.RES_COLUMN_PITCH
                  for index, key in enumerate(COLUMNS["left"])},
    }
    inner = (left, bottoms[-1] - tech.RES_TRACK_2 - tech.WIRE / 2 - tech.RES_RING_GAP,
             max(columns["right"].values()) + tech.WIRE / 2 + tech.RES_RING_GAP, top)

    def centre(row, position):
        return _res_unit_x(first_x, pitch, row, position) + w / 2

    def track_y(row, side, string):
        if side == "bottom":
            return bottoms[row] - track_offset[string]
        return tops[row] + track_offset[string]

    def head(row, position, side):
        box = res[side]
        x = _res_unit_x(first_x, pitch, row, position) - body[0]
        y = bottoms[row] - body[1]
        return (x + box[0], y + box[1], x + box[2], y + box[3])

    def stub(row, position, side, string):
        """Metal1 from a head to the string's track, and a via onto it."""
        x = centre(row, position)
        y = track_y(row, side, string)
        box = head(row, position, side)
        if side == "bottom":
            canvas.rect(tech.METAL1, x - tech.WIRE_M1 / 2, y - tech.PAD / 2,
                        x + tech.WIRE_M1 / 2, box[3])
        else:
            canvas.rect(tech.METAL1, x - tech.WIRE_M1 / 2, box[1],
                        x + tech.WIRE_M1 / 2, y + tech.PAD / 2)
        canvas.stack(x, y, 0, 1)
        return x, y

    # units and dummy straps
    for row, slots in enumerate(plan):
        for position, role in enumerate(slots):
            x = _res_unit_x(first_x, pitch, row, position) - body[0]
            canvas.cell.add(gdstk.Reference(res_cell, (x, bottoms[row] - body[1])))
            if role != "dummy":
                continue

            # dummies sit in runs at the row ends and strap out to the ring over each other
            to_left = all(other == "dummy" for other in slots[:position])
            if not to_left and not all(other == "dummy" for other in slots[position:]):
                raise LayoutError(f"resistor row {row}: dummy at {position} is not at a row end")
            for side in ("bottom", "top"):
                box = head(row, position, side)
                edge = inner[0] - tech.OVERLAP if to_left else inner[2] + tech.OVERLAP
                canvas.rect(tech.METAL1, edge, box[1], box[0] if to_left else box[2], box[3])

    # series links: sides alternate; a row change runs down a side column
    ends = {}
    for string in ("r1", "r2"):
        order = _string_order(plan, string)
        count = len(order)
        if string == "r2":
            # R2 leaves its last unit at the bottom head, which drops to the tie ring
            entry = "top" if (count - 1) % 2 == 0 else "bottom"
        else:
            entry = "top"
        sides = []
        for index in range(count):
            sides.append(entry if index % 2 == 0 else _opposite(entry))

        for index in range(count - 1):
            (row_a, pos_a), (row_b, pos_b) = order[index], order[index + 1]
            side = _opposite(sides[index])
            xa, ya = stub(row_a, pos_a, side, string)
            xb, yb = stub(row_b, pos_b, side, string)
            if row_a == row_b:
                canvas.hline(tech.METAL2, xa, xb, ya, tech.WIRE)
                continue
            column = columns["right" if row_a % 2 == 0 else "left"][string]
            canvas.hline(tech.METAL2, xa, column, ya, tech.WIRE)
            canvas.hline(tech.METAL2, xb, column, yb, tech.WIRE)
            canvas.stack(column, ya, 1, 2)
            canvas.stack(column, yb, 1, 2)
            canvas.vline(tech.METAL3, column, ya, yb, tech.WIRE)

        first, last = order[0], order[-1]
        ends[string] = {
            "start": (first, sides[0]),
            "end":   (last, _opposite(sides[-1])),
        }

    # string ends run out to their own side columns: R1 from E2 to E, R2 from E
    terminals = []
    for string, which, net in (("r1", "start", "E2"), ("r1", "end", "E"), ("r2", "start", "E")):
        (row, position), side = ends[string][which]
        x, y = stub(row, position, side, string)
        way = "left" if which == "start" or row % 2 == 1 else "right"
        column = columns[way][net]
        canvas.hline(tech.METAL2, x, column, y, tech.WIRE)
        canvas.stack(column, y, 1, 2)
        terminals.append((net, column, y))

    # R2 to VSS: its last bottom head drops to the tie ring
    (row, position), side = ends["r2"]["end"]
    if side != "bottom":
        raise LayoutError("R2 does not end on a bottom head")
    box = head(row, position, side)
    x = centre(row, position)
    canvas.rect(tech.METAL1, x - tech.WIRE_M1 / 2, inner[1] - tech.OVERLAP, x + tech.WIRE_M1 / 2,
                box[3])

    return inner, terminals


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

def build(record, gds_path, work_dir):
    """Draw the core cell of the record into `gds_path`; returns the path."""
    validate(record)
    array = array_plan(record)
    strings = resistor_plan(record)

    nxs = sorted({placement["nx"] for placement in array["placements"]})
    pcells = gdstk.read_gds(draw_pcells(record, work_dir, nxs))
    cells = {cell.name: cell for cell in pcells.cells}
    for name in [npn_name(nx) for nx in nxs] + [RES_CELL]:
        if name not in cells:
            raise LayoutError(f"{name} missing from the PCell GDS")
    npn_cells = {nx: cells[npn_name(nx)] for nx in nxs}
    units = {nx: npn_geometry(cell, nx) for nx, cell in npn_cells.items()}
    res = res_geometry(cells[RES_CELL], record)

    top = gdstk.Cell(record["cell"])
    canvas = Canvas(top)

    # array and its guard ring
    outline, row_nets = draw_array(canvas, array, npn_cells, units)
    guard_inner = _grow(outline, tech.GUARD_GAP)
    guard = tie_ring(canvas, guard_inner)
    canvas.ring(tech.METAL1, guard, outline)
    canvas.ring(tech.PSD, _grow(guard, tech.TIE_PSD_ENC), outline)

    # terminal channel under the guard ring: Metal4 buses of E and E2
    bus = {"E": guard[1] - tech.TIE_PSD_ENC - tech.CHANNEL_MARGIN}
    bus["E2"] = bus["E"] - tech.BUS_PITCH
    res_top = bus["E2"] - tech.CHANNEL_MARGIN - tech.TIE_PSD_ENC - tech.TIE_WIDTH

    # resistor block, left-aligned with the guard ring
    res_left = guard[0] + tech.TIE_WIDTH
    res_inner, terminals = draw_resistors(canvas, record, strings, cells[RES_CELL], res,
                                          res_left, res_top)
    res_ring = tie_ring(canvas, res_inner)

    # Metal1 joins the two tie rings at their left sides
    canvas.rect(tech.METAL1, guard[0], res_ring[3] - tech.OVERLAP, guard[0] + tech.TIE_WIDTH,
                guard[1] + tech.OVERLAP)

    # spines right of the guard ring: E2 and E on Metal5, then C1, C2, VIN on Metal3
    right = guard[2] + tech.TIE_PSD_ENC + tech.CHANNEL_MARGIN + tech.SPINE / 2
    spine_x = {net: right + index * tech.SPINE_PITCH
               for index, net in enumerate(("E2", "E", "C1", "C2", "VIN"))}
    spans = {net: [] for net in spine_x}
    for row, used in sorted(row_nets.items()):
        for net, (x0, y) in used.items():
            if net in ("E", "E2"):
                canvas.hline(tech.METAL3, x0, spine_x[net], y, tech.WIRE)
                canvas.stack(spine_x[net], y, 2, 4)
            else:
                canvas.hline(tech.METAL2, x0, spine_x[net], y, tech.WIRE)
                canvas.stack(spine_x[net], y, 1, 2)
            spans[net].append(y)

    # string-end columns rise on Metal3 to the buses
    for net in ("E", "E2"):
        columns = {}
        for name, x, y in terminals:
            if name == net:
                columns[x] = min(columns.get(x, y), y)
        reach = [*columns, spine_x[net]]
        canvas.hline(tech.METAL4, min(reach), max(reach), bus[net], tech.WIRE)
        canvas.stack(spine_x[net], bus[net], 3, 4)
        spans[net].append(bus[net])
        for x, low in columns.items():
            canvas.vline(tech.METAL3, x, low, bus[net], tech.WIRE)
            canvas.stack(x, bus[net], 2, 3)

    for net, ys in spans.items():
        metal = tech.METAL5 if net in ("E", "E2") else tech.METAL3
        canvas.vline(metal, spine_x[net], min(ys), max(ys), tech.SPINE)

    # port labels on metal in the top cell
    for net in ("VIN", "C1", "C2"):
        canvas.label(net, tech.METAL3, spine_x[net], max(spans[net]), tech.PIN / 2)
    canvas.label("VSS", tech.METAL1, guard[0] + tech.TIE_WIDTH / 2,
                 (guard[1] + guard[3]) / 2, tech.PIN / 2)

    # emitter net names on their spines, text only, so they name nets and add no port
    for net in ("E", "E2"):
        canvas.name(net, tech.METAL5, spine_x[net], (min(spans[net]) + max(spans[net])) / 2)

    # output
    library = gdstk.Library("radtripsizer", unit=tech.UNIT, precision=tech.PRECISION)
    library.add(top, *npn_cells.values(), cells[RES_CELL])
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds_path, timestamp=TIMESTAMP)
    return gds_path
