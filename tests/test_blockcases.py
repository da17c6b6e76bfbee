# ------------------------------------------------------------------------------
# test_blockcases.py    Forced-high power-up and core-and-load cases
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from radtripsizer import blockcases
from radtripsizer.blockcases import CaseError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "block"
NETLIST = ROOT / "cells" / "uvlo.spice"
LATCHING = ROOT / "tests" / "faults" / "latching_load.patch"
PLANTED_ALPHA = 1.6

WINDOW  = (2.80, 3.00)
DELTA   = 1e-6
BALANCE = 1.02

FORCED_NAMES = ("time", "v(vdd)", "v(pgood)", "v(xdut.pl)", "v(xdut.plb)")
LOAD_NAMES   = ("v-sweep", "v(vin)", "v(d1)", "v(d2)")


# ------------------------------------------------------------------------------
# Case writers
# ------------------------------------------------------------------------------

def _write(path, names, rows):
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _forced(folder, path=(1.0, 3.1), toggles=(), high=False, pl=1.0, plb=0.0, step=0.01):
    # VDD along the path in steps, PGOOD toggled at each level in turn, 1 us a sample
    samples = [(path[0], high)]
    pending = list(toggles)
    for begin, end in zip(path, path[1:]):
        count = max(1, round(abs(end - begin) / step))
        direction = 1 if end > begin else -1
        for k in range(1, count + 1):
            level = begin + (end - begin) * k / count
            while pending and (samples[-1][0] - pending[0]) * direction < 0 \
                    <= (level - pending[0]) * direction:
                samples.append((pending[0] - direction * DELTA, high))
                high = not high
                samples.append((pending.pop(0) + direction * DELTA, high))
            samples.append((level, high))

    rows = []
    for index, (vdd, state) in enumerate(samples):
        first = index == 0
        rows.append((index * 1e-6, vdd, vdd if state else 0.0,
                     pl * vdd if first else 0.0, plb * vdd if first else vdd))
    return _write(folder / blockcases.FORCED_FILE, FORCED_NAMES, rows)


def _sweep(path, change, rising=True, below=1, slope=10.0, span=(0.90, 1.15), step=1e-3):
    # D1 - D2 linear in VIN through its change, with the given sign below it
    count = round((span[1] - span[0]) / step)
    levels = [span[0] + k * step for k in range(count + 1)]
    if not rising:
        levels.reverse()
    rows = [(vin, vin, 1.5 + below * slope * (change - vin), 1.5) for vin in levels]
    return _write(path, LOAD_NAMES, rows)


def _load(folder, up, down, **options):
    _sweep(folder / blockcases.UP_FILE, up, rising=True, **options)
    _sweep(folder / blockcases.DOWN_FILE, down, rising=False, **options)
    return folder


def _netlist(path, body):
    path.write_text(".subckt uvlo VDD VSS PGOOD\n" + "\n".join(body) + "\n.ends uvlo\n")
    return path


SMALL = ["XRB_1 VCAS RB_1 VSS rhigh w=2e-6 l=10e-6 b=0",
         "XRB_2 RB_1 VIN VSS rhigh w=2e-6 l=20e-6 b=0",
         "XRC_1 VIN RC_1 VSS rhigh w=2e-6 l=10e-6 b=0",
         "XRC_2 RC_1 RHT VSS rhigh w=1e-6 l=5e-6 b=0",
         "XCORE VIN C1 C2 VSS uvlo_core",
         "XMC1 D1 VCAS C1 VSS sg13_hv_nmos w=10e-6 l=1e-6",
         "XMC2 D2 VCAS C2 VSS sg13_hv_nmos w=10e-6 l=1e-6",
         "XMP1 D1 D1 VDD VDD sg13_hv_pmos w=1e-6 l=20e-6",
         "XMP2 D2 D2 VDD VDD sg13_hv_pmos w=1e-6 l=20e-6",
         "XMP3_1 D1 D2 VDD VDD sg13_hv_pmos w=0.5e-6 l=20e-6",
         "XMP3_2 D1 D2 VDD VDD sg13_hv_pmos w=0.3e-6 l=20e-6",
         "XMP4 D2 D1 VDD VDD sg13_hv_pmos w=0.8e-6 l=20e-6"]


# ------------------------------------------------------------------------------
# Forced-high measure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip, passes", [(2.7999, False), (2.8001, True),
                                          (2.9999, True), (3.0001, False)])
