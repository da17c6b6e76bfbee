# ------------------------------------------------------------------------------
# gradient.py    Trip shift of a sheet gradient across R1 and R2
# ------------------------------------------------------------------------------
import math
import re

from radtripsizer import equations, layout, netlist, ngspice, sizing, tech
from radtripsizer.record import validate

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

GRADIENT_PER_UM = 1e-4          # 1 % of sheet resistance per 100 um
AXES            = ("x", "y")

# sweep of the balance run: window and step around the sized VINREF
SPAN_V = 2e-3
STEP_V = 1e-5


class GradientError(Exception):
    """A plan, record or run that the gradient figures cannot be taken from."""


# ------------------------------------------------------------------------------
# Unit positions
# ------------------------------------------------------------------------------

def unit_centres(record, plan):
    """Body centres of the R1 and R2 units in um, in series order from E2 and from E."""
    unit = record["resistor_unit"]
    pitch = unit["w_um"] + tech.RES_GAP
    row_pitch = layout._row_pitch(record)
    centres = {}
    for string in ("r1", "r2"):
        places = layout._string_order(plan, string)
        if len(places) != record[string]["units"]:
            raise GradientError(f"plan holds {len(places)} {string.upper()} units, the record "
                                f"{record[string]['units']}")
        centres[string] = [(position * pitch, -row * row_pitch) for row, position in places]
    return centres


def changes(record, plan, gradient=GRADIENT_PER_UM, axis="x"):
    """Relative change of R1 and R2 under a gradient that is zero at the centroid of both."""
    if axis not in AXES:
        raise GradientError(f"axis '{axis}' is not one of {', '.join(AXES)}")
    if not isinstance(gradient, (int, float)) or not math.isfinite(gradient):
        raise GradientError(f"gradient {gradient!r} is not a finite number")
    index = AXES.index(axis)
    centres = unit_centres(record, plan)
    every = centres["r1"] + centres["r2"]
    origin = sum(point[index] for point in every) / len(every)
    return {string: [gradient * (point[index] - origin) for point in points]
            for string, points in centres.items()}


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def trip_shift_mv(record, plan, gradient=GRADIENT_PER_UM, axis="x"):
    """First-order shift of the rising trip, in mV at VDD.

    R2 against R1 moves the PTAT part of VINREF, 2 (R2/R1) DVBE, by the
    difference of their changes. R1 alone also sets the bias current, so
    VBE1 falls by m kT/q times R1's change.
    """
    validate(record)
    bias, found = record["bias"], record["equations"]
    change = {string: sum(values) / len(values)
              for string, values in changes(record, plan, gradient, axis).items()}
    thermal = bias["m_27c"] * equations.K_OVER_Q * equations.kelvin(bias["temp_c"])
    ptat = found["g"] * bias["dvbe_v"]
    vin = ptat * (change["r2"] - change["r1"]) - thermal * change["r1"]
    return vin * found["divider_gain"] * 1e3


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

UNIT_LINE = re.compile(r"^(XR[12])_(\d+) (.* l=)(\S+)( b=0)$")


def _graded_core(record, plan, gradient, axis, name):
    """Core subcircuit text renamed to `name`, each R1 and R2 unit lengthened by its change."""
    unit = record["resistor_unit"]
    # body resistance per um of length at res_typ, as the sizing step takes it
    per_um = sizing.RHIGH_SHEET_OHM / (unit["w_um"] - sizing.RHIGH_WIDTH_LOSS_UM)
    change = changes(record, plan, gradient, axis)
    out = []
    for line in "\n".join(netlist.lines(record)).splitlines():
        if line.startswith((".subckt", ".ends")):
            line = line.replace(record["cell"], name)
        match = UNIT_LINE.match(line)
        if match:
            string, index = match.group(1)[1:].lower(), int(match.group(2)) - 1
            length = unit["l_um"] + change[string][index] * unit["r_ohm"] / per_um
            line = f"{match.group(1)}_{match.group(2)} {match.group(3)}{length:.9g}e-6{match.group(5)}"
        out.append(line)
    graded = sum(1 for line in out if UNIT_LINE.match(line))
    if graded != record["r1"]["units"] + record["r2"]["units"]:
        raise GradientError(f"{graded} unit lines in the core netlist, not "
                            f"{record['r1']['units'] + record['r2']['units']}")
    return out


def simulated_shift_mv(record, plan, runs_dir, gradient=GRADIENT_PER_UM, axis="x"):
    """Shift of the balance VIN between the core as drawn and under the gradient, in mV at VDD."""
    validate(record)
    vinref = record["equations"]["vinref_v"]
    cores = (_graded_core(record, plan, 0.0, axis, "core_flat")
             + [""] + _graded_core(record, plan, gradient, axis, "core_graded"))
    deck = ngspice.render(ngspice.template("core_gradient"), {
        "CORES":     "\n".join(cores),
        "VIN_START": ngspice.number(round(vinref - SPAN_V, 4)),
        "VIN_STOP":  ngspice.number(round(vinref + SPAN_V, 4)),
        "VIN_STEP":  ngspice.number(STEP_V),
        "VCOL":      ngspice.number(round(vinref, 2)),
        "TEMP":      ngspice.number(record["bias"]["temp_c"]),
    })
    try:
        figures = ngspice.run(f"core_gradient_{axis}", deck, runs_dir, ["vin_flat", "vin_graded"])
    except ngspice.SimulationError as error:
        raise GradientError(f"gradient run failed: {error}") from None
    return (figures["vin_graded"] - figures["vin_flat"]) * record["equations"]["divider_gain"] * 1e3


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def worst_mv(shifts):
    """Larger of the x and y shifts, by size, with its axis."""
    for axis in AXES:
        value = shifts.get(f"{axis}_mv")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GradientError(f"gradient shift along {axis} reads {value!r}")
    axis = max(AXES, key=lambda name: abs(shifts[f"{name}_mv"]))
    return abs(shifts[f"{axis}_mv"]), axis


def size(record):
    """Hand shifts of the rising trip for the record's own R1/R2 rows, along x and y."""
    plan = layout.resistor_plan(record)
    return {"gradient_per_um": GRADIENT_PER_UM,
            "x_mv": round(trip_shift_mv(record, plan, axis="x"), 6),
            "y_mv": round(trip_shift_mv(record, plan, axis="y"), 6)}
