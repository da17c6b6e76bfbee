# ------------------------------------------------------------------------------
# test_benchchecks.py    Bench figures against second runs and predictions
# ------------------------------------------------------------------------------
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from radtripsizer import benchchecks, blockbench, blockcases, frontend, kit

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "bench"
NETLIST = ROOT / "cells" / "uvlo.spice"
RECORD  = ROOT / "cells" / "uvlo_core.sizing.json"
TRIPS   = ROOT / "tests" / "cases" / "measure" / "good" / "ramp_trips.txt"

# point of the record's delay prediction (DR-2)
DELAY_POINT = ("ss_wcs_wcs", -40.0, 3.3)


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


# ------------------------------------------------------------------------------
# Slow ramp
# ------------------------------------------------------------------------------

def _segments(points):
    return [(t1 - t0, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:])]


def test_slow_points_cross_each_window_at_a_tenth_of_the_bench_rate():
    points = benchchecks.slow_points(2.90, 2.75)
    times = [time for time, _ in points]
    assert times == sorted(times)
    slow = [(span, v0, v1) for span, v0, v1 in _segments(points)
            if v0 != v1 and abs(v1 - v0) / span < 100.0]

    # 0.1 V/ms on the bench, so 0.01 V/ms here
    assert [(v0, v1) for _, v0, v1 in slow] == [pytest.approx((2.89, 2.905)),
                                                 pytest.approx((2.76, 2.745))]
    for span, v0, v1 in slow:
        assert abs(v1 - v0) / span == pytest.approx(10.0)


def test_slow_points_hold_before_each_window():
    segments = _segments(benchchecks.slow_points(2.90, 2.75))
    holds = [(span, v0) for span, v0, v1 in segments if v0 == v1 and v0 not in (0.0, 2.5, 3.63)]
    assert holds == [(pytest.approx(100e-6), pytest.approx(2.89)),
                     (pytest.approx(100e-6), pytest.approx(2.76))]


@pytest.mark.parametrize("rise, fall, passes", [(2.511, 2.506, True), (3.624, 3.619, True),
                                                (2.509, 2.506, False), (3.626, 2.75, False),
                                                (2.90, 3.621, False), (2.90, 2.504, False)])
def test_slow_points_need_room_for_each_window(rise, fall, passes):
    if passes:
        assert benchchecks.slow_points(rise, fall)[-1][1] == 2.5
    else:
        with pytest.raises(benchchecks.CheckError, match="no slow window"):
            benchchecks.slow_points(rise, fall)


@pytest.mark.parametrize("rise", [float("nan"), None, "2.9"])
def test_slow_points_of_a_garbled_trip_fail(rise):
    with pytest.raises(benchchecks.CheckError, match="not a finite number"):
        benchchecks.slow_points(rise, 2.75)


def test_slow_deck_fills_the_template():
    text = (CASES / "slow_ramp.sp").read_text()
    deck = benchchecks.slow_deck(text, 2.90, 2.75)
    assert "@" not in deck
    assert "pwl(0 0 1e-06 0 2.1e-05 2.5 " in deck


def test_slow_deck_without_a_placeholder_fails():
    text = (CASES / "slow_ramp.sp").read_text().replace("@STOP@", "4m")
    with pytest.raises(benchchecks.CheckError, match="no place for STOP"):
        benchchecks.slow_deck(text, 2.90, 2.75)


@pytest.mark.parametrize("case, message", [("absent.txt",          "missing file"),
                                           ("trips_garbled.txt",   "'1.2.3' is not a number"),
                                           ("trips_truncated.txt", "no PGOOD crossing before")])
def test_missing_or_garbled_slow_ramp_output_fails(case, message):
    with pytest.raises(benchchecks.CheckError, match=message):
        benchchecks.read_trips(CASES / case)


# ------------------------------------------------------------------------------
# Trip agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["trip_rise", "trip_fall"])
@pytest.mark.parametrize("difference_mv, passes", [(1.99, True), (-1.99, True),
                                                   (2.01, False), (-2.01, False)])