def test_forced_trip_at_window_edges(tmp_path, trip, passes):
    path = _forced(tmp_path, toggles=[trip])
    if passes:
        assert blockcases.check_forced_high(path, WINDOW).vdd == pytest.approx(trip, abs=1e-9)
    else:
        with pytest.raises(CaseError, match=rf"first crosses VDD/2 at {trip:g} V, outside"):
            blockcases.check_forced_high(path, WINDOW)


def test_forced_trip_hand_calculation(tmp_path):
    # d goes from -1.45 V (2.90 V) to +1.455 V (2.91 V, released), so 1.45/2.905 of the step
    rows = [(0, 1.0, 0, 1.0, 0), (1e-3, 2.90, 0, 0, 2.90), (1.1e-3, 2.91, 2.91, 2.91, 0),
            (1.3e-3, 3.1, 3.1, 3.1, 0)]
    path = _write(tmp_path / "forced_high.txt", FORCED_NAMES, rows)
    crossing = blockcases.check_forced_high(path, WINDOW)
    assert crossing.vdd == pytest.approx(2.90 + 0.01 * 1.45 / 2.905, abs=1e-12)
    assert crossing.time == pytest.approx(1e-3 + 0.1e-3 * 1.45 / 2.905, abs=1e-15)


def test_forced_no_crossing_fails(tmp_path):
    with pytest.raises(CaseError, match="never crosses"):
        blockcases.check_forced_high(_forced(tmp_path), WINDOW)


@pytest.mark.parametrize("path, toggles, first", [((1.0, 3.1), (2.85, 2.95), 2.85),
                                                  ((1.0, 3.1, 2.7), (2.95, 2.85), 2.95)])
def test_forced_two_crossings_fail_and_name_the_first(tmp_path, path, toggles, first):
    with pytest.raises(CaseError, match=rf"crosses VDD/2 2 times, first at {first:g} V"):
        blockcases.check_forced_high(_forced(tmp_path, path, toggles), WINDOW)


def test_forced_early_release_fails_on_the_first_crossing(tmp_path):
    with pytest.raises(CaseError, match=r"at 1.5 V, outside .* \(3 crossings\)"):
        blockcases.check_forced_high(_forced(tmp_path, toggles=(1.5, 1.6, 2.9)), WINDOW)


def test_forced_pgood_high_at_start_fails(tmp_path):
    with pytest.raises(CaseError, match="PGOOD starts high"):
        blockcases.check_forced_high(_forced(tmp_path, toggles=(1.2, 2.9), high=True), WINDOW)


@pytest.mark.parametrize("pl, plb, passes", [(0.91, 0.0, True), (0.89, 0.0, False),
                                             (1.0, 0.09, True), (1.0, 0.11, False)])
def test_forced_pre_latch_held_at_start(tmp_path, pl, plb, passes):
    path = _forced(tmp_path, toggles=[2.9], pl=pl, plb=plb)
    if passes:
        assert blockcases.check_forced_high(path, WINDOW).vdd == pytest.approx(2.9, abs=1e-9)
    else:
        with pytest.raises(CaseError, match="not held high"):
            blockcases.check_forced_high(path, WINDOW)


@pytest.mark.parametrize("top, passes", [(3.0, True), (2.999, False)])
def test_forced_ramp_must_cover_the_window(tmp_path, top, passes):
    path = _forced(tmp_path, path=(1.0, top), toggles=[2.9], step=0.001)
    if passes:
        blockcases.check_forced_high(path, WINDOW)
    else:
        with pytest.raises(CaseError, match="below the window top"):
            blockcases.check_forced_high(path, WINDOW)


