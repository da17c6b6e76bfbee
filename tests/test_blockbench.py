# ------------------------------------------------------------------------------
# test_blockbench.py    Block bench decks and runs outside sign-off
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from radtripsizer import blockbench

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "uvlo.spice"
BENCH   = "uvlo test bench\nVdd VDD 0 {vdd}\nXdut VDD 0 PGOOD uvlo\n.end\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, sections", [
    ("tt",         ("mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt")),
    ("ss_wcs_bcs", ("mos_ss", "mos_ss", "res_bcs", "cap_typ", "hbt_wcs", "dio_ss")),
    ("ff_bcs_wcs", ("mos_ff", "mos_ff", "res_wcs", "cap_typ", "hbt_bcs", "dio_ff")),
])
def test_sections_of_each_kind_of_corner(corner, sections):
    assert blockbench.sections(corner) == sections


def test_mismatch_sections_with_a_seed():
    assert blockbench.sections("tt", seed=3) == ("mos_tt_mismatch", "mos_tt_mismatch",
                                                 "res_typ_mismatch", "cap_typ_mismatch",
                                                 "hbt_typ_mismatch", "dio_tt")


def test_unknown_corner_fails():
    with pytest.raises(blockbench.BenchError, match="unknown corner 'nokit'"):
        blockbench.sections("nokit")


def test_header_names_temperature_supply_and_seed():
    lines = blockbench.header("ss_wcs_wcs", -40.0, 3.63, seed=7)
    assert lines[0] == "* run at ss_wcs_wcs, 3.63 V, -40 C, seed 7"
    assert ".temp -40" in lines and ".param vdd=3.63" in lines and ".option seed=7" in lines
    libraries = [line.split()[1] for line in lines if line.startswith(".lib ")]
    assert [Path(path).name for path in libraries] == list(blockbench.LIBRARIES)


def test_deck_drops_the_title_and_includes_the_netlist():
    text = blockbench.deck(BENCH, NETLIST, "tt", 27.0, 3.3)
    lines = text.splitlines()
    assert "uvlo test bench" not in text
    assert lines.index(".include uvlo.spice") < lines.index("Xdut VDD 0 PGOOD uvlo")
    assert text.endswith(".end\n")


@pytest.mark.parametrize("text", ["", "\nVdd VDD 0 1\n", ".include x\nVdd VDD 0 1\n"])
def test_deck_without_a_title_fails(text):
    with pytest.raises(blockbench.BenchError, match="no title line"):
        blockbench.deck(text, NETLIST)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blockbench.BenchError, match="no block netlist"):
        blockbench.simulate(BENCH, tmp_path / "run", tmp_path / "none.spice")


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(blockbench.BenchError, match="no bench deck"):
        blockbench.run("nokit", tmp_path / "run", NETLIST)


def test_unknown_measure_fails(tmp_path):
    with pytest.raises(blockbench.BenchError, match="no measure for bench 'drift'"):
        blockbench.measure("drift", tmp_path)


def test_measure_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(blockbench.BenchError, match="missing file"):
        blockbench.measure("quiescent", tmp_path)


def test_ngspice_error_fails_the_run(tmp_path):
    garbled = "uvlo garbled bench\nXdut VDD 0 PGOOD nosuchcell\n.end\n"
    with pytest.raises(blockbench.BenchError, match="ngspice"):
        blockbench.simulate(blockbench.deck(garbled, NETLIST), tmp_path / "run", NETLIST)


def test_missing_measure_module_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blockbench, "MEASURE", tmp_path / "measure.py")
    blockbench.measure_module.cache_clear()
    try:
        with pytest.raises(blockbench.BenchError, match="no bench measure"):
            blockbench.measure_module()
    finally:
        blockbench.measure_module.cache_clear()


def test_measure_module_reads_a_sweep_without_time(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(vin)\n 1.0 1.0\n 0.9 0.9\n")
    wave = blockbench.measure_module().read_waveform(path, ("v(vin)",))
    assert wave == {"v(vin)": [1.0, 0.9]}