def test_trip_agreement_limit(name, difference_mv, passes):
    slow = {"trip_rise": 2.90, "trip_fall": 2.75}
    bench = dict(slow)
    bench[name] += difference_mv * 1e-3
    if passes:
        assert benchchecks.check_trips(bench, slow)[name] == pytest.approx(difference_mv)
    else:
        with pytest.raises(benchchecks.CheckError, match=f"{name} reads"):
            benchchecks.check_trips(bench, slow)


@pytest.mark.parametrize("slow", [{"trip_rise": 2.90}, {"trip_rise": 2.90, "trip_fall": math.nan},
                                  {"trip_rise": 2.90, "trip_fall": "2.75"}])
def test_trip_agreement_missing_or_garbled_fails(slow):
    with pytest.raises(benchchecks.CheckError):
        benchchecks.check_trips({"trip_rise": 2.90, "trip_fall": 2.75}, slow)


# ------------------------------------------------------------------------------
# Delay against a hand reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("difference_ns, passes", [(0.99, True), (-0.99, True),
                                                   (1.01, False), (-1.01, False)])
def test_delay_reading_limit(difference_ns, passes):
    if passes:
        assert benchchecks.check_delay_reading(800 + difference_ns, 800) == \
            pytest.approx(difference_ns)
    else:
        with pytest.raises(benchchecks.CheckError, match="limit of 1 ns"):
            benchchecks.check_delay_reading(800 + difference_ns, 800)


@pytest.mark.parametrize("measured", [math.nan, None, "800"])
def test_delay_reading_of_a_garbled_figure_fails(measured):
    with pytest.raises(benchchecks.CheckError, match="not a finite number"):
        benchchecks.check_delay_reading(measured, 800)


@pytest.mark.parametrize("before, after", [((1.0, 0.0), (2.0, 1.0)), ((1.0, 1.0), (2.0, 0.0))])
def test_crossing_in_either_direction(before, after):
    assert benchchecks.crossing(before, after, 0.25) == pytest.approx(1.25 if after[1] else 1.75)


@pytest.mark.parametrize("before, after", [((1.0, 0.0), (2.0, 0.2)), ((2.0, 0.0), (1.0, 1.0)),
                                           ((1.0, 0.5), (2.0, 0.5))])
def test_crossing_of_rows_that_do_not_bracket_fails(before, after):
    with pytest.raises(benchchecks.CheckError, match="do not bracket"):
        benchchecks.crossing(before, after, 0.25)


def _falling_tail(path):
    # made-up falling step after the cut, so the bench measure finds both
    # directions: 2.94966 V to 2.70 V at 70 us, PGOOD low 305 ns after its midpoint
    rows = [(70.0, 2.94966, 2.94966), (70.01, 2.70, 2.70), (70.30, 2.70, 2.70),
            (70.32, 2.70, 0.0), (80.0, 2.70, 0.0)]
    with path.open("a") as out:
        for time, vdd, pgood in rows:
            out.write(f" {time * 1e-6:.8e}  {vdd:.8e}  {pgood:.8e}\n")


def test_hand_read_delay_of_the_rising_rail_step(tmp_path):
    """Rising rail step of the tt, 27 C ramp run, 2.5 V to 2.94966 V at 60 us."""
    rows = (CASES / "step_tt27.txt").read_text()

    # VDD midpoint (2.5 + 2.94966) / 2 = 2.72483 V between rows 8 and 9
    vdd_before = (60.0047389e-6, 2.71309073)
    vdd_after  = (60.0072389e-6, 2.82550297)
    midpoint = 60.0047389e-6 + (2.72483 - 2.71309073) / (2.82550297 - 2.71309073) * 2.5e-9

    # PGOOD through VDD/2 = 1.47483 V between rows 205 and 206
    pgood_before = (63.1946971e-6, 1.42262954)
    pgood_after  = (63.1948014e-6, 1.72832071)
    release = 63.1946971e-6 + (1.47483 - 1.42262954) / (1.72832071 - 1.42262954) * 0.1043e-9

    assert " 6.00047389e-05  2.71309073e+00" in rows
    assert " 6.00072389e-05  2.82550297e+00" in rows
    assert " 6.31946971e-05  2.94966000e+00  1.42262954e+00" in rows
    assert " 6.31948014e-05  2.94966000e+00  1.72832071e+00" in rows
    assert benchchecks.crossing(vdd_before, vdd_after, 2.72483) == pytest.approx(midpoint, abs=1e-15)
    assert benchchecks.crossing(pgood_before, pgood_after, 1.47483) == pytest.approx(release,
                                                                                     abs=1e-15)
    hand_ns = (release - midpoint) * 1e9

    shutil.copy(CASES / "step_tt27.txt", tmp_path / "ramp_steps.txt")
    shutil.copy(TRIPS, tmp_path / "ramp_trips.txt")
    _falling_tail(tmp_path / "ramp_steps.txt")
    figures = blockbench.measure("ramp", tmp_path)
    benchchecks.check_delay_reading(figures["delay_rise"], hand_ns)
    assert figures["delay_fall"] == pytest.approx(305.0, abs=0.01)