@pytest.mark.parametrize("start, passes", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_forced_start_at_1v(tmp_path, start, passes):
    path = _forced(tmp_path, path=(start, 3.1), toggles=[2.9])
    if passes:
        blockcases.check_forced_high(path, WINDOW)
    else:
        with pytest.raises(CaseError, match="VDD starts at"):
            blockcases.check_forced_high(path, WINDOW)


def test_forced_sample_at_half_vdd_keeps_its_sign(tmp_path):
    rows = [(0, 1.0, 0, 1.0, 0), (1e-4, 2.0, 1.0, 0, 2.0), (2e-4, 2.5, 0, 0, 2.5),
            (3e-4, 2.9, 0, 0, 2.9), (3.1e-4, 2.92, 2.92, 2.92, 0), (4e-4, 3.1, 3.1, 3.1, 0)]
    path = _write(tmp_path / "forced_high.txt", FORCED_NAMES, rows)
    crossing = blockcases.check_forced_high(path, WINDOW)
    assert crossing.vdd == pytest.approx(2.9 + 0.02 * 1.45 / 2.91, abs=1e-12)


# ------------------------------------------------------------------------------
# Garbled waveforms
# ------------------------------------------------------------------------------

GOOD_ROW = " 0.0  1.0  0.0  1.0  0.0"
HEADER   = " time  v(vdd)  v(pgood)  v(xdut.pl)  v(xdut.plb)"

GARBLED = {
    "empty":          ("", "empty file"),
    "header only":    (HEADER, "fewer than two rows"),
    "one row":        (HEADER + "\n" + GOOD_ROW, "fewer than two rows"),
    "text token":     (HEADER + "\n" + GOOD_ROW + "\n 1e-6 1.0 0.0 l.0 0.0", "not a number"),
    "short row":      (HEADER + "\n" + GOOD_ROW + "\n 1e-6 1.0 0.0 1.0", "holds 4 values"),
    "missing column": (" time  v(vdd)  v(pgood)  v(xdut.pl)\n 0 1 0 1\n 1e-6 1 0 1",
                       r"no column v\(xdut.plb\) in the header"),
    "twice":          (HEADER + "  v(vdd)\n" + GOOD_ROW + " 1.0\n 1e-6 1 0 1 0 1",
                       r"column v\(vdd\) appears 2 times"),
    "non-finite":     (HEADER + "\n" + GOOD_ROW + "\n 1e-6 nan 0.0 1.0 0.0", "non-finite"),
    "time back":      (HEADER + "\n 1e-6 1 0 1 0\n 0 1 0 1 0", "time decreases"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_forced_garbled_file_fails(tmp_path, name):
    text, reason = GARBLED[name]
    path = tmp_path / "forced_high.txt"
    path.write_text(text)
    with pytest.raises(CaseError, match=reason):
        blockcases.check_forced_high(path, WINDOW)


def test_forced_missing_file_fails(tmp_path):
    with pytest.raises(CaseError, match="missing file"):
        blockcases.check_forced_high(tmp_path / "forced_high.txt", WINDOW)


def test_forced_binary_file_fails(tmp_path):
    path = tmp_path / "forced_high.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(CaseError, match="unreadable"):
        blockcases.check_forced_high(path, WINDOW)


# ------------------------------------------------------------------------------
# Trip window from the specification table
# ------------------------------------------------------------------------------

def test_window_is_the_trip_rise_row():
    assert blockcases.limits("trip_rise") == WINDOW


@pytest.mark.parametrize("text, reason", [
    ("[[spec]]\nname = \"hysteresis\"\nmin = 0.1\nmax = 0.2\n", "appears 0 times"),
    ("[[spec]]\nname = \"trip_rise\"\nmin = 3.0\nmax = 2.8\n", "no window"),
    ("[[spec]]\nname = \"trip_rise\"\nmax = 3.0\n", "no window"),
    ("[[spec]\nname = \"trip_rise\"\n", "unreadable"),
])
def test_window_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=reason):
        blockcases.limits("trip_rise", path)


def test_window_missing_table_fails(tmp_path):
    with pytest.raises(CaseError, match="unreadable"):
        blockcases.limits("trip_rise", tmp_path / "limits.toml")


# ------------------------------------------------------------------------------
# Load hysteresis measure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hysteresis, passes", [(0.4999e-3, True), (-0.4999e-3, True),
                                                (0.5001e-3, False), (-0.5001e-3, False)])
def test_load_limit_either_way(tmp_path, hysteresis, passes):
    folder = _load(tmp_path, BALANCE + hysteresis / 2, BALANCE - hysteresis / 2)
    if passes:
        run = blockcases.check_load(folder)
        assert run.hysteresis == pytest.approx(hysteresis, abs=1e-12)
    else:
        with pytest.raises(CaseError, match="beyond 0.5 mV"):
            blockcases.check_load(folder)


def test_load_hand_calculation(tmp_path):
    run = blockcases.load_hysteresis(_load(tmp_path, 1.0300, 1.0100))
    assert (run.up, run.down) == (pytest.approx(1.03, abs=1e-12), pytest.approx(1.01, abs=1e-12))
    assert run.hysteresis == pytest.approx(0.02, abs=1e-12)


def test_load_either_sign_below_balance(tmp_path):
    run = blockcases.check_load(_load(tmp_path, BALANCE, BALANCE, below=-1))
    assert run.hysteresis == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("up, down", [(1.20, BALANCE), (BALANCE, 0.85)])
def test_load_no_sign_change_fails(tmp_path, up, down):
    with pytest.raises(CaseError, match="never changes sign"):
        blockcases.check_load(_load(tmp_path, up, down))


