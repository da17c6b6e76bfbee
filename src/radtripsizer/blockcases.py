# ------------------------------------------------------------------------------
# blockcases.py    Forced-high power-up and core-and-load cases of uvlo
# ------------------------------------------------------------------------------
import collections
import math
import re
import tomllib
from pathlib import Path

from radtripsizer import blockbench, ngspice

LIMITS = blockbench.ROOT / "signoff" / "uvlo.limits.toml"

FORCED_FILE    = "forced_high.txt"
FORCED_COLUMNS = ("time", "v(vdd)", "v(pgood)", "v(xdut.pl)", "v(xdut.plb)")
UP_FILE        = "core_load_up.txt"
DOWN_FILE      = "core_load_down.txt"
LOAD_COLUMNS   = ("v(vin)", "v(d1)", "v(d2)")

START_V        = 1.0
START_TOL_V    = 1e-3
FORCED_TOP_V   = 3.1
HELD_HIGH      = 0.9
HELD_LOW       = 0.1

LOAD_VDD_V     = 2.9
LOAD_LIMIT_V   = 0.5e-3

LOAD_DEVICES   = ("MC1", "MC2", "MP1", "MP2", "MP3", "MP4")
LIMITERS       = ("MEQ",)
CROSS_PAIRS    = (("MP3", "MP1"), ("MP4", "MP2"))

UP, DOWN = 1, -1

Start     = collections.namedtuple("Start", "vdd pgood pl plb")
ForcedRun = collections.namedtuple("ForcedRun", "start crossings top")
Change    = collections.namedtuple("Change", "vin before")
LoadRun   = collections.namedtuple("LoadRun", "up down hysteresis")


class CaseError(Exception):
    """A case whose waveform cannot be read or whose figure breaks its limit."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Named columns of an ngspice wrdata file, read by the bench measure."""
    try:
        measure = blockbench.measure_module()
    except blockbench.BenchError as error:
        raise CaseError(str(error)) from None
    try:
        return measure.read_waveform(path, names)
    except measure.MeasureError as error:
        raise CaseError(str(error)) from None


def limits(name="trip_rise", path=LIMITS):
    """Least and greatest value of one row of the specification table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: unreadable ({error})") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise CaseError(f"{path}: row {name} appears {len(rows)} times")
    low, high = rows[0].get("min"), rows[0].get("max")
    if not all(isinstance(value, (int, float)) for value in (low, high)) or low >= high:
        raise CaseError(f"{path}: row {name} has no window (min {low}, max {high})")
    return float(low), float(high)


# ------------------------------------------------------------------------------
# Forced-high power-up
# ------------------------------------------------------------------------------

def forced_run(path):
    """Start levels, PGOOD crossings and top VDD of one forced-high run."""
    wave = read_columns(path, FORCED_COLUMNS)
    times, vdd, pgood, pl, plb = (wave[name] for name in FORCED_COLUMNS)
    start = Start(vdd[0], pgood[0], pl[0], plb[0])

    # crossings of PGOOD through VDD/2 as the bench measure finds them, from
    # the side PGOOD starts on (a start exactly at VDD/2 counts as low)
    found = blockbench.measure_module().crossings(times, vdd, pgood,
                                                  UP if pgood[0] > vdd[0] / 2 else DOWN)
    return ForcedRun(start, found, max(vdd))


def check_forced_high(path, window=None):
    """The one PGOOD release of a forced-high run, held against the trip window."""
    low, high = window or limits("trip_rise")
    run = forced_run(path)
    start = run.start

    # start state
    if abs(start.vdd - START_V) > START_TOL_V:
        raise CaseError(f"{path}: VDD starts at {start.vdd:.6g} V, not {START_V:g} V")
    if start.pl < HELD_HIGH * start.vdd or start.plb > HELD_LOW * start.vdd:
        raise CaseError(f"{path}: the pre-latch is not held high at the start "
                        f"(PL {start.pl:.4g} V, PLB {start.plb:.4g} V at VDD {start.vdd:.4g} V)")
    if start.pgood > start.vdd / 2:
        raise CaseError(f"{path}: PGOOD starts high ({start.pgood:.4g} V at VDD "
                        f"{start.vdd:.4g} V)")
    if run.top < high:
        raise CaseError(f"{path}: VDD stops at {run.top:.6g} V, below the window top {high:g} V")

    # crossings
    if not run.crossings:
        raise CaseError(f"{path}: PGOOD never crosses VDD/2")
    first = run.crossings[0]
    if not low <= first.vdd <= high:
        raise CaseError(f"{path}: PGOOD first crosses VDD/2 at {first.vdd:.6g} V, outside "
                        f"{low:g} to {high:g} V ({len(run.crossings)} crossings)")
    if len(run.crossings) > 1:
        raise CaseError(f"{path}: PGOOD crosses VDD/2 {len(run.crossings)} times, first "
                        f"at {first.vdd:.6g} V")
    return first


def simulate_forced_high(text, folder, netlist, corner="tt", temp=27.0):
    """Run the forced-high deck; the waveform file is returned."""
    deck = blockbench.deck(text, netlist, corner, temp, FORCED_TOP_V)
    blockbench.simulate(deck, folder, netlist)
    return Path(folder) / FORCED_FILE


# ------------------------------------------------------------------------------
# Core-and-load deck from the block netlist
# ------------------------------------------------------------------------------

def block_body(text):
    """Lines of the uvlo subcircuit."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+uvlo\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\s+uvlo\s*$", line)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CaseError("netlist has no single uvlo subcircuit")
    return [line.strip() for line in lines[starts[0] + 1:ends[0]] if line.strip()]


def instances(body, name):
    """Lines of one device, whole or split into numbered parts."""
    pattern = re.compile(rf"X{name}(_\d+)?\s")
    found = [line for line in body if pattern.match(line)]
    if not found:
        raise CaseError(f"netlist has no device {name}")
    return found


