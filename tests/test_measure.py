# ------------------------------------------------------------------------------
# test_measure.py    Trip, delay and supply-current figures of the benches
# ------------------------------------------------------------------------------
import importlib.util
import itertools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
GOOD = CASES / "good"
SCRIPT = ROOT / "benches" / "measure.py"

_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

RAMP_FIGURES = ["trip_rise", "trip_fall", "hysteresis", "delay_rise", "delay_fall"]

# rows of the committed slow pass, times in us
GOOD_RISE = [(0, 0, 0), (20, 2.5, 0), (60, 2.8, 0), (70, 2.9, 0), (71, 2.91, 2.905),
             (100, 3.63, 3.63)]
GOOD_FALL = [(130, 2.76, 2.76), (131, 2.74, 0), (150, 2.5, 0)]


# ------------------------------------------------------------------------------
# Case writers
# ------------------------------------------------------------------------------

def _write(path, names, rows):
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _trips(folder, rows):
    rows = [(time * 1e-6, vdd, pgood) for time, vdd, pgood in rows]
    return _write(folder / "ramp_trips.txt", ("time", "v(vdd)", "v(pgood)"), rows)


def _pass(folder, rise, fall, half=0.0005):
    # 0.125 V/us to 2.5 V, 10 mV/us above; PGOOD follows VDD while released
    def up_time(vdd):
        return 8 * vdd if vdd <= 2.5 else 20 + (vdd - 2.5) * 100

    def down_time(vdd):
        return 153 + (3.63 - vdd) * 100

    bottom = min(2.5, fall - 0.1)
    rising = sorted({0.0, 2.5, 3.63, rise - half, rise + half})
    falling = sorted({3.63, bottom, fall + half, fall - half}, reverse=True)
    rows = [(up_time(vdd), vdd, vdd if vdd > rise else 0) for vdd in rising if vdd >= 0]
    rows += [(down_time(vdd), vdd, vdd if vdd > fall else 0) for vdd in falling if vdd >= bottom]
    return _trips(folder, rows)


