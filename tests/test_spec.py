# ------------------------------------------------------------------------------
# test_spec.py    Specification reader and bad-input cases
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from radtripsizer import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec"
DEFAULT = ROOT / "specs" / "uvlo.toml"
TILE    = ROOT / "specs" / "uvlo_n4.toml"     # one tile of N = 4, whose lines the variants edit

# case file, field named in the error, words of the message
BAD = [
    ("garbled.toml",                 "file",                   "garbled TOML"),
    ("unknown_key.toml",             "supply.max_vdd",         "unknown key"),
    ("trip_above_supply.toml",       "trip.rise_v",            "outside the supply range"),
    ("trip_below_supply.toml",       "trip.rise_v",            "outside the supply range"),
    ("nokit.toml",                   "kit",                    "'nokit' is not supported"),
    ("hysteresis_below_supply.toml", "trip.hysteresis_mv",     "below the supply range"),
    ("resistor_too_narrow.toml",     "core.resistor_width_um", "below the 2.0 um floor"),
    ("missing.toml",                 "file",                   "cannot be read"),
]


def _variant(tmp_path, old, new):
    text = TILE.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_default_spec_reads():
    value = spec.load(DEFAULT)
    assert value.kit == "ihp-sg13g2"
    assert value.trip_rise_v == pytest.approx(2.90)
    assert value.supply_max_v == pytest.approx(3.63)
    assert (value.n, value.k) == (8, 49)
    assert (value.cell, value.array, value.leakage_balance) == ("uvlo_core", "devices", True)
    assert value.q2_devices == (49, 8)
    assert value.trip_fall_v == pytest.approx(2.75)
    assert value.temp_mid_c == pytest.approx(42.5)


@pytest.mark.parametrize("name, field, words", BAD)
def test_bad_case_names_field(name, field, words):
    with pytest.raises(spec.SpecError) as raised:
        spec.load(CASES / name)
    assert raised.value.field == field
    assert words in str(raised.value)


# ------------------------------------------------------------------------------
# Limits, each side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, field", [
    ("rise_v        = 2.90", "rise_v        = 3.63",  "trip.rise_v"),
    ("rise_v        = 2.90", "rise_v        = 1.0",   "trip.rise_v"),
    ("hysteresis_mv = 150",  "hysteresis_mv = 0",     "trip.hysteresis_mv"),
    ("n                 = 4", "n                 = 6", "core.n"),
    ("k                 = 1", "k                 = 8", "core.k"),
    ("k                 = 1", "k                 = 0", "core.k"),
    ("current_ua        = 0.5", "current_ua        = 0", "core.current_ua"),
    ("min_c = -40",          "min_c = 125",           "temperature"),
    ("rise_v        = 2.90", "rise_v        = \"2.90\"", "trip.rise_v"),
    ("n                 = 4", "n                 = 4.0", "core.n"),
    ('array             = "tiles"',    'array             = "tile"',      "core.array"),
    ("leakage_balance   = false",      "leakage_balance   = 0",           "core.leakage_balance"),
    ('cell              = "uvlo_core_n4"', 'cell              = "uvlo core"', "core.cell"),
    ('cell              = "uvlo_core_n4"', "cell              = 1",           "core.cell"),
])
def test_just_past_limit_fails(tmp_path, old, new, field):
    with pytest.raises(spec.SpecError) as raised:
        spec.load(_variant(tmp_path, old, new))
    assert raised.value.field == field


@pytest.mark.parametrize("old, new", [
    ("rise_v        = 2.90", "rise_v        = 3.62"),
    ("rise_v        = 2.90", "rise_v        = 1.16"),
    ("n                 = 4", "n                 = 8"),
    ("k                 = 1", "k                 = 9"),
    ("resistor_width_um = 2.0", "resistor_width_um = 2.5"),
])
def test_just_inside_limit_passes(tmp_path, old, new):
    spec.load(_variant(tmp_path, old, new))


# ------------------------------------------------------------------------------
# Array options
# ------------------------------------------------------------------------------

DEVICES = 'array             = "devices"'
TILES = 'array             = "tiles"'


def _devices(tmp_path, n, k):
    text = (TILE.read_text().replace(TILES, DEVICES)
            .replace("n                 = 4", f"n                 = {n}")
            .replace("k                 = 1", f"k                 = {k}"))
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("n, k, field", [(11, 2, "core.n"), (1, 2, "core.n"), (10, 1, "core.k")])
def test_devices_just_past_limit_fail(tmp_path, n, k, field):
    with pytest.raises(spec.SpecError) as raised:
        spec.load(_devices(tmp_path, n, k))
    assert raised.value.field == field


@pytest.mark.parametrize("n, k", [(10, 2), (2, 2), (8, 9)])
def test_devices_just_inside_limit_pass(tmp_path, n, k):
    value = spec.load(_devices(tmp_path, n, k))
    assert value.q2_devices == (k, n)


def test_array_options_take_defaults(tmp_path):
    text = TILE.read_text()
    for line in ('cell              = "uvlo_core_n4"\n', TILES + "\n", "leakage_balance   = false\n"):
        assert line in text
        text = text.replace(line, "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    value = spec.load(path)
    assert (value.cell, value.array, value.leakage_balance) == ("uvlo_core", "tiles", False)


def test_tiled_variant_reads():
    value = spec.load(ROOT / "specs" / "uvlo_k9.toml")
    assert (value.cell, value.n, value.k, value.leakage_balance) == ("uvlo_core_k9", 8, 9, True)
    assert value.q2_devices == (72, 1)


def test_missing_table_fails(tmp_path):
    text = DEFAULT.read_text().replace("[temperature]\nmin_c = -40\nmax_c = 125\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError) as raised:
        spec.load(path)
    assert raised.value.field == "temperature"


# ------------------------------------------------------------------------------
# Command line: one-line error, nothing written to build/
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, field, words", BAD)
def test_command_stops_before_build(tmp_path, name, field, words):
    build = tmp_path / "build"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "radtripsizer", "all", str(CASES / name),
                           "--build", str(build)],
                          capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert f"field '{field}'" in lines[0] and words in lines[0]
    assert done.stdout == ""
    assert not build.exists()
