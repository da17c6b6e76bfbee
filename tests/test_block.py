# ------------------------------------------------------------------------------
# test_block.py    Block netlist and the clamp tap
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from radtripsizer import block, netlist
from radtripsizer.record import RecordError

RECORD = Path(__file__).parent.parent / "cells" / "uvlo_core.sizing.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def text(record):
    return "\n".join(netlist.block_lines(record))


def body(text):
    start = text.index(".subckt uvlo ")
    return text[start:text.index(".ends uvlo", start)]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_ports_and_core(text):
    assert ".subckt uvlo VDD VSS PGOOD" in text
    assert ".subckt uvlo_core VIN C1 C2 VSS" in text
    assert "XCORE VIN C1 C2 VSS uvlo_core" in body(text)


def test_only_kit_devices(text):
    models = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "npn13G2", "cap_cmim", "uvlo_core"}
    for line in text.splitlines():
        if line.startswith("X"):
            assert len(models & set(line.split())) == 1, line
    assert not re.search(r"\bm\s*=", text, re.I)
    assert not re.search(r"^\s*[CLVIEGFHB]\w*\s", body(text), re.M)


def test_divider_string(record, text):
    divider = record["divider"]
    lines = body(text).splitlines()
    for name in ("RA", "RB", "RC", "RH"):
        assert sum(line.startswith(f"X{name}_") for line in lines) == divider[name.lower()]
    units = record["block"]["clamp_tap_units"]
    assert f"X{'RC'}_{units} RC_{units - 1} TAP VSS rhigh" in body(text)
    assert any(line.startswith("XRA_1 VDD ") for line in lines)
    assert any(re.match(rf"XRH_{divider['rh']} \S+ VSS VSS rhigh", line) for line in lines)


def test_bypass_switch_driven_from_the_buffer(text):
    assert re.search(r"^XMH RHT HB VSS VSS sg13_hv_nmos", body(text), re.M)
    assert re.search(r"^XMI1P HBN PGOOD_B VDD VDD", body(text), re.M)
    assert re.search(r"^XMI2N HB HBN VSS VSS", body(text), re.M)


def test_missing_section_fails(record):
    broken = dict(record)
    del broken["block"]
    with pytest.raises(RecordError, match="'block'"):
        netlist.block_lines(broken)


# ------------------------------------------------------------------------------
# Clamp tap
# ------------------------------------------------------------------------------

def test_tap_ratio(record):
    divider = record["divider"]
    units = block.tap_units(divider)
    total = divider["ra"] + divider["rb"] + divider["rc"]
    assert abs((divider["rc"] - units) / total - block.CLAMP_TAP_RATIO) < 0.5 / total


def test_tap_outside_rc_fails():
    divider = {"ra": 47, "rb": 61, "rc": 59}
    assert block.tap_units(divider, ratio=58.4 / 167) == 1
    with pytest.raises(RecordError):
        block.tap_units(divider, ratio=58.6 / 167)
    assert block.tap_units(divider, ratio=0.6 / 167) == 58
    with pytest.raises(RecordError):
        block.tap_units(divider, ratio=0.4 / 167)


def test_compensation_caps_from_the_record(record, text):
    """Every cmim of the record is in the netlist on its pins, and the
    cascode gates sit on the held node behind the hold string."""
    comp = record["block"]["compensation"]
    lines = body(text).splitlines()
    for name, cap in comp["caps"].items():
        assert any(line.startswith(f"X{name} {cap['pins']} cap_cmim ") for line in lines), name
    assert any(line.startswith("XMC1 D1 VCASG C1 ") for line in lines)
    assert sum(line.startswith("XRV_") for line in lines) == comp["hold"]["units"]
