# ------------------------------------------------------------------------------
# measure.py    Figures of the uvlo ramp and quiescent benches
# ------------------------------------------------------------------------------
import argparse
import bisect
import collections
import math
import os
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Files and limits
# ------------------------------------------------------------------------------

TRIPS_FILE     = "ramp_trips.txt"
STEPS_FILE     = "ramp_steps.txt"
QUIESCENT_FILE = "quiescent.txt"

RAMP_COLUMNS      = ("time", "v(vdd)", "v(pgood)")
QUIESCENT_COLUMNS = ("time", "i(vdd)")

START_V       = 1.0
EDGE_MOVE_V   = 0.040
EDGE_TIME_S   = 50e-9
AVERAGE_S     = 100e-6

UP, DOWN = 1, -1
NAMES    = {UP: "rising", DOWN: "falling"}

Crossing = collections.namedtuple("Crossing", "time vdd direction index")
Step     = collections.namedtuple("Step", "direction begin start end midpoint")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_waveform(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # columns by name
    header = [name.lower() for name in lines[0][1]]
    columns = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column == name]
        if not found:
            raise MeasureError(f"{path}: no column {name} in the header")
        if len(found) > 1:
            raise MeasureError(f"{path}: column {name} appears {len(found)} times in the header")
        columns[name] = found[0]

    # rows
    wave = {name: [] for name in names}
    numbers = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise MeasureError(f"{path}: line {number} holds {len(tokens)} values "
                               f"for {len(header)} columns")
        values = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: '{token}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: non-finite value '{token}'")
            values.append(value)
        for name in names:
            wave[name].append(values[columns[name]])
        numbers.append(number)
    if len(numbers) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if "time" not in wave:
        return wave

    # ngspice repeats a time point at a breakpoint, so only a decrease is a fault
    times = wave["time"]
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise MeasureError(f"{path}: line {numbers[index]}: time decreases "
                               f"from {times[index - 1]:.9g} s to {times[index]:.9g} s")
    return wave


def value_at(times, values, time):
    index = bisect.bisect_right(times, time) - 1
    if index < 0:
        return values[0]
    if index >= len(times) - 1:
        return values[-1]
    fraction = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def _us(seconds):
    return f"{seconds * 1e6:.6g} us"


# ------------------------------------------------------------------------------
# Crossings of PGOOD through VDD/2
# ------------------------------------------------------------------------------

def crossings(times, vdd, pgood, sign):
    # a sample exactly at VDD/2 keeps the sign before it
    found = []
    previous = sign
    for index in range(1, len(times)):
        before = pgood[index - 1] - vdd[index - 1] / 2
        after = pgood[index] - vdd[index] / 2
        current = previous if after == 0 else (UP if after > 0 else DOWN)
        if current != previous:
            fraction = before / (before - after)
            time = times[index - 1] + fraction * (times[index] - times[index - 1])
            level = vdd[index - 1] + fraction * (vdd[index] - vdd[index - 1])
            found.append(Crossing(time, level, current, index))
        previous = current
    return found


# ------------------------------------------------------------------------------
# Trips
# ------------------------------------------------------------------------------

def measure_trips(path):
    wave = read_waveform(path, RAMP_COLUMNS)
    times, vdd, pgood = (wave[name] for name in RAMP_COLUMNS)

    # samples from VDD first at 1.0 V, the first one interpolated
    first = next((index for index, level in enumerate(vdd) if level >= START_V), None)
    if first is None:
        raise MeasureError(f"{path}: VDD never reaches {START_V:g} V")
    if first > 0 and vdd[first] > START_V:
        fraction = (START_V - vdd[first - 1]) / (vdd[first] - vdd[first - 1])
        times = [times[first - 1] + fraction * (times[first] - times[first - 1])] + times[first:]
        pgood = [pgood[first - 1] + fraction * (pgood[first] - pgood[first - 1])] + pgood[first:]
        vdd = [START_V] + vdd[first:]
    else:
        times, vdd, pgood = times[first:], vdd[first:], pgood[first:]

    # PGOOD already above VDD/2 at 1.0 V is a release there
    released = pgood[0] - vdd[0] / 2 > 0
    found = crossings(times, vdd, pgood, UP if released else DOWN)
    if released:
        found.insert(0, Crossing(times[0], vdd[0], UP, 0))

    ups = sum(1 for crossing in found if crossing.direction == UP)
    downs = len(found) - ups
    if ups > 1 or downs > 1:
        raise MeasureError(f"{path}: PGOOD crosses VDD/2 {ups} times upward "
                           f"and {downs} times downward")

    turn = vdd.index(max(vdd))
    before = [crossing for crossing in found if crossing.index <= turn]
    after = [crossing for crossing in found if crossing.index > turn]
    if not before:
        raise MeasureError(f"{path}: no PGOOD crossing before VDD turns down at {_us(times[turn])}")
    if not after:
        raise MeasureError(f"{path}: no PGOOD crossing after VDD turns down at {_us(times[turn])}")

    rise, fall = before[0], after[0]
    if rise.vdd < fall.vdd:
        raise MeasureError(f"{path}: trip_rise {rise.vdd:.6g} V is below "
                           f"trip_fall {fall.vdd:.6g} V")

    figures = {"trip_rise":  rise.vdd,
               "trip_fall":  fall.vdd,
               "hysteresis": (rise.vdd - fall.vdd) * 1e3}
    notes = [f"trips: VDD at {START_V:g} V at {_us(times[0])}, turns down at {_us(times[turn])}",
             f"release at {_us(rise.time)}, drop at {_us(fall.time)}"]
    return figures, notes


