# ------------------------------------------------------------------------------
# geometry.py    Centroid, guard-ring and resistor-pair proofs of the core
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from radtripsizer import tech

# ------------------------------------------------------------------------------
# Limits, nets and layers
# ------------------------------------------------------------------------------

CENTROID_TOLERANCE     = Fraction(1, 1000)    # um, one database unit of 1 nm
RES_CENTROID_TOLERANCE = Fraction(1, 10)      # um, R1 to R2

# emitter net label and the role of every emitter window on it
ROLES = {"E": "Q1", "E2": "Q2", "VSS": "off"}
NETS  = {role: net for net, role in ROLES.items()}

LABEL_DATATYPES = (tech.TEXT_DATATYPE, tech.PIN_DATATYPE)
GDS_HEADER      = b"\x00\x06\x00\x02"     # first record of every GDS stream

# resistor strings: name, the net each starts on and the net it ends on; a
# unit with both heads on the dummy net is a dummy
STRINGS   = (("R1", "E2", "E"), ("R2", "E", "VSS"))
DUMMY_NET = "VSS"

# conductors from Activ up to TopMetal2, and the layer pairs that touch
METALS = tech.METALS + [tech.TOPMETAL1, tech.TOPMETAL2]
CONDUCTORS = [tech.ACTIV, tech.CONT, tech.EMWIND, *tech.METALS, *tech.VIAS,
              tech.TOPVIA1, tech.TOPMETAL1, tech.TOPVIA2, tech.TOPMETAL2]
JOINS = [
    (tech.ACTIV, tech.CONT),
    (tech.CONT, tech.METAL1),
    (tech.EMWIND, tech.METAL1),
    *[(tech.METALS[i], tech.VIAS[i]) for i in range(len(tech.VIAS))],
    *[(tech.VIAS[i], tech.METALS[i + 1]) for i in range(len(tech.VIAS))],
    (tech.METAL5, tech.TOPVIA1),
    (tech.TOPVIA1, tech.TOPMETAL1),
    (tech.TOPMETAL1, tech.TOPVIA2),
    (tech.TOPVIA2, tech.TOPMETAL2),
]


class GeometryError(Exception):
    """A layout the proofs cannot read."""


