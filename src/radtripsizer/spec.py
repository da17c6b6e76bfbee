# ------------------------------------------------------------------------------
# spec.py    Trip specification reader and validator
# ------------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from radtripsizer.record import DEVICE_NX, LAYOUTS, TILE_N, q2_devices

KITS = ("ihp-sg13g2",)
MIN_RESISTOR_WIDTH_UM = 2.0


class SpecError(Exception):
    """A specification that cannot be used, with the field it concerns."""

    def __init__(self, path, field, message):
        self.path = str(path)
        self.field = field
        self.message = message
        super().__init__(f"{self.path}: field '{field}': {message}")


@dataclass(frozen=True)
class Spec:
    path:              str
    block:             str
    kit:               str
    trip_rise_v:       float
    hysteresis_mv:     float
    supply_min_v:      float
    supply_nominal_v:  float
    supply_max_v:      float
    temp_min_c:        float
    temp_max_c:        float
    n:                 int
    k:                 int
    current_a:         float
    resistor_width_um: float
    cell:              str
    array:             str
    leakage_balance:   bool
    core_only:         bool

    @property
    def trip_fall_v(self):
        return self.trip_rise_v - self.hysteresis_mv * 1e-3

    @property
    def temp_mid_c(self):
        return 0.5 * (self.temp_min_c + self.temp_max_c)

    @property
    def q2_devices(self):
        return q2_devices(self.array, self.n, self.k)


# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------
# Each key maps to its type; a table maps to its own schema.

SCHEMA = {
    "block": str,
    "kit":   str,
    "trip": {
        "rise_v":        float,
        "hysteresis_mv": float,
    },
    "supply": {
        "min_v":     float,
        "nominal_v": float,
        "max_v":     float,
    },
    "temperature": {
        "min_c": float,
        "max_c": float,
    },
    "core": {
        "cell":              str,
        "array":             str,
        "n":                 int,
        "k":                 int,
        "current_ua":        float,
        "resistor_width_um": float,
        "leakage_balance":   bool,
        "core_only":         bool,
    },
}

# keys that may be left out, with the value they then take; the core cell
# is named after the block unless given
DEFAULTS = {
    "core.cell":            None,
    "core.array":           "tiles",
    "core.leakage_balance": False,
    "core.core_only":       False,
}


def _walk(path, table, schema, prefix):
    for key in table:
        if key not in schema:
            raise SpecError(path, prefix + key, "unknown key")
    for key, kind in schema.items():
        name = prefix + key
        if key not in table:
            if name in DEFAULTS:
                continue
            raise SpecError(path, name, "missing")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise SpecError(path, name, "must be a table")
            _walk(path, value, kind, name + ".")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(path, name, f"must be a number, not {value!r}")
            if not math.isfinite(value):
                raise SpecError(path, name, f"must be finite, not {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise SpecError(path, name, f"must be an integer, not {value!r}")
        elif kind is bool:
            if not isinstance(value, bool):
                raise SpecError(path, name, f"must be true or false, not {value!r}")
        elif not isinstance(value, kind):
            raise SpecError(path, name, f"must be a string, not {value!r}")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def load(path):
    """Read and check a specification; raise SpecError on the first fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(path, "file", f"cannot be read ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(path, "file", f"garbled TOML ({error})") from None

    _walk(path, table, SCHEMA, "")
    trip, supply = table["trip"], table["supply"]
    temperature, core = table["temperature"], table["core"]

    # kit and block
    if table["kit"] not in KITS:
        raise SpecError(path, "kit", f"kit '{table['kit']}' is not supported "
                                     f"(only {', '.join(KITS)})")
    if not table["block"].isidentifier():
        raise SpecError(path, "block", f"'{table['block']}' is not a cell name")

    # supply and trips
    low, nominal, high = supply["min_v"], supply["nominal_v"], supply["max_v"]
    if not 0 < low < nominal < high:
        raise SpecError(path, "supply", f"needs 0 < min_v < nominal_v < max_v, "
                                        f"got {low}, {nominal}, {high}")
    rise = trip["rise_v"]
    if not low < rise < high:
        raise SpecError(path, "trip.rise_v", f"{rise} V lies outside the supply "
                                             f"range {low} to {high} V")
    hysteresis = trip["hysteresis_mv"]
    if hysteresis <= 0:
        raise SpecError(path, "trip.hysteresis_mv", f"must be positive, not {hysteresis}")
    if rise - hysteresis * 1e-3 <= low:
        raise SpecError(path, "trip.hysteresis_mv", f"puts the falling trip at "
                        f"{rise - hysteresis * 1e-3:.3f} V, below the supply "
                        f"range {low} to {high} V")

    # temperature
    if not temperature["min_c"] < temperature["max_c"]:
        raise SpecError(path, "temperature", "needs min_c < max_c")

    # core cell name and array option
    cell = core.get("cell", f"{table['block']}_core")
    if not cell.isidentifier():
        raise SpecError(path, "core.cell", f"'{cell}' is not a cell name")
    array = core.get("array", DEFAULTS["core.array"])
    if array not in LAYOUTS:
        raise SpecError(path, "core.array", f"must be one of {', '.join(LAYOUTS)}, not '{array}'")
    n, k = core["n"], core["k"]
    if array == "tiles":
        if n not in TILE_N:
            raise SpecError(path, "core.n", f"must be one of {TILE_N} for tiles, not {n}")
        root = math.isqrt(max(k, 0))
        if k < 1 or root * root != k:
            raise SpecError(path, "core.k", f"must be a square number of tiles, not {k}")
    else:
        if not DEVICE_NX[0] <= n <= DEVICE_NX[1]:
            raise SpecError(path, "core.n", f"must lie from {DEVICE_NX[0]} to {DEVICE_NX[1]} "
                                            f"for Q2 devices of Nx = N, not {n}")
        # one Q1 unit and one Q2 device can never share a centroid
        if k < 2:
            raise SpecError(path, "core.k", f"must be 2 or more for a common-centroid "
                                            f"devices array, not {k}")
    if not core["current_ua"] > 0:
        raise SpecError(path, "core.current_ua", f"must be positive, not {core['current_ua']}")
    if core["resistor_width_um"] < MIN_RESISTOR_WIDTH_UM:
        raise SpecError(path, "core.resistor_width_um",
                        f"{core['resistor_width_um']} um is below the "
                        f"{MIN_RESISTOR_WIDTH_UM} um floor for R1 and R2 units")

    return Spec(
        path=str(path),
        block=table["block"],
        kit=table["kit"],
        trip_rise_v=float(rise),
        hysteresis_mv=float(hysteresis),
        supply_min_v=float(low),
        supply_nominal_v=float(nominal),
        supply_max_v=float(high),
        temp_min_c=float(temperature["min_c"]),
        temp_max_c=float(temperature["max_c"]),
        n=core["n"],
        k=core["k"],
        current_a=core["current_ua"] * 1e-6,
        resistor_width_um=float(core["resistor_width_um"]),
        cell=cell,
        array=array,
        leakage_balance=core.get("leakage_balance", DEFAULTS["core.leakage_balance"]),
        core_only=core.get("core_only", DEFAULTS["core.core_only"]),
    )