@pytest.mark.parametrize("cut, message", [(None, "missing file"),
                                          (206, "line 206 holds 2 values")])
def test_missing_or_garbled_step_rows_fail(tmp_path, cut, message):
    shutil.copy(TRIPS, tmp_path / "ramp_trips.txt")
    if cut is not None:
        lines = (CASES / "step_tt27.txt").read_text().splitlines(keepends=True)
        lines[cut - 1] = " ".join(lines[cut - 1].split()[:2]) + "\n"
        (tmp_path / "ramp_steps.txt").write_text("".join(lines))
        _falling_tail(tmp_path / "ramp_steps.txt")
    with pytest.raises(blockbench.BenchError, match=message):
        blockbench.measure("ramp", tmp_path)


# ------------------------------------------------------------------------------
# Branch vectors
# ------------------------------------------------------------------------------

def test_branch_vectors_of_a_small_block():
    vectors = benchchecks.branch_vectors((CASES / "branches_small.spice").read_text())
    assert vectors == [("@n.xdut.xra_1.nr1[ibody]", 1.0),
                       ("@n.xdut.xmp1.nsg13_hv_pmos[ise]", -1.0),
                       ("@n.xdut.xmp1.nsg13_hv_pmos[ibe]", -1.0),
                       ("@n.xdut.xmg.nsg13_hv_nmos[ige]", -1.0)]


def test_branch_vectors_of_the_block_hold_the_named_branches():
    names = {vector for vector, _ in benchchecks.branch_vectors(NETLIST.read_text())}
    wanted = ["@n.xdut.xra_1.nr1[ibody]"] + [f"@n.xdut.{device}.nsg13_hv_pmos[ise]" for device in
                                             ("xmp1", "xmp2", "xmp3", "xmp4", "xmsw1", "xmsw2",
                                              "xmp7", "xmp8", "xmp12", "xmd2")]
    assert set(wanted) <= names
    assert "@n.xdut.xra_2.nr1[ibody]" not in names
    assert "@r.xdut.xca.r1[i]" in names


@pytest.mark.parametrize("line, message", [
    ("XQ1 VDD B E VSS npn13G2 Nx=1", r"XQ1 \(npn13G2\) is on VDD with no current vector"),
    ("XRB A B VDD rhigh w=2e-6 l=1e-5", "at a pin with no current vector"),
    ("XIN VDD VSS VSS inner", r"XIN \(inner\) is on VDD"),
    ("RX VDD VSS 1e6", "RX is not a kit device instance"),
])
def test_branch_vectors_of_a_device_with_no_vector_fail(line, message):
    text = (CASES / "branches_small.spice").read_text().replace(".ends uvlo", f"{line}\n.ends uvlo")
    with pytest.raises(benchchecks.CheckError, match=message):
        benchchecks.branch_vectors(text)


@pytest.mark.parametrize("change, message", [((".ends uvlo", ""), "no complete subcircuit"),
                                             (("uvlo VDD", "uvlo VCC"), "VDD is not a port")])