# ------------------------------------------------------------------------------
# Delay steps
# ------------------------------------------------------------------------------

def find_steps(path, times, vdd):
    # each sample against VDD 50 ns earlier
    moves = []
    for index, time in enumerate(times):
        move = vdd[index] - value_at(times, vdd, max(time - EDGE_TIME_S, times[0]))
        moves.append(0 if abs(move) < EDGE_MOVE_V else (UP if move > 0 else DOWN))

    # runs of samples moving the same way
    runs = []
    for index, move in enumerate(moves):
        if move and runs and runs[-1][1] == index - 1 and runs[-1][2] == move:
            runs[-1][1] = index
        elif move:
            runs.append([index, index, move])

    steps = []
    for first, last, _ in runs:
        begin = max(times[first] - EDGE_TIME_S, times[0])
        start = value_at(times, vdd, begin)
        end = vdd[last]
        if end == start:
            raise MeasureError(f"{path}: the edge at {_us(begin)} ends at its start level")
        direction = UP if end > start else DOWN
        middle = (start + end) / 2

        # midpoint where VDD passes the mean of both levels
        previous, midpoint = (begin, start), None
        for index in range(bisect.bisect_right(times, begin), last + 1):
            if (vdd[index] - middle) * direction >= 0:
                fraction = (middle - previous[1]) / (vdd[index] - previous[1])
                midpoint = previous[0] + fraction * (times[index] - previous[0])
                break
            previous = (times[index], vdd[index])
        if midpoint is None:
            raise MeasureError(f"{path}: no midpoint found for the edge at {_us(begin)}")
        steps.append(Step(direction, begin, start, end, midpoint))
    return steps


def measure_delays(path):
    wave = read_waveform(path, RAMP_COLUMNS)
    times, vdd, pgood = (wave[name] for name in RAMP_COLUMNS)

    steps = find_steps(path, times, vdd)
    for direction in (UP, DOWN):
        if not any(step.direction == direction for step in steps):
            raise MeasureError(f"{path}: no {NAMES[direction]} VDD step of "
                               f"{EDGE_MOVE_V * 1e3:g} mV within {EDGE_TIME_S * 1e9:g} ns")

    # the first sample off VDD/2 sets the starting sign
    sign = next((UP if level > 0 else DOWN for level in
                 (p - v / 2 for p, v in zip(pgood, vdd)) if level != 0), DOWN)
    found = crossings(times, vdd, pgood, sign)

    delays = {UP: [], DOWN: []}
    notes = [f"steps: {len(steps)} ({sum(1 for step in steps if step.direction == UP)} rising, "
             f"{sum(1 for step in steps if step.direction == DOWN)} falling)"]
    used = 0
    for number, step in enumerate(steps):
        close = steps[number + 1].begin if number + 1 < len(steps) else math.inf
        inside = [crossing for crossing in found if step.midpoint <= crossing.time < close]
        name = f"the {NAMES[step.direction]} step at {_us(step.midpoint)}"
        if not inside:
            raise MeasureError(f"{path}: no PGOOD crossing after {name}")
        if len(inside) > 1:
            raise MeasureError(f"{path}: PGOOD crosses VDD/2 {len(inside)} times after {name}")
        if inside[0].direction != step.direction:
            raise MeasureError(f"{path}: PGOOD crosses VDD/2 the wrong way after {name}")
        delay = inside[0].time - step.midpoint
        delays[step.direction].append(delay)
        used += 1
        notes.append(f"step {number + 1}: {NAMES[step.direction]} {step.start:.6g} V to "
                     f"{step.end:.6g} V, midpoint {_us(step.midpoint)}, delay {delay * 1e9:.6g} ns")
    notes.append(f"crossings outside the step windows: {len(found) - used}")

    figures = {"delay_rise": max(delays[UP]) * 1e9,
               "delay_fall": max(delays[DOWN]) * 1e9}
    return figures, notes


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def measure_ramp(folder):
    folder = Path(folder)
    trips, trip_notes = measure_trips(folder / TRIPS_FILE)
    delays, delay_notes = measure_delays(folder / STEPS_FILE)
    return {**trips, **delays}, trip_notes + delay_notes


def measure_quiescent(folder):
    path = Path(folder) / QUIESCENT_FILE
    wave = read_waveform(path, QUIESCENT_COLUMNS)
    times, current = wave["time"], wave["i(vdd)"]

    begin = times[-1] - AVERAGE_S
    if begin < times[0]:
        raise MeasureError(f"{path}: spans {_us(times[-1] - times[0])}, "
                           f"shorter than the {_us(AVERAGE_S)} window")

    # trapezoid rule from the interpolated window start
    first = bisect.bisect_right(times, begin)
    points = [(begin, value_at(times, current, begin))] + list(zip(times[first:], current[first:]))
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    supply = -charge / AVERAGE_S * 1e6
    if supply < 0:
        raise MeasureError(f"{path}: mean supply current reads {supply:.6g} uA, "
                           f"so the block feeds the supply")

    figures = {"supply_current": supply}
    notes = [f"quiescent: mean over {_us(begin)} to {_us(times[-1])}"]
    return figures, notes


MEASURES = {"ramp": measure_ramp, "quiescent": measure_quiescent}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py",
                                     description="Figures of the uvlo benches from their waveforms.")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("folder", nargs="?",
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")

    # every figure is computed before the first line is printed
    try:
        figures, notes = MEASURES[arguments.bench](folder)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
