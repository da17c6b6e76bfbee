# ------------------------------------------------------------------------------
# branches.py    Settled branch currents at the budget point
# ------------------------------------------------------------------------------
# Once the block has decided, the passed gain branch (the limiter keeps the
# weaker diode on), the reset of the other branch (its output feeds that
# branch backwards into its mirror) and the clamp pull-up draw from VDD
# beside the core and the divider. They are read from one operating point of
# the record's own devices, with the collector currents drawn as sinks.
import math

from radtripsizer import kit, ngspice
from radtripsizer.netlist import _mos

# nodes of the run; a device with a pin elsewhere is left out
NODES = frozenset({"VDD", "VSS", "D1", "D2", "GA", "GB", "SA", "SB", "NA", "NB",
                   "HB", "HBN", "DET"})

FIGURES = ("supply_a", "clamp_a")


class BranchError(Exception):
    """A branch run that cannot be set up or read."""


def devices(tables):
    """Instance lines of every device of the tables whose pins all lie in
    NODES, and the names of those devices."""
    lines, names = [], []
    for table in tables:
        if not isinstance(table, dict) or not table:
            raise BranchError("a device table of the record is missing or empty")
        for name, device in table.items():
            pins = device.get("pins") if isinstance(device, dict) else None
            if not isinstance(pins, str) or len(pins.split()) != 4:
                raise BranchError(f"device {name} has no four pins ({pins!r})")
            if set(pins.split()) <= NODES:
                try:
                    lines += _mos(name, device)
                except (KeyError, TypeError) as error:
                    raise BranchError(f"device {name} is incomplete ({error})") from None
                names.append(name)
    return lines, names


def _current(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0:
        raise BranchError(f"{what} must be a finite current of at least 0 A, not {value!r}")
    return float(value)


def settled(block, point, runs_dir, name="currents_branches"):
    """Currents of the settled branches at one quiescent point, in A.

    point holds corner, temp_c, vdd_v, ic1_a and ic2_a; it must be a PGOOD-high
    point, as the run holds the handover in that state."""
    if not isinstance(point, dict) or point.get("pgood") is not True:
        raise BranchError("the branch run needs a PGOOD-high quiescent point")
    corner = point.get("corner")
    if corner not in kit.CORNERS:
        raise BranchError(f"unknown corner {corner!r}")
    ic1 = _current(point.get("ic1_a"), "ic1_a")
    ic2 = _current(point.get("ic2_a"), "ic2_a")
    vdd = _current(point.get("vdd_v"), "vdd_v")
    try:
        tables = (block["frontend"]["devices"], block["block"]["devices"])
    except (KeyError, TypeError):
        raise BranchError("the record holds no front-end or block device table") from None
    lines, names = devices(tables)
    for needed in ("MP1", "MP2", "MD2"):
        if needed not in names:
            raise BranchError(f"the branch run has no {needed}")
    deck = ngspice.render(ngspice.template("currents_branches"), {
        "MOS":     kit.CORNERS[corner][0],
        "TEMP":    ngspice.number(point["temp_c"]),
        "VDD":     ngspice.number(vdd),
        "IC1":     ngspice.number(ic1),
        "IC2":     ngspice.number(ic2),
        "DEVICES": "\n".join(lines),
    })
    try:
        found = ngspice.run(name, deck, runs_dir, list(FIGURES))
    except ngspice.SimulationError as error:
        raise BranchError(f"branch run at {corner}: {error}") from None
    clamp = found["clamp_a"]
    gain = found["supply_a"] - ic1 - ic2 - clamp
    # a branch cannot give current back to VDD; a small negative remainder is
    # the solver's residue, anything larger a fault of the run
    if clamp < 0 or gain < -1e-9:
        raise BranchError(f"branch run at {corner} reads gain {gain:.3e} A, clamp {clamp:.3e} A")
    return {"gain_a": max(gain, 0.0), "clamp_a": clamp, "devices": names,
            "corner": corner, "temp_c": point["temp_c"], "vdd_v": vdd}