def test_branch_vectors_of_a_garbled_netlist_fail(change, message):
    text = (CASES / "branches_small.spice").read_text().replace(*change)
    with pytest.raises(benchchecks.CheckError, match=message):
        benchchecks.branch_vectors(text)


def test_branch_vectors_with_nothing_on_vdd_fail():
    text = (CASES / "branches_small.spice").read_text()
    text = re.sub(r"\bVDD\b", "VCC", text).replace("uvlo VCC", "uvlo VDD")
    with pytest.raises(benchchecks.CheckError, match="no device of uvlo is on VDD"):
        benchchecks.branch_vectors(text)


# ------------------------------------------------------------------------------
# Branch currents and their sum
# ------------------------------------------------------------------------------

def test_window_mean_interpolates_the_start():
    # 10 at 0 to 4 at 150 us, so the mean from 50 to 150 us is the 100 us value 6
    assert benchchecks.window_mean([0.0, 150e-6], [10.0, 4.0]) == pytest.approx(6.0)


@pytest.mark.parametrize("span, passes", [(99.9e-6, False), (100.1e-6, True)])
def test_window_mean_needs_the_whole_window(span, passes):
    if passes:
        assert benchchecks.window_mean([0.0, span], [5.0, 5.0]) == pytest.approx(5.0)
    else:
        with pytest.raises(benchchecks.CheckError, match="shorter than 100 us"):
            benchchecks.window_mean([0.0, span], [5.0, 5.0])


@pytest.mark.parametrize("case, message", [("absent.txt",            "missing file"),
                                           ("branches_garbled.txt",  "line 4 holds 2 values"),
                                           ("branches_small.spice",  "no column")])
def test_missing_or_garbled_branch_output_fails(case, message):
    vectors = [("@n.xdut.xmp1.nsg13_hv_pmos[ise]", -1.0), ("@n.xdut.xra_1.nr1[ibody]", -1.0)]
    with pytest.raises(benchchecks.CheckError, match=message):
        benchchecks.branch_currents(CASES / case, vectors)


@pytest.mark.parametrize("relative, passes", [(0.0099, True), (-0.0099, True),
                                              (0.0101, False), (-0.0101, False)])
def test_sum_agreement_limit(relative, passes):
    branches = {"divider": 1.6, "mp1": 0.8, "mp4": 0.6}
    if passes:
        assert benchchecks.check_sum(3.0 * (1 + relative), branches) == pytest.approx(relative)
    else:
        with pytest.raises(benchchecks.CheckError, match="tolerance 1 %"):
            benchchecks.check_sum(3.0 * (1 + relative), branches)


def test_sum_with_a_branch_left_out_fails():
    with pytest.raises(benchchecks.CheckError, match="misses the branch sum"):
        benchchecks.check_sum(3.0, {"divider": 1.6, "mp1": 0.8})


def test_sum_with_the_sign_flipped_fails():
    with pytest.raises(benchchecks.CheckError, match="no supply current"):
        benchchecks.check_sum(3.0, {"divider": -1.6, "mp1": -0.8, "mp4": -0.6})


@pytest.mark.parametrize("supply, branches", [(3.0, {}), (math.nan, {"divider": 3.0}),
                                              (3.0, {"divider": None})])
def test_sum_of_missing_or_garbled_figures_fails(supply, branches):
    with pytest.raises(benchchecks.CheckError):
        benchchecks.check_sum(supply, branches)


# ------------------------------------------------------------------------------
# Record lines, worst delay and ratio
# ------------------------------------------------------------------------------

def test_budget_lines_of_the_record(record):
    assert benchchecks.budget(record, "delay, worst step", "ns") == \
        pytest.approx(record["speed"]["worst"]["total_s"] * 1e9, rel=1e-4)
    assert benchchecks.budget(record, "quiescent current", "uA") > 0


@pytest.mark.parametrize("lines, message", [
    ([], "0 budget lines"),
    ([{"name": "delay, worst step", "value": 1.0, "unit": "ns"}] * 2, "2 budget lines"),
    ([{"name": "delay, worst step", "value": 1.0, "unit": "us"}], "not ns"),
    ([{"name": "delay, worst step", "value": None, "unit": "ns"}], "not a finite number"),
])
def test_missing_or_garbled_budget_line_fails(lines, message):
    with pytest.raises(benchchecks.CheckError, match=message):
        benchchecks.budget({"budgets": lines}, "delay, worst step", "ns")