def test_load_two_sign_changes_fail(tmp_path):
    folder = _load(tmp_path, BALANCE, BALANCE)
    rows = [(vin, vin, 1.5 + 10 * (vin - 1.0) * (vin - 1.1), 1.5)
            for vin in (0.90 + k * 1e-3 for k in range(251))]
    _write(folder / blockcases.UP_FILE, LOAD_NAMES, rows)
    with pytest.raises(CaseError, match="changes sign 2 times"):
        blockcases.check_load(folder)


def test_load_same_sign_below_balance_on_both_sweeps_fails(tmp_path):
    folder = _load(tmp_path, BALANCE, BALANCE)
    _sweep(folder / blockcases.DOWN_FILE, BALANCE, rising=False, below=-1)
    with pytest.raises(CaseError, match="opposite signs below balance"):
        blockcases.check_load(folder)


@pytest.mark.parametrize("name, rising", [(blockcases.UP_FILE, False),
                                          (blockcases.DOWN_FILE, True)])
def test_load_sweep_the_wrong_way_fails(tmp_path, name, rising):
    folder = _load(tmp_path, BALANCE, BALANCE)
    _sweep(folder / name, BALANCE, rising=rising)
    with pytest.raises(CaseError, match="does not (rise|fall) at every point"):
        blockcases.check_load(folder)


def test_load_zero_sample_keeps_its_sign(tmp_path):
    folder = _load(tmp_path, BALANCE, BALANCE, step=5e-3)
    run = blockcases.check_load(folder)
    assert (run.up, run.down) == (pytest.approx(BALANCE, abs=1e-12),) * 2


@pytest.mark.parametrize("name", [blockcases.UP_FILE, blockcases.DOWN_FILE])
def test_load_missing_file_fails(tmp_path, name):
    folder = _load(tmp_path, BALANCE, BALANCE)
    (folder / name).unlink()
    with pytest.raises(CaseError, match="missing file"):
        blockcases.check_load(folder)


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    (" v-sweep v(vin) v(d1) v(d2)\n 1.0 1.0 2.0 1.5\n", "fewer than two rows"),
    (" v-sweep v(vin) v(d1) v(d2)\n 1.0 1.0 2.0 1.5\n 1.1 1.1 2.O 1.5\n", "not a number"),
    (" v-sweep v(vin) v(d1)\n 1.0 1.0 2.0\n 1.1 1.1 1.0\n", r"no column v\(d2\) in the header"),
    (" v-sweep v(vin) v(d1) v(d2)\n 1.0 1.0 2.0 1.5\n 1.1 1.1 inf 1.5\n", "non-finite"),
])
def test_load_garbled_file_fails(tmp_path, text, reason):
    folder = _load(tmp_path, BALANCE, BALANCE)
    (folder / blockcases.UP_FILE).write_text(text)
    with pytest.raises(CaseError, match=reason):
        blockcases.check_load(folder)


# ------------------------------------------------------------------------------
# Core-and-load deck from the netlist
# ------------------------------------------------------------------------------

def test_load_lines_are_the_block_lines():
    text = NETLIST.read_text()
    body = blockcases.block_body(text)
    lines = blockcases.load_devices(text)
    held = {line.replace(" VCASG ", " VCAS ") for line in body}
    assert set(lines) <= set(body) | held
    names = [line.split()[0] for line in lines]
    assert names[0] == "XCORE"
    for name in ("MC1", "MC2", "MP1", "MP2", "MP3", "MP4", "MEQ"):
        assert any(re.fullmatch(rf"X{name}(_\d+)?", item) for item in names)


def test_block_alpha_inside_its_window():
    alpha = blockcases.alpha(blockcases.block_body(NETLIST.read_text()))
    assert 0.75 <= alpha <= 0.90


def _planted(folder):
    # the latching_load fault, applied to a copy of the block netlist
    (folder / "cells").mkdir(parents=True)
    shutil.copy(NETLIST, folder / "cells" / "uvlo.spice")
    subprocess.run(["patch", "-s", "-p1", "-i", str(LATCHING)], cwd=folder, check=True)
    return folder / "cells" / "uvlo.spice"


def test_planted_load_widens_only_the_cross_pair(tmp_path):
    text = NETLIST.read_text()
    plain = blockcases.load_devices(text)
    planted = blockcases.load_devices(_planted(tmp_path).read_text())
    assert blockcases.alpha(planted) == pytest.approx(PLANTED_ALPHA, rel=1e-6)
    changed = {a.split()[0] for a, b in zip(plain, planted) if a != b}
    assert changed and all(re.fullmatch(r"XMP[34](_\d+)?", name) for name in changed)


