# ------------------------------------------------------------------------------
# capacitance.py    Capacitance of the array nodes for the delay budget
# ------------------------------------------------------------------------------
import math
import numbers

from radtripsizer import netlist, ngspice
from radtripsizer.layout import LayoutError
from radtripsizer.record import RecordError, q2_devices

FREQ_HZ     = 1e5           # one AC point, far below every pole of the array
RES_CORNER  = "res_typ"     # R1/R2 of the core run only set its bias
COLLECTOR_V = 1.0           # core collectors, held by the cascodes

# the kit's cap_typ cmim values (cornerCAP.lib cap_carea and the cmim_core CJSW)
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM  = 40e-18

UNIT_FIGURES = ("cc_unit", "cc_device", "cc_off", "cb_unit", "cb_device", "c_cmim",
                "cbc_unit", "cbc_device", "c_rhigh", "c_hold")
CORE_FIGURES = {"vin": "c_vin", "c1": "c_c1", "c2": "c_c2"}
NODES        = tuple(CORE_FIGURES)
LAYOUTS      = ("devices", "tiles")
HBT_CORNERS  = ("hbt_typ", "hbt_wcs", "hbt_bcs")

# rhigh units probed for their capacitance when no sizes are given, W and L in um
DIVIDER_UNIT_UM = (2.0, 16.83)
HOLD_UNIT_UM    = (0.5, 50.0)


class CapacitanceError(Exception):
    """A garbled record or figure, a failed run or a node sum outside its tolerance."""


# ------------------------------------------------------------------------------
# cmim by hand
# ------------------------------------------------------------------------------

def _real(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def cmim_f(w_um, l_um):
    """cap_cmim of w x l um: area term plus perimeter term, in F."""
    if not (_real(w_um) and _real(l_um) and w_um > 0 and l_um > 0):
        raise CapacitanceError(f"cmim needs positive sizes, not {w_um!r} x {l_um!r} um")
    return CMIM_AREA_F_UM2 * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)


# ------------------------------------------------------------------------------
# Record fields
# ------------------------------------------------------------------------------

def _field(record, table, key, kind):
    """record[table][key]: a count (int, zero allowed) or a positive number
    (float); raises naming the field."""
    section = record.get(table) if isinstance(record, dict) else None
    if not isinstance(section, dict) or key not in section:
        raise CapacitanceError(f"sizing record has no {table}.{key}")
    value = section[key]
    if kind is int:
        good = isinstance(value, int) and not isinstance(value, bool) and value >= 0
        wanted = "a count"
    else:
        good = _real(value) and value > 0
        wanted = "a positive number"
    if not good:
        raise CapacitanceError(f"sizing record {table}.{key} is {value!r}, not {wanted}")
    return value


def _count(record, key):
    """An array count of at least one."""
    value = _field(record, "array", key, int)
    if value < 1:
        raise CapacitanceError(f"sizing record array.{key} is {value}, not 1 or more")
    return value


def _array(record):
    """Counts and Nx of the array roles; off_units may be zero."""
    layout = _field_layout(record)
    n, k, nx = _count(record, "n"), _count(record, "k"), _count(record, "nx")
    off = _field(record, "array", "off_units", int)
    off_nx = _count(record, "off_nx")
    q2, q2_nx = q2_devices(layout, n, k)
    if nx != q2_nx or off_nx != q2_nx:
        raise CapacitanceError(f"sizing record array.nx {nx} and array.off_nx {off_nx} do not "
                               f"follow the {layout} layout (Nx = {q2_nx})")
    return {"layout": layout, "q1": k, "q2": q2, "nx": nx, "ql": off, "off_nx": off_nx}


def _field_layout(record):
    section = record.get("array") if isinstance(record, dict) else None
    if not isinstance(section, dict) or "layout" not in section:
        raise CapacitanceError("sizing record has no array.layout")
    if section["layout"] not in LAYOUTS:
        raise CapacitanceError(f"sizing record array.layout is {section['layout']!r}, "
                               f"not one of {', '.join(LAYOUTS)}")
    return section["layout"]


def _positive(figures, names, where):
    for name in names:
        value = figures.get(name) if isinstance(figures, dict) else None
        if not (_real(value) and value > 0):
            raise CapacitanceError(f"{where}: {name} reads {value!r}, not a positive capacitance")
    return figures


# ------------------------------------------------------------------------------
# Unit probes and node sums
# ------------------------------------------------------------------------------