@dataclass
class Proof:
    """Outcome of one proof: the verdict, its reasons and the lines it reports."""
    name:    str
    passed:  bool = False
    reasons: list = field(default_factory=list)
    lines:   list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def fail(self, reason):
        self.reasons.append(reason)
        self.passed = False

    def verdict(self, source):
        if self.passed:
            return f"PASS: {self.name} check passed for {source}"
        reasons = "; ".join(self.reasons) or "no verdict"
        return f"FAIL: {self.name} check FAILED for {source}: {reasons}"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, top=None):
    """Layout of a GDS file and its top cell (by name, or the single top cell)."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError("no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise GeometryError("empty file")
    if head != GDS_HEADER:
        raise GeometryError("not a GDS file (no HEADER record)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "read error"
        raise GeometryError(f"unreadable GDS ({message})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise GeometryError(f"no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise GeometryError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GeometryError(f"{len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def _index(layout, layer):
    return layout.find_layer(layer[0], layer[1])


def flat(layout, top, layer):
    """Shapes of a layer through the whole hierarchy, in top-cell coordinates."""
    index = _index(layout, layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def own(layout, top, layer):
    """Shapes drawn in the top cell itself, merged."""
    index = _index(layout, layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.shapes(index)).merged()


def _labels(layout, top, metal):
    texts = kdb.Texts()
    for datatype in LABEL_DATATYPES:
        index = _index(layout, (metal[0], datatype))
        if index is not None:
            texts += kdb.Texts(top.begin_shapes_rec(index))
    return texts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def moments(polygon):
    """Twice the area and six times the first moments of a polygon, in integer dbu."""
    area2 = moment_x = moment_y = 0
    for edge in polygon.each_edge():
        x0, y0, x1, y1 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        cross = x0 * y1 - x1 * y0
        area2 += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross

    # hull and holes run in opposite senses, so one sign fixes all three sums
    if area2 < 0:
        return -area2, -moment_x, -moment_y
    return area2, moment_x, moment_y


def centroid(polygons):
    """Exact area-weighted centroid (x, y) in dbu as fractions, and twice the area."""
    area2 = moment_x = moment_y = 0
    for polygon in polygons:
        a, mx, my = moments(polygon)
        area2 += a
        moment_x += mx
        moment_y += my
    if area2 == 0:
        return None, 0
    return (Fraction(moment_x, 3 * area2), Fraction(moment_y, 3 * area2)), area2


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _dbu(layout):
    return Fraction(repr(layout.dbu))


def _um(value, dbu, digits=6):
    return f"{float(value * dbu):.{digits}f}"


def _point(point, dbu):
    return f"({_um(point[0], dbu)}, {_um(point[1], dbu)}) um"


def _box(box, dbu):
    return (f"({_um(box.left, dbu, 3)}, {_um(box.bottom, dbu, 3)}; "
            f"{_um(box.right, dbu, 3)}, {_um(box.top, dbu, 3)}) um")


# ------------------------------------------------------------------------------
# Net trace
# ------------------------------------------------------------------------------

def trace(layout, top, gatpoly=False):
    """Flat net trace of the conductor stack: (extractor, layer regions, label collections).

    With `gatpoly`, GatPoly conducts too and joins Cont; resistor bodies never conduct.
    """
    conductors = CONDUCTORS + [tech.GATPOLY] if gatpoly else CONDUCTORS
    joins = JOINS + [(tech.GATPOLY, tech.CONT)] if gatpoly else JOINS
    extractor = kdb.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for layer in conductors:
        regions[layer] = flat(layout, top, layer)
        extractor.register(regions[layer], f"{layer[0]}_{layer[1]}")
        extractor.connect(regions[layer])
    for a, b in joins:
        extractor.connect(regions[a], regions[b])

    labels = {}
    for metal in METALS:
        labels[metal] = _labels(layout, top, metal)
        extractor.register(labels[metal], f"{metal[0]}_labels")
        extractor.connect(regions[metal], labels[metal])

    extractor.extract_netlist()
    return extractor, regions, labels


def _net_names(extractor, net, labels):
    names = set()
    for texts in labels.values():
        shapes = kdb.Shapes()
        extractor.shapes_of_net(net, texts, True, shapes)
        names.update(shape.text_string for shape in shapes.each() if shape.is_text())
    return names


def loose_labels(extractor, labels):
    """Labels that lie on no shape of their metal, so they name no net."""
    attached = set()
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            for metal, texts in labels.items():
                shapes = kdb.Shapes()
                extractor.shapes_of_net(net, texts, True, shapes)
                attached.update((metal, shape.text_string, shape.text_pos.x, shape.text_pos.y)
                                for shape in shapes.each() if shape.is_text())
    loose = []
    for metal, texts in labels.items():
        for text in texts.each():
            point = text.position()
            if (metal, text.string, point.x, point.y) not in attached:
                loose.append((text.string, metal, (point.x, point.y)))
    return loose


def _apart(first, second, dbu):
    """Squared distance of two centroids in um2, exact, and the distance in nm."""
    dx, dy = first[0] - second[0], first[1] - second[1]
    squared = (dx * dx + dy * dy) * dbu * dbu
    return squared, math.sqrt(squared) * 1000


def _first(polygons):
    """Centre of the lowest, then leftmost, polygon's box: where a report points."""
    centre = min((polygon.bbox().center() for polygon in polygons), key=lambda p: (p.y, p.x))
    return centre.x, centre.y


# ------------------------------------------------------------------------------
# Centroid proof
# ------------------------------------------------------------------------------