def size(line, key):
    match = re.search(rf"\s{key}=(\S+)", line)
    if not match:
        raise CaseError(f"no {key}= in '{line}'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise CaseError(f"unreadable {key}= in '{line}'") from None
    if not math.isfinite(value) or value <= 0:
        raise CaseError(f"{key}= out of range in '{line}'")
    return value


def width(lines):
    """Total width of a device's parts, which must share one length."""
    if len({size(line, "l") for line in lines}) != 1:
        raise CaseError(f"parts of {lines[0].split()[0]} differ in length")
    return sum(size(line, "w") for line in lines)


def squares(body, name):
    """Resistance of one divider leg in rhigh squares."""
    lines = [line for line in body if re.match(rf"X{name}_\d+\s", line)]
    if not lines:
        raise CaseError(f"netlist has no divider leg {name}")
    return sum(size(line, "l") / size(line, "w") for line in lines)


def cascode_ratio(body):
    """VCAS over VIN while MH bypasses RH."""
    return (squares(body, "RB") + squares(body, "RC")) / squares(body, "RC")


def alpha(body):
    """Cross-coupled over diode width of the latch load, equal on both sides."""
    ratios = []
    for cross, diode in CROSS_PAIRS:
        cross_lines, diode_lines = instances(body, cross), instances(body, diode)
        if size(cross_lines[0], "l") != size(diode_lines[0], "l"):
            raise CaseError(f"{cross} and {diode} differ in length")
        ratios.append(width(cross_lines) / width(diode_lines))
    if not math.isclose(*ratios, rel_tol=1e-9):
        raise CaseError(f"the two sides of the load differ ({ratios[0]:.6g}, {ratios[1]:.6g})")
    return ratios[0]


def load_devices(text):
    """Core, cascode and load lines of the block, as the netlist has them."""
    body = block_body(text)
    cores = [line for line in body if line.split()[0] == "XCORE"]
    if len(cores) != 1 or cores[0].split()[1:] != ["VIN", "C1", "C2", "VSS", "uvlo_core"]:
        raise CaseError("netlist has no single XCORE VIN C1 C2 VSS uvlo_core")
    groups = {name: instances(body, name) for name in LOAD_DEVICES}
    for name in LIMITERS:
        if any(line.startswith(f"X{name} ") for line in body):
            groups[name] = instances(body, name)

    # the held cascode gates sit at VCAS once settled, which the case drives
    lines = [line for name in groups for line in groups[name]]
    return cores + [re.sub(r"\bVCASG\b", "VCAS", line) for line in lines]


def core_load_deck(template, netlist, corner="tt", temp=27.0):
    """Run deck of the core-and-load case from its template and the netlist."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{netlist}: unreadable ({error})") from None
    values = {"DEVICES": "\n".join(load_devices(text)),
              "RATIO":   ngspice.number(cascode_ratio(block_body(text)))}
    try:
        bench = ngspice.render(template, values)
    except ngspice.SimulationError as error:
        raise CaseError(str(error)) from None
    return blockbench.deck(bench, netlist, corner, temp, LOAD_VDD_V)


def simulate_core_load(template, folder, netlist, corner="tt", temp=27.0):
    """Run the core-and-load sweeps; the run folder is returned."""
    blockbench.simulate(core_load_deck(template, netlist, corner, temp), folder, netlist)
    return Path(folder)


# ------------------------------------------------------------------------------
# Load hysteresis
# ------------------------------------------------------------------------------

def sign_change(path, direction):
    """VIN where D1 - D2 changes sign on one sweep, which must be monotonic."""
    wave = read_columns(path, LOAD_COLUMNS)
    vin = wave["v(vin)"]
    difference = [d1 - d2 for d1, d2 in zip(wave["v(d1)"], wave["v(d2)"])]
    if any((later - earlier) * direction <= 0 for earlier, later in zip(vin, vin[1:])):
        raise CaseError(f"{path}: VIN does not {'rise' if direction == UP else 'fall'} "
                        f"at every point")

    # a sample exactly at zero keeps the sign before it
    changes = []
    positive = difference[0] > 0
    for index in range(1, len(vin)):
        before, after = difference[index - 1], difference[index]
        now = positive if after == 0 else after > 0
        if now != positive:
            fraction = before / (before - after)
            changes.append(Change(vin[index - 1] + fraction * (vin[index] - vin[index - 1]),
                                  UP if positive else DOWN))
        positive = now
    if not changes:
        raise CaseError(f"{path}: D1 - D2 never changes sign from {vin[0]:.6g} V "
                        f"to {vin[-1]:.6g} V")
    if len(changes) > 1:
        raise CaseError(f"{path}: D1 - D2 changes sign {len(changes)} times")
    return changes[0]


def load_hysteresis(folder):
    """Sign changes of D1 - D2 going up and down, and their difference in V."""
    folder = Path(folder)
    up = sign_change(folder / UP_FILE, UP)
    down = sign_change(folder / DOWN_FILE, DOWN)
    if up.before == down.before:
        raise CaseError(f"{folder}: D1 - D2 takes opposite signs below balance "
                        f"on the two sweeps")
    return LoadRun(up.vin, down.vin, up.vin - down.vin)


def check_load(folder, limit=LOAD_LIMIT_V):
    """Load hysteresis at VIN, held within the limit either way."""
    run = load_hysteresis(folder)
    if abs(run.hysteresis) > limit:
        raise CaseError(f"{folder}: load hysteresis {run.hysteresis * 1e3:.4g} mV at VIN "
                        f"(up {run.up:.6g} V, down {run.down:.6g} V), "
                        f"beyond {limit * 1e3:g} mV")
    return run