@pytest.mark.parametrize("rise, fall, worst", [(2100.0, 2300.0, "delay_fall"),
                                               (2300.0, 2100.0, "delay_rise")])
def test_worst_delay_in_either_order(rise, fall, worst):
    assert benchchecks.worst_delay({"delay_rise": rise, "delay_fall": fall}) == (worst, 2300.0)


@pytest.mark.parametrize("figures", [{"delay_rise": 2100.0}, {"delay_rise": 2100.0,
                                                              "delay_fall": math.inf}])
def test_worst_delay_of_missing_or_garbled_figures_fails(figures):
    with pytest.raises(benchchecks.CheckError):
        benchchecks.worst_delay(figures)


@pytest.mark.parametrize("relative, passes", [(0.099, True), (-0.099, True),
                                              (0.101, False), (-0.101, False)])
def test_ratio_limit(relative, passes):
    if passes:
        assert benchchecks.check_ratio(6.0, 6.0 * (1 + relative)) == pytest.approx(relative)
    else:
        with pytest.raises(benchchecks.CheckError, match="tolerance 10 %"):
            benchchecks.check_ratio(6.0, 6.0 * (1 + relative))


@pytest.mark.parametrize("predicted, measured", [(0.0, 6.0), (-6.0, 6.0), (6.0, math.nan),
                                                 (None, 6.0)])
def test_ratio_of_missing_or_garbled_figures_fails(predicted, measured):
    with pytest.raises(benchchecks.CheckError):
        benchchecks.check_ratio(predicted, measured)


# ------------------------------------------------------------------------------
# Runs in ngspice
# ------------------------------------------------------------------------------

def test_trips_hold_at_a_ramp_ten_times_slower(tmp_path):
    """DR-11 at tt, 27 C: the bench trips against 0.01 V/ms windows around them."""
    bench = blockbench.run("ramp", tmp_path / "bench", NETLIST, "tt", 27.0, 3.3)
    text = (CASES / "slow_ramp.sp").read_text()
    slow = benchchecks.slow_trips(text, tmp_path / "slow", NETLIST, bench["trip_rise"],
                                  bench["trip_fall"], "tt", 27.0, 3.3)
    benchchecks.check_trips(bench, slow)


@pytest.fixture(scope="module")
def branch_run(tmp_path_factory):
    vectors = benchchecks.branch_vectors(NETLIST.read_text())
    text = benchchecks.branch_deck((CASES / "branches.sp").read_text(), vectors)
    folder = tmp_path_factory.mktemp("branches") / "tt27"
    blockbench.simulate(blockbench.deck(text, NETLIST, "tt", 27.0, 3.3), folder, NETLIST)
    supply = blockbench.measure("quiescent", folder)["supply_current"]
    return supply, benchchecks.branch_currents(folder / benchchecks.BRANCH_FILE, vectors)


def test_supply_current_is_the_sum_of_its_branches(branch_run):
    supply, branches = branch_run
    benchchecks.check_sum(supply, branches)


def test_supply_current_against_flipped_branches_fails(branch_run):
    supply, branches = branch_run
    with pytest.raises(benchchecks.CheckError):
        benchchecks.check_sum(supply, {name: -value for name, value in branches.items()})


@pytest.mark.parametrize("left_out", ["@n.xdut.xra_1.nr1[ibody]",
                                      "@n.xdut.xmp1.nsg13_hv_pmos[ise]"])
def test_supply_current_with_a_branch_left_out_fails(branch_run, left_out):
    supply, branches = branch_run
    with pytest.raises(benchchecks.CheckError, match="misses the branch sum"):
        benchchecks.check_sum(supply, {name: value for name, value in branches.items()
                                       if name != left_out})