def centroid_proof(layout, top):
    """Q1 (net E) and Q2 (net E2) emitter windows share their area-weighted centroid."""
    proof = Proof("centroid")
    dbu = _dbu(layout)
    report = proof.lines.append

    emitters = flat(layout, top, tech.EMWIND).merged()
    if emitters.is_empty():
        proof.fail(f"no emitter window (EmWind {tech.EMWIND[0]}/{tech.EMWIND[1]}) "
                   f"in {top.name}")
        return proof
    report(f"centroid: top cell {top.name}, {_count(emitters.count(), 'emitter window')} "
           f"(EmWind {tech.EMWIND[0]}/{tech.EMWIND[1]})")

    extractor, regions, labels = trace(layout, top)
    for name, metal, point in loose_labels(extractor, labels):
        report(f"centroid: label {name} at {_point(point, dbu)} lies on no "
               f"{metal[0]}/{metal[1]} shape")
    windows = {role: [] for role in NETS}
    stray = 0
    traced_area = 0
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            found = list(extractor.shapes_of_net(net, regions[tech.EMWIND], True).each())
            if not found:
                continue
            traced_area += sum(polygon.area() for polygon in found)
            names = _net_names(extractor, net, labels)
            count = len(found)
            where = _point(_first(found), dbu)
            if len(names) == 1 and next(iter(names)) in ROLES:
                windows[ROLES[next(iter(names))]].extend(found)
                continue

            # anything else is reported by net and fails the proof
            stray += count
            windows_text = _count(count, "emitter window")
            if not names:
                report(f"centroid: {windows_text} on a net with no label, first at {where}")
            elif len(names) > 1:
                report(f"centroid: {windows_text} on one net labelled "
                       f"{' and '.join(sorted(names))}, first at {where}")
            else:
                report(f"centroid: {windows_text} on net {next(iter(names))}, which is not "
                       f"{', '.join(ROLES)}, first at {where}")

    # every window must have been traced, or the roles are incomplete
    if traced_area != emitters.area():
        proof.fail(f"net trace holds {traced_area} of {emitters.area()} dbu2 of EmWind")
    if stray:
        proof.fail(f"{_count(stray, 'emitter window')} not on exactly one of the nets "
                   f"{', '.join(ROLES)}")

    centres = {}
    for role, net in NETS.items():
        centre, area2 = centroid(windows[role])
        centres[role] = centre
        area = float(Fraction(area2, 2) * dbu * dbu)
        line = (f"centroid: {role:<3} net {net:<3} windows {len(windows[role]):4d}  "
                f"area {area:.5f} um2")
        if centre is not None and role != "off":
            line += f"  centroid {_point(centre, dbu)}"
        report(line)
        proof.figures[role] = {"count": len(windows[role]), "area2_dbu2": area2,
                               "centroid_dbu": centre}

    for role in ("Q1", "Q2"):
        if centres[role] is None:
            proof.fail(f"no {role} emitter window (net {NETS[role]})")
    if centres["Q1"] is None or centres["Q2"] is None:
        return proof

    squared, distance_nm = _apart(centres["Q1"], centres["Q2"], dbu)
    proof.figures["distance_squared_um2"] = squared
    report(f"centroid: distance {distance_nm:.3f} nm, tolerance "
           f"{float(CENTROID_TOLERANCE) * 1000:.3f} nm")
    if squared > CENTROID_TOLERANCE ** 2:
        proof.fail(f"Q1 and Q2 centroids lie {distance_nm:.3f} nm apart, over "
                   f"{float(CENTROID_TOLERANCE) * 1000:.3f} nm")

    proof.passed = not proof.reasons
    return proof


# ------------------------------------------------------------------------------
# Guard-ring proof
# ------------------------------------------------------------------------------

def devices(layout, top):
    """Outline of every device that holds an emitter window, in top-cell coordinates.

    A device is an instance of a cell with EmWind among its own shapes, found at
    any depth; EmWind drawn in the top cell itself is outlined by its own box.
    """
    emwind = _index(layout, tech.EMWIND)
    if emwind is None:
        return []
    boxes = [shape.bbox() for shape in top.shapes(emwind).each()]

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            if child.bbox(emwind).empty():
                continue
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if not child.shapes(emwind).is_empty():
                    boxes.append(child.bbox().transformed(placed))
                else:
                    walk(child, placed)

    walk(top, kdb.ICplxTrans())
    return boxes


