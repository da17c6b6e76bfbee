# ------------------------------------------------------------------------------
# benchchecks.py    Bench figures against a second run or a prediction
# ------------------------------------------------------------------------------
import math
from pathlib import Path

from radtripsizer import blockbench, ngspice

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

TRIP_LIMIT_MV   = 2.0
DELAY_LIMIT_NS  = 1.0
SUM_TOLERANCE   = 0.01
RATIO_TOLERANCE = 0.10

# ------------------------------------------------------------------------------
# Slow ramp
# ------------------------------------------------------------------------------

# Each slow window runs from BEFORE_V on the settled side of the trip to
# AFTER_V past it. Both exceed the trip limit, so a trip read in a hold or on
# a fast segment misses the limit instead of passing.
BEFORE_V    = 0.010
AFTER_V     = 0.005
SLOW_V_S    = 10.0
FAST_V_S    = 1.0e4
HOLD_S      = 100e-6
TOP_HOLD_S  = 20e-6
POWER_UP_S  = (1e-6, 21e-6)
BOTTOM_V    = 2.5
TOP_V       = 3.63
TAIL_S      = 5e-6

SLOW_FILE   = "ramp_trips.txt"

# ------------------------------------------------------------------------------
# Branch currents
# ------------------------------------------------------------------------------

# op vectors of the kit devices, one a pin, None where none exists. Each
# reads the current out of the device at its pin (a leading minus negates
# the vector), so the current drawn from a net is minus that.
PIN_VECTORS = {
    "sg13_hv_pmos": ("ide", "ige", "ise", "ibe"),
    "sg13_hv_nmos": ("ide", "ige", "ise", "ibe"),
    "rhigh":        ("ibody", "-ibody", None),
    "cap_cmim":     ("i", "-i"),
}
INNER = {"sg13_hv_pmos": "nsg13_hv_pmos", "sg13_hv_nmos": "nsg13_hv_nmos", "rhigh": "nr1",
         "cap_cmim": "r1"}

# the kit's cmim is a series resistor and a capacitor, read through the resistor
PREFIX = {"cap_cmim": "r"}

BRANCH_FILE = "branches.txt"
AVERAGE_S   = 100e-6


