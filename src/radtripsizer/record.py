# ------------------------------------------------------------------------------
# record.py    Sizing record: the one input of every generator
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

# array options: tiles of Nx = 1 units, or K Q2 devices of Nx = N
LAYOUTS   = ("tiles", "devices")
TILE_N    = (4, 8)
DEVICE_NX = (2, 10)

# required keys of each section, with their types
FIELDS = {
    "cell":          str,
    "kit":           str,
    "spec":          str,
    "generator":     str,
    "array":         dict,
    "resistor_unit": dict,
    "r1":            dict,
    "r2":            dict,
    "bias":          dict,
    "vbe_fit":       dict,
    "equations":     dict,
}
ARRAY_FIELDS    = {"layout": str, "n": int, "k": int, "nx": int, "off_units": int}
OFF_FIELDS      = {"off_nx": int}
UNIT_FIELDS     = {"w_um": float, "l_um": float, "r_ohm": float}
STRING_FIELDS   = {"units": int, "r_ohm": float}


def q2_devices(layout, n, k):
    """Q2 as (instance count, Nx): N K units of a tile array, or K devices of Nx = N."""
    if layout == "devices":
        return k, n
    return n * k, 1


class RecordError(Exception):
    """A sizing record that is missing, garbled or incomplete."""


def _check(table, fields, where):
    for key, kind in fields.items():
        if key not in table:
            raise RecordError(f"{where}: missing '{key}'")
        value = table[key]
        if kind is float:
            ok = isinstance(value, (int, float)) and not isinstance(value, bool)
        else:
            ok = isinstance(value, kind) and not isinstance(value, bool)
        if not ok:
            raise RecordError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")


def validate(record, where="sizing record"):
    if not isinstance(record, dict):
        raise RecordError(f"{where}: not a JSON object")
    _check(record, FIELDS, where)
    _check(record["array"], ARRAY_FIELDS, f"{where}: array")
    _check(record["resistor_unit"], UNIT_FIELDS, f"{where}: resistor_unit")
    _check(record["r1"], STRING_FIELDS, f"{where}: r1")
    _check(record["r2"], STRING_FIELDS, f"{where}: r2")
    if not record["cell"].isidentifier():
        raise RecordError(f"{where}: '{record['cell']}' is not a cell name")
    if record["r1"]["units"] < 1 or record["r2"]["units"] < 1:
        raise RecordError(f"{where}: a string needs at least one unit")
    _check_array(record["array"], f"{where}: array")
    return record


def _check_array(array, where):
    layout, n, k, nx = array["layout"], array["n"], array["k"], array["nx"]
    if layout not in LAYOUTS:
        raise RecordError(f"{where}: layout '{layout}' is not one of {', '.join(LAYOUTS)}")
    if layout == "tiles":
        root = math.isqrt(max(k, 0))
        if n not in TILE_N:
            raise RecordError(f"{where}: no tile pattern for N = {n} (4 or 8)")
        if k < 1 or root * root != k:
            raise RecordError(f"{where}: K = {k} is not a square number of tiles")
        if nx != 1:
            raise RecordError(f"{where}: tiles are built of Nx = 1 units, not Nx = {nx}")
    else:
        if not DEVICE_NX[0] <= n <= DEVICE_NX[1]:
            raise RecordError(f"{where}: N = {n} lies outside Nx = {DEVICE_NX[0]} to {DEVICE_NX[1]}")
        if nx != n:
            raise RecordError(f"{where}: Q2 devices need Nx = N = {n}, not {nx}")
        # one Q1 unit and one Q2 device can never share a centroid
        if k < 2:
            raise RecordError(f"{where}: K = {k} Q1 unit and Q2 device cannot be common-centroid "
                              f"(K must be 2 or more)")
    if array["off_units"] < 0:
        raise RecordError(f"{where}: off_units must not be negative, not {array['off_units']}")

    # QL are built like Q2: units in tiles, Nx = N devices in a devices array.
    # A record without off_nx is read as that only where nothing else could
    # have been meant; older devices records counted QL as units.
    if "off_nx" not in array:
        if layout == "devices" and array["off_units"] > 0:
            raise RecordError(f"{where}: missing 'off_nx' for {array['off_units']} off devices "
                              f"(size the record again)")
        return
    _check(array, OFF_FIELDS, where)
    if array["off_nx"] != nx:
        raise RecordError(f"{where}: off devices of the {layout} layout need Nx = {nx}, "
                          f"not off_nx = {array['off_nx']}")


def significant(value, digits=7):
    """value rounded to digits significant figures, so records stay byte-stable."""
    return float(f"{value:.{digits}g}")


def rounded(value, digits=7):
    """Every float of a nested dict or list rounded to digits significant figures."""
    if isinstance(value, float):
        return significant(value, digits)
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    return value


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: garbled JSON ({error})") from None
    return validate(record, str(path))


def save(record, path):
    validate(record)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2, sort_keys=False) + "\n")
    return path