def _hole(polygon, index):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def guard_ring_proof(layout, top):
    """One closed p+ Activ loop of the top cell holds every device in its one hole."""
    proof = Proof("guard-ring")
    dbu = _dbu(layout)
    report = proof.lines.append

    outlines = devices(layout, top)
    if not outlines:
        proof.fail(f"no device with an emitter window (EmWind {tech.EMWIND[0]}/"
                   f"{tech.EMWIND[1]}) in {top.name}")
        return proof
    array = kdb.Box()
    for box in outlines:
        array += box
    report(f"guard ring: {_count(len(outlines), 'device')} with emitter windows, "
           f"array box {_box(array, dbu)}")

    activ = own(layout, top, tech.ACTIV)
    rings = [polygon for polygon in activ.each() if array.inside(polygon.bbox())]
    report(f"guard ring: {_count(activ.count(), 'merged Activ polygon')} in {top.name} "
           f"itself, {len(rings)} around the array box")
    proof.figures["rings"] = len(rings)
    if len(rings) != 1:
        proof.fail(f"{_count(len(rings), 'Activ polygon')} of {top.name} around the array, "
                   f"not 1")
        return proof

    ring = rings[0]
    holes = ring.holes()
    proof.figures["ring"] = ring
    proof.figures["holes"] = holes
    report(f"guard ring: ring box {_box(ring.bbox(), dbu)}, {_count(holes, 'hole')}")
    if holes != 1:
        proof.fail(f"the ring has {_count(holes, 'hole')}, not 1")

    # every device outline inside one hole of the ring
    openings = [_hole(ring, index) for index in range(holes)]
    outside = [box for box in outlines
               if not any((kdb.Region(box) - opening).is_empty() for opening in openings)]
    proof.figures["inside"] = len(outlines) - len(outside)
    proof.figures["outside"] = len(outside)
    report(f"guard ring: devices inside the ring {len(outlines) - len(outside)}, "
           f"outside {len(outside)}")
    if outside:
        first = min(outside, key=lambda box: (box.bottom, box.left))
        proof.fail(f"{_count(len(outside), 'device')} outside the ring's hole, first at "
                   f"{_box(first, dbu)}")

    # a p+ tie: pSD over all of the ring
    bare = kdb.Region(ring) - flat(layout, top, tech.PSD).merged()
    if bare.is_empty():
        report(f"guard ring: pSD ({tech.PSD[0]}/{tech.PSD[1]}) covers the ring")
    else:
        area = float(bare.area() * dbu * dbu)
        report(f"guard ring: pSD misses {area:.4f} um2 of the ring, first at "
               f"{_box(bare.bbox(), dbu)}")
        proof.fail(f"pSD misses {area:.4f} um2 of the ring")

    proof.passed = not proof.reasons
    return proof


# ------------------------------------------------------------------------------
# Resistor-pair proof
# ------------------------------------------------------------------------------

def _centre(polygon):
    return polygon.bbox().center().x, polygon.bbox().center().y


def resistor_units(layout, top):
    """Every rhigh body with the nets of its heads: units, faults, net names, extractor, labels.

    A unit holds its body, the net id and centre of each of its two heads. A body
    that does not touch exactly two traced GatPoly heads is a fault, given as
    (body, heads touched).
    """
    bodies = flat(layout, top, tech.POLYRES).merged()
    extractor, regions, labels = trace(layout, top, gatpoly=True)
    heads = regions[tech.GATPOLY].merged().interacting(bodies)

    # net of every head, and the labels of each net that holds one
    head_nets = {}
    names = {}
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            found = extractor.shapes_of_net(net, regions[tech.GATPOLY], True)
            if found.is_empty():
                continue
            touched = heads.interacting(found)
            if touched.is_empty():
                continue
            names[net.cluster_id] = _net_names(extractor, net, labels)
            for polygon in touched.each():
                head_nets[polygon] = net.cluster_id

    units, faults = [], []
    for body in bodies.each():
        touching = sorted(heads.interacting(kdb.Region(body)).each(),
                          key=lambda polygon: (_centre(polygon)[1], _centre(polygon)[0]))
        if len(touching) != 2 or any(polygon not in head_nets for polygon in touching):
            faults.append((body, len(touching)))
            continue
        units.append({"body": body, "nets": [head_nets[polygon] for polygon in touching],
                      "heads": [_centre(polygon) for polygon in touching]})
    units.sort(key=lambda unit: (_centre(unit["body"])[1], _centre(unit["body"])[0]))
    faults.sort(key=lambda fault: (_centre(fault[0])[1], _centre(fault[0])[0]))
    return units, faults, names, extractor, labels


def _onward(incident, net, taken, chain):
    return [index for index in incident.get(net, []) if index not in taken and index not in chain]