def test_predicted_delay_within_a_factor_of_2(record, tmp_path):
    """DR-2: the speed budget's worst step at ss, wcs, wcs, -40 C against the ramp bench."""
    corner, temp, vdd = DELAY_POINT
    predicted_ns = max(entry["total_s"] for entry in record["speed"]["steps"]
                       if entry["corner"] == corner and entry["temp_c"] == temp) * 1e9
    figures = blockbench.run("ramp", tmp_path, NETLIST, corner, temp, vdd)
    _, simulated_ns = benchchecks.worst_delay(figures)
    frontend.check_delay(predicted_ns * 1e-9, simulated_ns * 1e-9)


def test_predicted_quiescent_current_against_the_bench(record, tmp_path):
    """DR-9: the record's quiescent budget, settled branches included, against
    the bench at its own point."""
    point = record["currents"]["budget_point"]
    assert kit.CORNERS[point["corner"]][2] == "res_bcs" and point["pgood"] is True
    predicted = benchchecks.budget(record, "quiescent current", "uA")
    figures = blockbench.run("quiescent", tmp_path, NETLIST, point["corner"], point["temp_c"],
                             point["vdd_v"])
    benchchecks.check_ratio(predicted, figures["supply_current"])


# ------------------------------------------------------------------------------
# Figures against the specification's limits
# ------------------------------------------------------------------------------

RAMP_ROWS = ("trip_rise", "hysteresis")


def test_ramp_rows_of_the_locked_file():
    assert {name: blockcases.limits(name) for name in RAMP_ROWS} == {
        "trip_rise": (2.80, 3.00), "hysteresis": (100.0, 200.0)}


@pytest.mark.parametrize("name, value, passes", [
    ("trip_rise", 2.7999, False), ("trip_rise", 2.8001, True),
    ("trip_rise", 2.9999, True), ("trip_rise", 3.0001, False),
    ("hysteresis", 99.9, False), ("hysteresis", 100.1, True),
    ("hysteresis", 199.9, True), ("hysteresis", 200.1, False),
])
def test_limit_check_just_past_each_limit(name, value, passes):
    figures = {"trip_rise": 2.90, "hysteresis": 150.0, name: value}
    limits = {"trip_rise": (2.80, 3.00), "hysteresis": (100.0, 200.0)}
    if passes:
        assert benchchecks.check_limits(figures, limits)[name] == value
    else:
        with pytest.raises(benchchecks.CheckError, match=f"{name} lies outside"):
            benchchecks.check_limits(figures, limits)


def test_limit_check_names_every_figure_outside():
    limits = {"trip_rise": (2.80, 3.00), "hysteresis": (100.0, 200.0)}
    with pytest.raises(benchchecks.CheckError) as error:
        benchchecks.check_limits({"trip_rise": 2.7566, "hysteresis": 1.4}, limits)
    assert "trip_rise lies outside" in str(error.value)
    assert "hysteresis lies outside" in str(error.value)


def test_limit_check_with_an_open_side():
    assert benchchecks.check_limits({"delay_rise": 5.0}, {"delay_rise": (None, 1000.0)})
    with pytest.raises(benchchecks.CheckError, match="delay_rise lies outside"):
        benchchecks.check_limits({"delay_rise": 1000.5}, {"delay_rise": (None, 1000.0)})


@pytest.mark.parametrize("figures", [{"trip_rise": 2.9}, {"trip_rise": 2.9, "hysteresis": "150"},
                                     {"trip_rise": math.nan, "hysteresis": 150.0}])
def test_limit_check_of_missing_or_garbled_figures_fails(figures):
    with pytest.raises(benchchecks.CheckError):
        benchchecks.check_limits(figures, {"trip_rise": (2.80, 3.00),
                                           "hysteresis": (100.0, 200.0)})


def test_ramp_inside_the_specification_at_tt(tmp_path):
    """Trips and hysteresis of the block netlist at tt, 27 C against the
    specification's limits; the faults r2_plus_20pct and bypass_open must
    fail here."""
    figures = blockbench.run("ramp", tmp_path, NETLIST, "tt", 27.0, 3.3)
    benchchecks.check_limits(figures, {name: blockcases.limits(name) for name in RAMP_ROWS})