def _steps(folder, edges, switches, high=False, base=2.5, end=100.0):
    # edges (start us, level, length ns); PGOOD switches of 20 ns centred at us
    points = [(0.0, base)]
    for start, level, length in edges:
        points += [(start * 1e-6, points[-1][1]), (start * 1e-6 + length * 1e-9, level)]
    points.append((end * 1e-6, points[-1][1]))

    states = [(0.0, float(high))]
    for centre, state in switches:
        states += [(centre * 1e-6 - 10e-9, states[-1][1]), (centre * 1e-6 + 10e-9, float(state))]
    states.append((end * 1e-6, states[-1][1]))

    def linear(table, time):
        for (t0, v0), (t1, v1) in zip(table, table[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
        return table[-1][1]

    times = sorted({time for time, _ in points} | {time for time, _ in states})
    rows = [(time, linear(points, time), linear(states, time) * linear(points, time))
            for time in times]
    return _write(folder / "ramp_steps.txt", ("time", "v(vdd)", "v(pgood)"), rows)


def _alternating(folder, rise_delays, fall_delays):
    # rising steps to 2.95 V and falling steps to 2.70 V every 10 us
    edges, switches = [], []
    for number, (rise, fall) in enumerate(zip(rise_delays, fall_delays)):
        up, down = 10 + 20 * number, 20 + 20 * number
        edges += [(up, 2.95, 10), (down, 2.70, 10)]
        switches += [(up + 0.005 + rise * 1e-3, True), (down + 0.005 + fall * 1e-3, False)]
    return _steps(folder, edges, switches)


def _quiescent(folder, rows):
    return _write(folder / "quiescent.txt", ("time", "i(vdd)"), rows)


# ------------------------------------------------------------------------------
# Trips
# ------------------------------------------------------------------------------

def test_trips_hand_calculation():
    figures, _ = measure.measure_trips(GOOD / "ramp_trips.txt")

    # rise: d goes -1.45 to +1.45 from 2.90 V to 2.91 V, so half way
    rise = 2.90 + 0.5 * 0.01
    # fall: d goes +1.38 (2.76 V) to -1.37 (2.74 V)
    fall = 2.76 + 1.38 / (1.38 + 1.37) * (2.74 - 2.76)
    assert figures["trip_rise"] == pytest.approx(rise, abs=1e-12)
    assert figures["trip_fall"] == pytest.approx(fall, abs=1e-12)
    assert figures["hysteresis"] == pytest.approx((rise - fall) * 1e3, abs=1e-9)


def test_trips_repeated_time_point_reads_the_same(tmp_path):
    rows = GOOD_RISE + [GOOD_RISE[-1]] + GOOD_FALL
    figures, _ = measure.measure_trips(_trips(tmp_path, rows))
    assert figures["trip_rise"] == pytest.approx(2.905, abs=1e-12)


def test_trips_sample_touching_half_vdd_is_no_crossing(tmp_path):
    rows = GOOD_RISE[:2] + [(40, 2.65, 1.325)] + GOOD_RISE[2:] + GOOD_FALL
    figures, _ = measure.measure_trips(_trips(tmp_path, rows))
    assert figures["trip_rise"] == pytest.approx(2.905, abs=1e-12)


def test_trips_sample_at_half_vdd_on_a_crossing_is_the_crossing(tmp_path):
    rows = GOOD_RISE[:4] + [(70.5, 2.905, 1.4525)] + GOOD_RISE[4:] + GOOD_FALL
    figures, _ = measure.measure_trips(_trips(tmp_path, rows))
    assert figures["trip_rise"] == pytest.approx(2.905, abs=1e-12)


def test_trips_glitch_ending_below_1v_is_ignored(tmp_path):
    rows = [(0, 0, 0), (7.984, 0.998, 0.998), (7.992, 0.999, 0)] + GOOD_RISE[1:] + GOOD_FALL
    figures, _ = measure.measure_trips(_trips(tmp_path, rows))
    assert figures["trip_rise"] == pytest.approx(2.905, abs=1e-12)


def test_trips_glitch_ending_above_1v_fails(tmp_path):
    rows = [(0, 0, 0), (8.008, 1.001, 1.001), (8.016, 1.002, 0)] + GOOD_RISE[1:] + GOOD_FALL
    with pytest.raises(measure.MeasureError, match="2 times upward and 2 times downward"):
        measure.measure_trips(_trips(tmp_path, rows))


def test_trips_released_at_1v_reads_1v(tmp_path):
    figures, _ = measure.measure_trips(_pass(tmp_path, 0.5, 0.95))
    assert figures["trip_rise"] == pytest.approx(1.0, abs=1e-12)
    assert figures["trip_fall"] == pytest.approx(0.95, abs=1e-6)


def test_trips_false_release_is_a_figure(tmp_path):
    figures, _ = measure.measure_trips(_pass(tmp_path, 1.5, 1.4))
    assert figures["trip_rise"] == pytest.approx(1.5, abs=1e-6)
    assert figures["hysteresis"] == pytest.approx(100.0, abs=1e-3)


def test_trips_rise_just_above_fall_passes(tmp_path):
    figures, _ = measure.measure_trips(_pass(tmp_path, 2.801, 2.800))
    assert figures["trip_rise"] == pytest.approx(2.801, abs=1e-6)
    assert figures["trip_fall"] == pytest.approx(2.800, abs=1e-6)
    assert figures["hysteresis"] == pytest.approx(1.0, abs=1e-3)


def test_trips_rise_just_below_fall_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="trip_rise 2.8 V is below trip_fall 2.801 V"):
        measure.measure_trips(_pass(tmp_path, 2.800, 2.801))


def test_trips_second_release_fails(tmp_path):
    rows = GOOD_RISE[:5] + [(80, 3.1, 0), (90, 3.3, 3.3)] + GOOD_RISE[5:] + GOOD_FALL
    with pytest.raises(measure.MeasureError, match="2 times upward and 2 times downward"):
        measure.measure_trips(_trips(tmp_path, rows))


def test_trips_second_drop_fails(tmp_path):
    rows = GOOD_RISE + GOOD_FALL[:2] + [(140, 2.62, 2.62), (145, 2.56, 0)] + GOOD_FALL[2:]
    with pytest.raises(measure.MeasureError, match="2 times upward and 2 times downward"):
        measure.measure_trips(_trips(tmp_path, rows))


def test_trips_no_drop_fails(tmp_path):
    rows = GOOD_RISE + [(130, 2.76, 2.76), (150, 2.5, 2.5)]
    with pytest.raises(measure.MeasureError, match="no PGOOD crossing after VDD turns down"):
        measure.measure_trips(_trips(tmp_path, rows))


def test_trips_crossings_only_after_the_turn_fail(tmp_path):
    rows = [(0, 0, 0), (20, 2.5, 0), (100, 3.63, 0), (110, 3.5, 0), (111, 3.49, 3.49)] + GOOD_FALL
    with pytest.raises(measure.MeasureError, match="no PGOOD crossing before VDD turns down"):
        measure.measure_trips(_trips(tmp_path, rows))


def test_trips_vdd_below_1v_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="VDD never reaches 1 V"):
        measure.measure_trips(_trips(tmp_path, [(0, 0, 0), (10, 0.999, 0)]))