def _walk(units, incident, start, end, taken, name):
    """Units in series from net `start` to net `end`: the chain, its fault or None, the last net."""
    chain = []
    net = start
    seen = {start}
    while True:
        options = _onward(incident, net, taken, chain)
        if not options:
            return chain, "stop", net
        if len(options) > 1:
            return chain, "branch", net
        index = options[0]
        chain.append(index)
        first, second = units[index]["nets"]
        if first == second:
            return chain, "short", net
        net = second if first == net else first
        if net == end:
            return chain, None, net
        if net in seen:
            return chain, "loop", net
        if name(net) is not None:
            return chain, "label", net
        seen.add(net)


def resistor_pair_proof(layout, top):
    """R1 (net E2 to E) and R2 (net E to VSS) rhigh bodies share their area-weighted centroid."""
    proof = Proof("resistor-pair")
    dbu = _dbu(layout)
    report = proof.lines.append
    polyres = f"PolyRes {tech.POLYRES[0]}/{tech.POLYRES[1]}"

    if flat(layout, top, tech.POLYRES).is_empty():
        proof.fail(f"no rhigh body ({polyres}) in {top.name}")
        return proof

    units, faults, names, extractor, labels = resistor_units(layout, top)
    report(f"resistor pair: top cell {top.name}, "
           f"{_count(len(units) + len(faults), 'rhigh unit')} ({polyres})")
    for label, metal, point in loose_labels(extractor, labels):
        report(f"resistor pair: label {label} at {_point(point, dbu)} lies on no "
               f"{metal[0]}/{metal[1]} shape")
    for body, count in faults:
        report(f"resistor pair: body at {_point(_centre(body), dbu)} touches "
               f"{_count(count, 'GatPoly head')}, not 2")
    if faults:
        proof.fail(f"{_count(len(faults), 'rhigh unit')} without two traced heads, first at "
                   f"{_point(_centre(faults[0][0]), dbu)}")

    def where(index):
        return _point(_centre(units[index]["body"]), dbu)

    def name(net):
        found = names.get(net, set())
        return next(iter(found)) if len(found) == 1 else None

    def describe(net):
        found = names.get(net, set())
        if not found:
            return "an unlabelled net"
        if len(found) > 1:
            return f"one net labelled {' and '.join(sorted(found))}"
        return f"net {next(iter(found))}"

    # a name must label one head net, and a head net carry one name at most
    doubled = sorted((net for net, found in names.items() if len(found) > 1),
                     key=lambda net: sorted(names[net]))
    for net in doubled:
        first = min(head for unit in units for head, on in zip(unit["heads"], unit["nets"])
                    if on == net)
        report(f"resistor pair: {describe(net)}, first head at {_point(first, dbu)}")
        proof.fail(f"{describe(net)} holds resistor heads")
    named = {}
    for net in names:
        if name(net) is not None:
            named.setdefault(name(net), []).append(net)
    texts = {text.string for collection in labels.values() for text in collection.each()}

    ends = {}
    for label in dict.fromkeys(net for _, start, end in STRINGS for net in (start, end)):
        nets = named.get(label, [])
        ends[label] = nets[0] if len(nets) == 1 else None
        if len(nets) > 1:
            proof.fail(f"{len(nets)} separate nets labelled {label} hold resistor heads")
        elif not nets and label in texts:
            proof.fail(f"no resistor head on a net labelled {label} alone")
        elif not nets:
            proof.fail(f"no label {label} in {top.name}")

    # dummies, then each string from its start net
    dummies = [index for index, unit in enumerate(units)
               if all(name(net) == DUMMY_NET for net in unit["nets"])]
    incident = {}
    for index, unit in enumerate(units):
        if index in dummies:
            continue
        for net in set(unit["nets"]):
            incident.setdefault(net, []).append(index)

    taken = set(dummies)
    chains = {}
    for string, start, end in STRINGS:
        first, last = ends[start], ends[end]
        chains[string] = []
        if first is None or last is None:
            continue
        chain, fault, net = _walk(units, incident, first, last, taken, name)
        route = f"{string} from net {start} to net {end}"
        if fault == "branch":
            places = " and ".join(where(index) for index in _onward(incident, net, taken, chain))
            report(f"resistor pair: {route} branches after {_count(len(chain), 'unit')}, "
                   f"into the units at {places}")
            proof.fail(f"{string} branches after {_count(len(chain), 'unit')}")
        elif fault == "stop":
            at = f"after the unit at {where(chain[-1])}" if chain else f"on net {start}"
            report(f"resistor pair: {route} stops after {_count(len(chain), 'unit')}, {at}")
            proof.fail(f"{string} stops short of net {end} after {_count(len(chain), 'unit')}")
        elif fault is not None:
            problem = {"short": "has both heads on one net",
                       "loop":  "closes a loop",
                       "label": f"leads onto {describe(net)}"}[fault]
            report(f"resistor pair: {route}: the unit at {where(chain[-1])} {problem}")
            proof.fail(f"{string} {problem} after {_count(len(chain), 'unit')}")
        chains[string] = chain
        taken.update(chain)

    # every unit on a string or a dummy
    spare = [index for index in range(len(units)) if index not in taken]
    for index in spare:
        first, second = units[index]["nets"]
        report(f"resistor pair: unit at {where(index)} with heads on {describe(first)} and "
               f"{describe(second)} is on no string and is not a dummy")
    if spare:
        proof.fail(f"{_count(len(spare), 'unit')} on no string and not a dummy, first at "
                   f"{where(spare[0])}")

    # counts and centroids
    report(f"resistor pair: units R1 {len(chains['R1'])}, R2 {len(chains['R2'])}, "
           f"dummy {len(dummies)}")
    proof.figures["dummy"] = {"count": len(dummies)}
    centres = {}
    for string, start, end in STRINGS:
        bodies = [units[index]["body"] for index in chains[string]]
        centre, area2 = centroid(bodies)
        centres[string] = centre
        area = float(Fraction(area2, 2) * dbu * dbu)
        line = (f"resistor pair: {string} net {start:<2} to {end:<3} units "
                f"{len(bodies):4d}  area {area:.4f} um2")
        if centre is not None:
            line += f"  centroid {_point(centre, dbu)}"
        report(line)
        proof.figures[string] = {"count": len(bodies), "area2_dbu2": area2,
                                 "centroid_dbu": centre}
        if centre is None:
            proof.fail(f"no {string} unit (net {start} to net {end})")
    if centres["R1"] is None or centres["R2"] is None:
        return proof

    squared, distance_nm = _apart(centres["R1"], centres["R2"], dbu)
    tolerance_nm = float(RES_CENTROID_TOLERANCE) * 1000
    proof.figures["distance_squared_um2"] = squared
    report(f"resistor pair: distance {distance_nm:.3f} nm, tolerance {tolerance_nm:.3f} nm")
    if squared > RES_CENTROID_TOLERANCE ** 2:
        proof.fail(f"R1 centroid {_point(centres['R1'], dbu)} and R2 centroid "
                   f"{_point(centres['R2'], dbu)} lie {distance_nm:.3f} nm apart, over "
                   f"{tolerance_nm:.3f} nm")

    proof.passed = not proof.reasons
    return proof