class CheckError(Exception):
    """A comparison that failed or could not be made."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{name} is not a finite number ({value!r})")
    return float(value)


def _measure():
    try:
        return blockbench.measure_module()
    except blockbench.BenchError as error:
        raise CheckError(str(error)) from None


# ------------------------------------------------------------------------------
# Trips at a ramp ten times slower (DR-11)
# ------------------------------------------------------------------------------

def slow_points(rise, fall):
    """PWL points of VDD that cross each trip slowly from a settled start."""
    rise = _number("trip_rise", rise)
    fall = _number("trip_fall", fall)
    rise_low, rise_high = rise - BEFORE_V, rise + AFTER_V
    fall_high, fall_low = fall + BEFORE_V, fall - AFTER_V
    if not (BOTTOM_V < rise_low and rise_high < TOP_V and BOTTOM_V < fall_low
            and fall_high < TOP_V):
        raise CheckError(f"trips {rise:.6g} V and {fall:.6g} V leave no slow window "
                         f"between {BOTTOM_V:g} and {TOP_V:g} V")

    points = [(0.0, 0.0), (POWER_UP_S[0], 0.0), (POWER_UP_S[1], BOTTOM_V)]

    def ramp(level, rate):
        time, previous = points[-1]
        points.append((time + abs(level - previous) / rate, level))

    def hold(span):
        time, level = points[-1]
        points.append((time + span, level))

    # rising window
    ramp(rise_low, FAST_V_S)
    hold(HOLD_S)
    ramp(rise_high, SLOW_V_S)
    ramp(TOP_V, FAST_V_S)
    hold(TOP_HOLD_S)

    # falling window
    ramp(fall_high, FAST_V_S)
    hold(HOLD_S)
    ramp(fall_low, SLOW_V_S)
    ramp(BOTTOM_V, FAST_V_S)
    hold(TAIL_S)
    return points


def slow_deck(text, rise, fall):
    """Slow-ramp template with its PWL points and stop time filled in."""
    points = slow_points(rise, fall)
    pwl = " ".join(f"{ngspice.number(time)} {ngspice.number(level)}" for time, level in points)
    try:
        return ngspice.render(text, {"POINTS": pwl, "STOP": ngspice.number(points[-1][0])})
    except ngspice.SimulationError as error:
        raise CheckError(f"slow-ramp deck: {error}") from None


def read_trips(path):
    """Trips of one ramp file, read by the bench measure."""
    measure = _measure()
    try:
        figures, _ = measure.measure_trips(path)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    return {name: figures[name] for name in ("trip_rise", "trip_fall")}


def slow_trips(text, folder, netlist, rise, fall, corner="tt", temp=27.0, vdd=3.3):
    """Run the slow ramp around the given trips and read its trips."""
    deck = blockbench.deck(slow_deck(text, rise, fall), netlist, corner, temp, vdd)
    blockbench.simulate(deck, folder, netlist)
    return read_trips(Path(folder) / SLOW_FILE)


def check_trips(bench, slow, limit_mv=TRIP_LIMIT_MV):
    """Bench trips against slow-ramp trips; the differences in mV."""
    differences = {}
    for name in ("trip_rise", "trip_fall"):
        if name not in bench or name not in slow:
            raise CheckError(f"{name} is missing from a run")
        difference = (_number(name, bench[name]) - _number(name, slow[name])) * 1e3
        if abs(difference) > limit_mv:
            raise CheckError(f"{name} reads {bench[name]:.6g} V on the bench and "
                             f"{slow[name]:.6g} V at the slow ramp, {difference:+.3f} mV "
                             f"against a limit of {limit_mv:g} mV")
        differences[name] = difference
    return differences


# ------------------------------------------------------------------------------
# Delay against a hand reading
# ------------------------------------------------------------------------------

def crossing(row_before, row_after, level):
    """Time where a linear segment between two (time, value) rows meets level."""
    (t0, v0), (t1, v1) = row_before, row_after
    for name, value in (("t0", t0), ("v0", v0), ("t1", t1), ("v1", v1), ("level", level)):
        _number(name, value)
    if t1 <= t0 or not min(v0, v1) <= level <= max(v0, v1) or v0 == v1:
        raise CheckError(f"rows ({t0:.9g}, {v0:.9g}) and ({t1:.9g}, {v1:.9g}) "
                         f"do not bracket {level:.9g}")
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def check_delay_reading(measured_ns, hand_ns, limit_ns=DELAY_LIMIT_NS):
    """Measured delay against a hand reading; the difference in ns."""
    difference = _number("measured delay", measured_ns) - _number("hand delay", hand_ns)
    if abs(difference) > limit_ns:
        raise CheckError(f"measure reads {measured_ns:.6g} ns and the hand reading "
                         f"{hand_ns:.6g} ns, {difference:+.3f} ns against a limit of "
                         f"{limit_ns:g} ns")
    return difference


# ------------------------------------------------------------------------------
# Supply current against its branches
# ------------------------------------------------------------------------------

def _instances(text, subckt):
    # instance lines of one subcircuit, continuation lines joined
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(line)
    raise CheckError(f"no complete subcircuit {subckt} in the netlist")


def branch_vectors(text, net="VDD", subckt="uvlo", instance="xdut"):
    """Current vectors of every device with a pin on net, each with its sign."""
    ports, lines = _instances(text, subckt.lower())
    if net not in ports:
        raise CheckError(f"{net} is not a port of {subckt}")

    vectors = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        name = words[0].lower()
        if not name.startswith("x"):
            raise CheckError(f"{words[0]} is not a kit device instance")
        model, pins = words[-1], words[1:-1]
        if net not in pins:
            continue
        if model not in PIN_VECTORS or len(pins) != len(PIN_VECTORS[model]):
            raise CheckError(f"{words[0]} ({model}) is on {net} with no current vector")
        for pin, vector in zip(pins, PIN_VECTORS[model]):
            if pin != net:
                continue
            if vector is None:
                raise CheckError(f"{words[0]} ({model}) is on {net} at a pin with no "
                                 f"current vector")
            sign = 1.0 if vector.startswith("-") else -1.0
            prefix = PREFIX.get(model, "n")
            vectors.append((f"@{prefix}.{instance}.{name}.{INNER[model]}[{vector.lstrip('-')}]",
                            sign))
    if not vectors:
        raise CheckError(f"no device of {subckt} is on {net}")
    return vectors


def branch_deck(text, vectors):
    """Branch template with its saved vectors filled in."""
    names = " ".join(vector for vector, _ in vectors)
    try:
        return ngspice.render(text, {"VECTORS": names})
    except ngspice.SimulationError as error:
        raise CheckError(f"branch deck: {error}") from None


def window_mean(times, values, span=AVERAGE_S):
    """Trapezoid mean over the last span of a waveform."""
    begin = times[-1] - span
    if begin < times[0]:
        raise CheckError(f"waveform spans {(times[-1] - times[0]) * 1e6:.6g} us, "
                         f"shorter than {span * 1e6:.6g} us")
    points = []
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= begin:
            continue
        if t0 < begin:
            fraction = (begin - t0) / (t1 - t0)
            points.append((begin, values[index - 1] + fraction * (values[index] - values[index - 1])))
        points.append((t1, values[index]))
    charge = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return charge / span


def branch_currents(path, vectors, span=AVERAGE_S):
    """Mean current drawn through each vector over the last span, in uA."""
    measure = _measure()
    names = ["time"] + [vector for vector, _ in vectors]
    try:
        wave = measure.read_waveform(path, names)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    return {vector: sign * window_mean(wave["time"], wave[vector], span) * 1e6
            for vector, sign in vectors}


def check_sum(supply, branches, tolerance=SUM_TOLERANCE):
    """Supply current against the sum of its branches; the relative error."""
    supply = _number("supply current", supply)
    if not branches:
        raise CheckError("no branch currents to add")
    total = sum(_number(name, value) for name, value in branches.items())
    if total <= 0:
        raise CheckError(f"branch currents add to {total:.6g} uA, which is no supply current")
    relative = (supply - total) / total
    if abs(relative) > tolerance:
        raise CheckError(f"supply current {supply:.6g} uA misses the branch sum "
                         f"{total:.6g} uA by {relative * 100:+.2f} % "
                         f"(tolerance {tolerance * 100:g} %)")
    return relative


# ------------------------------------------------------------------------------
# Predictions of the sizing record (DR-2, DR-9)
# ------------------------------------------------------------------------------

def budget(record, name, unit):
    """Value of one budget line of the sizing record."""
    lines = [line for line in record.get("budgets", []) if isinstance(line, dict)
             and line.get("name") == name]
    if len(lines) != 1:
        raise CheckError(f"the record holds {len(lines)} budget lines named '{name}'")
    if lines[0].get("unit") != unit:
        raise CheckError(f"budget '{name}' is in {lines[0].get('unit')!r}, not {unit}")
    return _number(f"budget '{name}'", lines[0].get("value"))


def worst_delay(figures):
    """Larger of delay_rise and delay_fall, with its name."""
    values = {name: _number(name, figures[name]) if name in figures else None
              for name in ("delay_rise", "delay_fall")}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise CheckError(f"{', '.join(missing)} is missing from the run")
    name = max(values, key=values.get)
    return name, values[name]


def check_ratio(predicted, measured, tolerance=RATIO_TOLERANCE):
    """Measured against predicted; the error relative to the prediction."""
    predicted = _number("prediction", predicted)
    measured = _number("bench figure", measured)
    if predicted <= 0:
        raise CheckError(f"prediction {predicted:.6g} is not positive")
    relative = (measured - predicted) / predicted
    if abs(relative) > tolerance:
        raise CheckError(f"bench reads {measured:.6g} against the predicted {predicted:.6g}, "
                         f"{relative * 100:+.1f} % (tolerance {tolerance * 100:g} %)")
    return relative


# ------------------------------------------------------------------------------
# Figures against the specification's limits
# ------------------------------------------------------------------------------

def check_limits(figures, limits):
    """Each figure inside its (min, max); one error names every figure outside."""
    outside = []
    for name, (low, high) in limits.items():
        if name not in figures:
            raise CheckError(f"{name} is missing from the run")
        value = _number(name, figures[name])
        if (low is not None and value < low) or (high is not None and value > high):
            outside.append(f"{name} lies outside the specification's limits: {value:.6g} "
                           f"against {low} to {high}")
    if outside:
        raise CheckError("; ".join(outside))
    return {name: float(figures[name]) for name in limits}