def unit_caps(record, hbt, temp_c, runs_dir, name, collector_v=COLLECTOR_V,
              divider_um=DIVIDER_UNIT_UM, hold_um=HOLD_UNIT_UM):
    """Collector and base capacitance of one unit, one Q2 device and one off
    device at their bias, and the 10 x 10 um cmim, in F."""
    array = _array(record)
    current = _field(record, "bias", "current_a", float)
    vin = _field(record, "equations", "vinref_v", float)
    deck = ngspice.render(ngspice.template("node_caps"), {
        "HBT":      hbt,
        "TEMP":     ngspice.number(temp_c),
        "FREQ":     ngspice.number(FREQ_HZ),
        "VCOL":     ngspice.number(collector_v),
        "VIN":      ngspice.number(vin),
        "UNIT_A":   ngspice.number(current / array["q1"]),
        "DEVICE_A": ngspice.number(current / array["q2"]),
        "NX":       array["nx"],
        "OFF_NX":   array["off_nx"],
        "RES_W":    ngspice.number(divider_um[0] * 1e-6),
        "RES_L":    ngspice.number(divider_um[1] * 1e-6),
        "HOLD_W":   ngspice.number(hold_um[0] * 1e-6),
        "HOLD_L":   ngspice.number(hold_um[1] * 1e-6),
    })
    try:
        figures = ngspice.run(name, deck, runs_dir, list(UNIT_FIGURES))
    except ngspice.SimulationError as error:
        raise CapacitanceError(f"unit capacitances at {hbt}, {temp_c:g} C: {error}") from None
    return _positive(figures, UNIT_FIGURES, f"unit capacitances at {hbt}, {temp_c:g} C")


def node_caps(record, units):
    """VIN, C1 and C2 as sums of the unit figures over the array counts, in F.

    Q1 units and QL off devices load C1, Q2 devices load C2, Q1 and Q2 bases
    load VIN. In a tiles layout Q2 and QL are units of Nx = 1, which is what
    unit_caps probes there (array.nx = array.off_nx = 1).
    """
    array = _array(record)
    _positive(units, UNIT_FIGURES, "unit capacitances")
    return {
        "vin": array["q1"] * units["cb_unit"] + array["q2"] * units["cb_device"],
        "c1":  array["q1"] * units["cc_unit"] + array["ql"] * units["cc_off"],
        "c2":  array["q2"] * units["cc_device"],
    }


def kick_caps(record, units):
    """Base-collector coupling of Q2 less that of Q1, in F: a step at VIN puts
    this much more charge through MC2 than through MC1."""
    array = _array(record)
    _positive(units, UNIT_FIGURES, "unit capacitances")
    return array["q2"] * units["cbc_device"] - array["q1"] * units["cbc_unit"]


# ------------------------------------------------------------------------------
# Core cell in ngspice
# ------------------------------------------------------------------------------

def core_caps(record, hbt, temp_c, runs_dir, name, collector_v=COLLECTOR_V):
    """VIN, C1 and C2 of the sized core at balance, one AC run a node, in F."""
    vin = _field(record, "equations", "vinref_v", float)
    try:
        core = netlist.lines(record)
    except (RecordError, LayoutError, KeyError, TypeError) as error:
        raise CapacitanceError(f"core netlist: {error}") from None
    deck = ngspice.render(ngspice.template("node_caps_core"), {
        "HBT":  hbt,
        "RES":  RES_CORNER,
        "CORE": "\n".join(core),
        "CELL": record["cell"],
        "TEMP": ngspice.number(temp_c),
        "FREQ": ngspice.number(FREQ_HZ),
        "VIN":  ngspice.number(vin),
        "VCOL": ngspice.number(collector_v),
    })
    try:
        figures = ngspice.run(name, deck, runs_dir, list(CORE_FIGURES.values()))
    except ngspice.SimulationError as error:
        raise CapacitanceError(f"core capacitances at {hbt}, {temp_c:g} C: {error}") from None
    where = f"core capacitances at {hbt}, {temp_c:g} C"
    _positive(figures, CORE_FIGURES.values(), where)
    return {node: figures[figure] for node, figure in CORE_FIGURES.items()}


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(sums, simulated, tolerance):
    """Simulated over summed capacitance of each node; raises naming the worst
    node when any ratio lies outside 1 +- tolerance."""
    if not (_real(tolerance) and 0 < tolerance < 1):
        raise CapacitanceError(f"tolerance must lie between 0 and 1, not {tolerance!r}")
    _positive(sums, NODES, "node sums")
    _positive(simulated, NODES, "simulated nodes")
    ratios = {node: simulated[node] / sums[node] for node in NODES}
    outside = {node: ratio for node, ratio in ratios.items() if abs(ratio - 1) > tolerance}
    if outside:
        node = max(outside, key=lambda key: abs(outside[key] - 1))
        listed = ", ".join(f"{key} {value:.3f}" for key, value in outside.items())
        raise CapacitanceError(f"node {node}: simulated {simulated[node] * 1e15:.1f} fF is "
                               f"{ratios[node]:.3f} times the sum {sums[node] * 1e15:.1f} fF "
                               f"(limit 1 +- {tolerance:g}; outside: {listed})")
    return ratios