# ------------------------------------------------------------------------------
# Runner and command line
# ------------------------------------------------------------------------------

PROOFS = {"centroid": centroid_proof, "guard-ring": guard_ring_proof,
          "resistor-pair": resistor_pair_proof}


def run(path, top=None, out=print, names=None):
    """The named proofs, all by default, on one GDS; prints their reports, returns them."""
    names = list(PROOFS) if names is None else list(names)
    unknown = [name for name in names if name not in PROOFS]
    if unknown or not names:
        raise ValueError(f"no proof named {', '.join(unknown) or 'at all'}; the proofs are "
                         f"{', '.join(PROOFS)}")
    try:
        layout, cell = load(path, top)
    except GeometryError as error:
        proofs = [Proof(name, reasons=[str(error)]) for name in names]
        for proof in proofs:
            out(proof.verdict(path))
        return proofs

    proofs = []
    for name in names:
        # a proof that crashes is a failed proof, never a silent pass
        try:
            proof = PROOFS[name](layout, cell)
        except Exception as error:
            proof = Proof(name, reasons=[f"proof crashed ({type(error).__name__}: {error})"])
        for line in proof.lines:
            out(line)
        out(proof.verdict(path))
        proofs.append(proof)
    return proofs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m radtripsizer.geometry",
        description="Centroid, guard-ring and resistor-pair proofs of the uvlo_core cell.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--top", help="top cell name, needed when a file has several")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        failed += sum(1 for proof in run(path, args.top) if not proof.passed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
