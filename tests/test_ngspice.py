# ------------------------------------------------------------------------------
# test_ngspice.py    ngspice runner, figure reader and failed runs
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from radtripsizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"


def _deck(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Figure reader
# ------------------------------------------------------------------------------

def test_parse_reads_figures():
    text = "Doing analysis at TEMP = 27.0\nv_mid = 2.5e-01\n  i_top =  2.5E-04 \n"
    assert ngspice.parse(text, ["v_mid", "i_top"]) == {"v_mid": 0.25, "i_top": 2.5e-4}


def test_parse_garbled_line_fails():
    with pytest.raises(ngspice.SimulationError, match="unreadable value '2.5000000e-0l'"):
        ngspice.parse((CASES / "garbled.out").read_text(), ["v_mid", "i_top"])


@pytest.mark.parametrize("line", ["v_mid = ", "v_mid = 0.25 V", "v_mid = nan", "v_mid = inf"])
def test_parse_bad_value_fails(line):
    with pytest.raises(ngspice.SimulationError, match="v_mid"):
        ngspice.parse(line + "\n", ["v_mid"])


def test_parse_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="'i_top' is missing"):
        ngspice.parse("v_mid = 0.25\n", ["v_mid", "i_top"])


def test_parse_repeated_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="printed 2 times"):
        ngspice.parse("v_mid = 0.25\nv_mid = 0.25\n", ["v_mid"])


def test_parse_does_not_take_a_longer_name():
    with pytest.raises(ngspice.SimulationError, match="'v_mid' is missing"):
        ngspice.parse("v_mid2 = 0.25\n", ["v_mid"])


def test_fault_lines_found():
    text = ("Note: Starting dynamic gmin stepping\n"
            "The temperature limiting function received NaN.\n"
            "Error: RHS \"v(nosuchnode)\" invalid\n"
            "op simulation(s) aborted\n")
    assert ngspice.faults(text) == ['Error: RHS "v(nosuchnode)" invalid',
                                    "op simulation(s) aborted"]


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

def test_render_fills_every_key():
    assert ngspice.render("R1 a b @R@\n", {"R": "1k"}) == "R1 a b 1k\n"


def test_render_missing_key_fails():
    with pytest.raises(ngspice.SimulationError, match="needs values for R"):
        ngspice.render("R1 a b @R@\n", {})


def test_render_unused_key_fails():
    with pytest.raises(ngspice.SimulationError, match="no place for C"):
        ngspice.render("R1 a b @R@\n", {"R": "1k", "C": "1p"})


@pytest.mark.parametrize("name", ["rhigh_unit", "vbe_sweep", "core_balance"])
def test_templates_run_one_thread(name):
    text = ngspice.template(name)
    assert not text.startswith("*"), "the first line of a deck is its title"
    assert ".control" in text and "set num_threads=1" in text
    assert text.rstrip().endswith(".end")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_run_returns_figures(tmp_path):
    figures = ngspice.run("good", _deck("good.sp"), tmp_path, ["v_mid", "i_top"])
    assert figures["v_mid"] == pytest.approx(0.25, rel=1e-6)
    assert figures["i_top"] == pytest.approx(2.5e-4, rel=1e-6)
    folder = tmp_path / "good"
    assert (folder / ".spiceinit").is_file()
    assert "v_mid" in (folder / "good.log").read_text()


def test_run_deck_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exit status 1.*unknown subckt"):
        ngspice.run("deck_error", _deck("deck_error.sp"), tmp_path, ["v_mid"])


def test_run_error_with_zero_exit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nosuchnode"):
        ngspice.run("silent_error", _deck("silent_error.sp"), tmp_path, ["v_mid"])


def test_run_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="'i_top' is missing"):
        ngspice.run("no_figure", _deck("no_figure.sp"), tmp_path, ["v_mid", "i_top"])


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run("good", _deck("good.sp"), tmp_path, ["v_mid"])


def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="not under PDK_ROOT"):
        ngspice.run("good", _deck("good.sp"), tmp_path, ["v_mid"])


def test_run_clears_an_old_run(tmp_path):
    stale = tmp_path / "good" / "stale.txt"
    stale.parent.mkdir()
    stale.write_text("left from an earlier run")
    ngspice.run("good", _deck("good.sp"), tmp_path, ["v_mid"])
    assert not stale.exists()