def test_ratio_and_alpha_hand_calculation(tmp_path):
    body = blockcases.block_body(_netlist(tmp_path / "small.spice", SMALL).read_text())
    # RB 5 + 10 squares, RC 5 + 5 squares; MP3 0.8 um on MP1 1 um, MP4 0.8 on MP2 1
    assert blockcases.cascode_ratio(body) == pytest.approx(25 / 10, rel=1e-12)
    assert blockcases.alpha(body) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("drop, line, reason", [
    ("XMP3_", None, "no device MP3"),
    ("XRC_", None, "no divider leg RC"),
    ("XMP4 ", "XMP4 D2 D1 VDD VDD sg13_hv_pmos w=0.8u l=20e-6", "unreadable w="),
    ("XMP4 ", "XMP4 D2 D1 VDD VDD sg13_hv_pmos l=20e-6", "no w="),
    ("XMP4 ", "XMP4 D2 D1 VDD VDD sg13_hv_pmos w=0.7e-6 l=20e-6", "sides of the load differ"),
    ("XMP4 ", "XMP4 D2 D1 VDD VDD sg13_hv_pmos w=0.8e-6 l=10e-6", "differ in length"),
    ("XCORE ", "XCORE VIN C2 C1 VSS uvlo_core", "no single XCORE"),
])
def test_garbled_netlist_fails(tmp_path, drop, line, reason):
    body = [item for item in SMALL if not item.startswith(drop)] + ([line] if line else [])
    path = _netlist(tmp_path / "garbled.spice", body)
    with pytest.raises(CaseError, match=reason):
        blockcases.core_load_deck((CASES / "core_load.sp").read_text(), path)
        blockcases.alpha(blockcases.block_body(path.read_text()))


def test_netlist_without_the_block_fails(tmp_path):
    path = tmp_path / "core_only.spice"
    path.write_text(".subckt uvlo_core VIN C1 C2 VSS\n.ends uvlo_core\n")
    with pytest.raises(CaseError, match="no single uvlo subcircuit"):
        blockcases.core_load_deck((CASES / "core_load.sp").read_text(), path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CaseError, match="unreadable"):
        blockcases.core_load_deck((CASES / "core_load.sp").read_text(), tmp_path / "none.spice")


def test_template_without_its_places_fails():
    with pytest.raises(CaseError, match="no place for"):
        blockcases.core_load_deck("title\n.end\n", NETLIST)


def test_core_load_deck_is_filled():
    deck = blockcases.core_load_deck((CASES / "core_load.sp").read_text(), NETLIST)
    assert "@" not in deck
    assert not re.search(r"\bm\s*=", deck, re.I)
    assert f".param vdd={blockcases.LOAD_VDD_V:g}" in deck


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp", [("ss_wcs_wcs", -40), ("tt", 27)])
def test_forced_high_releases_once_inside_the_window(tmp_path, corner, temp):
    text = (CASES / "forced_high.sp").read_text()
    path = blockcases.simulate_forced_high(text, tmp_path / "run", NETLIST, corner, temp)

    # PL held at VDD at the start, reset by the clamp before the ramp at 50 us
    wave = blockcases.read_columns(path, blockcases.FORCED_COLUMNS)
    assert wave["v(xdut.pl)"][0] >= blockcases.HELD_HIGH * wave["v(vdd)"][0]
    assert wave["v(xdut.plb)"][0] <= blockcases.HELD_LOW * wave["v(vdd)"][0]
    ramp = next(index for index, time in enumerate(wave["time"]) if time >= 50e-6)
    assert wave["v(xdut.pl)"][ramp] <= blockcases.HELD_LOW * wave["v(vdd)"][ramp]

    crossing = blockcases.check_forced_high(path)
    assert crossing.direction == blockcases.UP


@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ss_wcs_wcs", -40), ("ff_bcs_bcs", 125)])
def test_core_load_has_no_hysteresis(tmp_path, corner, temp):
    text = (CASES / "core_load.sp").read_text()
    folder = blockcases.simulate_core_load(text, tmp_path / "run", NETLIST, corner, temp)
    blockcases.check_load(folder)


def test_core_load_planted_latching_load_fails(tmp_path):
    text = (CASES / "core_load.sp").read_text()
    folder = blockcases.simulate_core_load(text, tmp_path / "run", _planted(tmp_path / "copy"))
    with pytest.raises(CaseError, match="beyond"):
        blockcases.check_load(folder)

    # a latching load holds the state it comes from on either sweep
    run = blockcases.load_hysteresis(folder)
    assert run.up > run.down + blockcases.LOAD_LIMIT_V