# ------------------------------------------------------------------------------
# Delay steps
# ------------------------------------------------------------------------------

def test_delays_hand_calculation():
    figures, notes = measure.measure_delays(GOOD / "ramp_steps.txt")

    # midpoints 5 ns into each 10 ns edge; PGOOD meets VDD/2 half way
    # through its 20 ns transition
    assert figures["delay_rise"] == pytest.approx((50.705 - 50.005) * 1e3, abs=1e-6)
    assert figures["delay_fall"] == pytest.approx((70.605 - 70.005) * 1e3, abs=1e-6)
    assert notes[0] == "steps: 4 (2 rising, 2 falling)"


@pytest.mark.parametrize("rise_delays, fall_delays",
                         list(itertools.product([(300, 700), (700, 300)], [(400, 600), (600, 400)])))
def test_delays_largest_in_either_order(tmp_path, rise_delays, fall_delays):
    figures, _ = measure.measure_delays(_alternating(tmp_path, rise_delays, fall_delays))
    assert figures["delay_rise"] == pytest.approx(700, abs=1e-6)
    assert figures["delay_fall"] == pytest.approx(600, abs=1e-6)


@pytest.mark.parametrize("move, length, found", [(0.041, 10, True), (0.039, 10, False),
                                                 (0.041, 49, True), (0.041, 52, False)])
def test_delays_step_detection_limits(tmp_path, move, length, found):
    path = _steps(tmp_path, [(10, 2.5 + move, length), (20, 2.5, 10)],
                  [(10.3, True), (20.4, False)])
    if found:
        figures, _ = measure.measure_delays(path)
        assert figures["delay_rise"] == pytest.approx(300 - length / 2, abs=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="no rising VDD step"):
            measure.measure_delays(path)


def test_delays_no_falling_step_fails(tmp_path):
    path = _steps(tmp_path, [(10, 2.95, 10)], [(10.3, True)])
    with pytest.raises(measure.MeasureError, match="no falling VDD step"):
        measure.measure_delays(path)


def test_delays_no_crossing_fails(tmp_path):
    path = _steps(tmp_path, [(10, 2.95, 10), (20, 2.70, 10)], [])
    with pytest.raises(measure.MeasureError, match="no PGOOD crossing after the rising step"):
        measure.measure_delays(path)


def test_delays_wrong_way_fails(tmp_path):
    path = _steps(tmp_path, [(10, 2.95, 10), (20, 2.70, 10)], [(10.3, False), (20.4, True)],
                  high=True)
    with pytest.raises(measure.MeasureError, match="the wrong way after the rising step"):
        measure.measure_delays(path)


def test_delays_two_crossings_fail(tmp_path):
    path = _steps(tmp_path, [(10, 2.95, 10), (20, 2.70, 10)],
                  [(10.3, True), (10.5, False)])
    with pytest.raises(measure.MeasureError, match="2 times after the rising step"):
        measure.measure_delays(path)


@pytest.mark.parametrize("centre, found", [(19.9, True), (19.98, False)])
def test_delays_window_closes_before_the_next_step(tmp_path, centre, found):
    # the next step is first seen at 20.01 us, so its window opens at 19.96 us
    path = _steps(tmp_path, [(10, 2.95, 10), (20, 2.70, 10)], [(centre, True), (20.4, False)])
    if found:
        figures, _ = measure.measure_delays(path)
        assert figures["delay_rise"] == pytest.approx((19.9 - 10.005) * 1e3, abs=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="no PGOOD crossing after the rising step"):
            measure.measure_delays(path)


# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------

def test_quiescent_hand_calculation():
    figures, _ = measure.measure_quiescent(GOOD)
    assert figures["supply_current"] == pytest.approx(5.0, abs=1e-9)


def test_quiescent_window_start_interpolated(tmp_path):
    # -10 uA at 0 to -4 uA at 150 us, so the 50 to 150 us mean is the 100 us value
    _quiescent(tmp_path, [(0, -10e-6), (150e-6, -4e-6)])
    figures, _ = measure.measure_quiescent(tmp_path)
    assert figures["supply_current"] == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("span, found", [(99.9e-6, False), (100e-6, True), (100.1e-6, True)])
def test_quiescent_window_length(tmp_path, span, found):
    _quiescent(tmp_path, [(0, -5e-6), (span / 2, -5e-6), (span, -5e-6)])
    if found:
        figures, _ = measure.measure_quiescent(tmp_path)
        assert figures["supply_current"] == pytest.approx(5.0, abs=1e-9)
    else:
        with pytest.raises(measure.MeasureError, match="shorter than the 100 us window"):
            measure.measure_quiescent(tmp_path)


@pytest.mark.parametrize("current, found", [(-1e-9, True), (1e-9, False)])
def test_quiescent_current_into_the_supply_fails(tmp_path, current, found):
    _quiescent(tmp_path, [(0, current), (120e-6, current)])
    if found:
        figures, _ = measure.measure_quiescent(tmp_path)
        assert figures["supply_current"] == pytest.approx(0.001, abs=1e-9)
    else:
        with pytest.raises(measure.MeasureError, match="feeds the supply"):
            measure.measure_quiescent(tmp_path)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("absent.txt",          "missing file"),
    ("empty.txt",           "empty file"),
    ("missing_column.txt",  r"no column v\(pgood\)"),
    ("time_twice.txt",      "column time appears 2 times"),
    ("text_token.txt",      "line 3: 'abc' is not a number"),
    ("non_finite.txt",      "line 3: non-finite value 'nan'"),
    ("short_row.txt",       "line 3 holds 2 values for 3 columns"),
    ("one_row.txt",         "fewer than two rows"),
    ("time_decreasing.txt", "line 5: time decreases"),
])
def test_garbled_waveform_fails(name, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_trips(CASES / name)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.measure_delays(CASES / name)


def test_garbled_quiescent_fails(tmp_path):
    shutil.copy(GOOD / "ramp_trips.txt", tmp_path / "quiescent.txt")
    with pytest.raises(measure.MeasureError, match=r"no column i\(vdd\)"):
        measure.measure_quiescent(tmp_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _figures(text):
    lines = [line for line in text.splitlines() if "=" in line]
    return [line.split(" = ")[0] for line in lines], lines


def test_script_ramp_prints_figures_in_order():
    result = subprocess.run(["python3", str(SCRIPT), "ramp", str(GOOD)], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    names, lines = _figures(result.stdout)
    assert names == RAMP_FIGURES
    assert lines == ["trip_rise = 2.905", "trip_fall = 2.74996", "hysteresis = 155.036",
                     "delay_rise = 700", "delay_fall = 600"]
    assert "steps: 4 (2 rising, 2 falling)" in result.stdout.splitlines()


def test_script_quiescent_reads_signoff_dir():
    environment = dict(os.environ, SIGNOFF_DIR=str(GOOD))
    result = subprocess.run(["python3", str(SCRIPT), "quiescent"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)[1] == ["supply_current = 5"]


def test_script_error_prints_no_figure(tmp_path):
    shutil.copy(GOOD / "ramp_trips.txt", tmp_path)
    result = subprocess.run(["python3", str(SCRIPT), "ramp", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        f"measure: error: {tmp_path / 'ramp_steps.txt'}: missing file"]


def test_main_defaults_to_current_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(GOOD / "quiescent.txt", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert measure.main(["quiescent"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "supply_current = 5"


@pytest.mark.parametrize("arguments", [[], ["drift"], ["ramp", "one", "two"]])
def test_main_wrong_arguments_exit_2(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(arguments)
    assert stop.value.code == 2
    assert "usage" in capsys.readouterr().err
