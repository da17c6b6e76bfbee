# ------------------------------------------------------------------------------
# handover.py    Order of the pre-latch and post-latch switching points
# ------------------------------------------------------------------------------
# Once PGOOD flips, the MH buffer hands the gain stage's drive over (MSW1,
# MSW2, MR1 and MR2). If the post-latch input switches at a lower level of
# the pre-latch node than the pre-latch's own inverter, the post-latch can
# flip and take that drive away before the pre-latch has regenerated, and the
# pre-latch falls back (SR-10). Each edge is read from one DC sweep of the
# pre-latch node that moves first on it, through the record's own devices,
# and the post-latch must switch above the pre-latch by a margin of
# MARGIN_SIGMAS times the VT mismatch of the devices of both halves.
import math

from radtripsizer import frontend, ngspice
from radtripsizer.netlist import _mos

MARGIN_SIGMAS = 4.0
STEP_V        = 0.001
MOS_CORNERS   = ("mos_tt", "mos_ss", "mos_ff")
TEMPS_C       = (-40.0, 27.0, 125.0)

# per edge: the pre-latch node that moves first, the pre-latch node it drives,
# the post-latch node it pulls down and the post-latch node held low before
# the edge
EDGES = {
    "rise": {"input": "PL",  "pre": "PLB", "post": "PGOOD_B", "held": "PGOOD"},
    "fall": {"input": "PLB", "pre": "PL",  "post": "PGOOD",   "held": "PGOOD_B"},
}
FIGURES = ("pre_v", "post_v")


class HandoverError(Exception):
    """A handover run that cannot be set up or read, or an order that fails."""


def halves(devices, edge):
    """Devices of the two halves of an edge, with their pins on the sweep's nodes.

    The pre half is every device that drives the pre node from the input,
    the post half every device on the post node whose gate is the input or
    the held node. Each half needs an NMOS and a PMOS.
    """
    if edge not in EDGES:
        raise HandoverError(f"no edge '{edge}'")
    if not isinstance(devices, dict) or not devices:
        raise HandoverError("the record's front-end device table is missing or empty")
    nodes = EDGES[edge]
    rename = {nodes["input"]: "IN", nodes["held"]: "VSS", "VDD": "VDD", "VSS": "VSS"}
    found = {"pre": {}, "post": {}}
    for name, device in devices.items():
        pins = device.get("pins") if isinstance(device, dict) else None
        if not isinstance(pins, str) or len(pins.split()) != 4:
            raise HandoverError(f"device {name} has no four pins ({pins!r})")
        drain, gate, source, bulk = pins.split()
        for half in ("pre", "post"):
            gates = {nodes["input"]} if half == "pre" else {nodes["input"], nodes["held"]}
            if drain != nodes[half] or gate not in gates:
                continue
            if source not in ("VDD", "VSS") or bulk not in ("VDD", "VSS"):
                raise HandoverError(f"device {name} of the {edge} {half} half has its source "
                                    f"or bulk off the rails ({pins})")
            out = half.upper()
            found[half][name] = dict(device, pins=f"{out} {rename[gate]} {source} {bulk}")
    for half, table in found.items():
        kinds = {device.get("device") for device in table.values()}
        if kinds != set(frontend.MODEL.values()):
            raise HandoverError(f"the {edge} {half} half holds {sorted(table) or 'no device'}, "
                                f"not an NMOS and a PMOS")
    if not any(device["pins"].split()[1] == "IN" for device in found["post"].values()):
        raise HandoverError(f"no post-latch device of the {edge} edge has its gate on "
                            f"{nodes['input']}")
    return found


def margin_sigma(found):
    """Sigma in V of the threshold difference: every device of both halves
    by its VT mismatch over its whole gate area."""
    terms = []
    for kind, model in frontend.MODEL.items():
        areas = {half: sum(d["w_um"] * d["l_um"] * d["count"] for d in table.values()
                           if d["device"] == model)
                 for half, table in found.items()}
        terms.append(frontend.pair_vt_sigma(kind, areas["pre"], areas["post"]))
    return frontend.rss(terms)


def limit(sigmas):
    """Margin both edges must keep: MARGIN_SIGMAS times the larger edge sigma."""
    values = list(sigmas.values()) if isinstance(sigmas, dict) else []
    if not values or not all(isinstance(v, float) and math.isfinite(v) and v > 0
                             for v in values):
        raise HandoverError(f"no finite positive sigma of the edges ({sigmas!r})")
    return MARGIN_SIGMAS * max(values)


def deck(found, mos, temp_c, vdd):
    """Deck of one edge at one MOS corner, temperature and supply."""
    lines = []
    for half in ("pre", "post"):
        for name, device in found[half].items():
            lines += _mos(f"{half.upper()}_{name}", device)
    return ngspice.render(ngspice.template("handover"), {
        "MOS": mos, "VDD": ngspice.number(vdd), "TEMP": ngspice.number(temp_c),
        "STEP": ngspice.number(STEP_V), "HALF": ngspice.number(vdd / 2),
        "DEVICES": "\n".join(lines)})


def row(edge, mos, temp_c, vdd, values):
    """One switching-point row from a run's figures; both inside the sweep."""
    points = {}
    for name in FIGURES:
        value = values.get(name) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not 0 < value < vdd:
            raise HandoverError(f"{name} of the {edge} edge at {mos}, {temp_c:g} C is "
                                f"not inside the 0 to {vdd:g} V sweep ({value!r})")
        points[name] = float(value)
    return {"edge": edge, "mos": mos, "temp_c": temp_c, "vdd_v": vdd, **points,
            "margin_v": points["post_v"] - points["pre_v"]}


def check(rows, limit_v):
    """The least margin of the rows; raises when it falls below limit_v."""
    if not rows:
        raise HandoverError("no switching points to check")
    least = min(rows, key=lambda entry: entry["margin_v"])
    if not least["margin_v"] >= limit_v:
        raise HandoverError(
            f"the post-latch switches {least['margin_v'] * 1e3:+.0f} mV from the pre-latch on "
            f"the {least['edge']} edge at {least['mos']}, {least['temp_c']:g} C "
            f"({least['post_v']:.3f} against {least['pre_v']:.3f} V), short of the "
            f"{limit_v * 1e3:.0f} mV of {MARGIN_SIGMAS:g} sigma (SR-10)")
    return least


def size(front, runs_dir):
    """Switching points of both edges at every MOS corner and temperature,
    at the supply of each edge's trip, and their least margin."""
    try:
        devices, trips = front["devices"], front["trips_v"]
    except (KeyError, TypeError):
        raise HandoverError("the front end has no device table or trips") from None
    rows, sigmas = [], {}
    for edge in EDGES:
        found = halves(devices, edge)
        sigmas[edge] = margin_sigma(found)
        vdd = trips[edge]
        for mos in MOS_CORNERS:
            for temp_c in TEMPS_C:
                name = f"handover_{edge}_{mos}_{temp_c:g}".replace("-", "m")
                try:
                    values = ngspice.run(name, deck(found, mos, temp_c, vdd), runs_dir, FIGURES)
                except ngspice.SimulationError as error:
                    raise HandoverError(str(error)) from None
                rows.append(row(edge, mos, temp_c, vdd, values))
    margin = limit(sigmas)
    least = check(rows, margin)
    return {"rows": rows, "sigma_v": margin / MARGIN_SIGMAS, "limit_v": margin, "least": least}
