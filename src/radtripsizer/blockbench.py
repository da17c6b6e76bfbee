# ------------------------------------------------------------------------------
# blockbench.py    Runs of the block benches outside sign-off
# ------------------------------------------------------------------------------
import functools
import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

from radtripsizer import kit, ngspice

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
MEASURE = BENCHES / "measure.py"

# model sections of each corner, in the order the sign-off header has them
LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
             "cornerHBT.lib", "cornerDIO.lib")

FIGURES = {
    "ramp":      ("trip_rise", "trip_fall", "hysteresis", "delay_rise", "delay_fall"),
    "quiescent": ("supply_current",),
}


class BenchError(Exception):
    """A bench run that could not be set up, simulated or measured."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sections(corner, seed=None):
    """Library sections of one corner; a seed asks for the mismatch sections."""
    if corner not in kit.CORNERS:
        raise BenchError(f"unknown corner '{corner}'")
    mos, hbt, res = kit.CORNERS[corner]
    process = mos.removeprefix("mos_")
    diode = "dio_tt" if process == "tt" else f"dio_{process}"
    if seed is None:
        return (mos, mos, res, "cap_typ", hbt, diode)
    return tuple(f"{name}_mismatch" for name in (mos, mos, res, "cap_typ", hbt)) + (diode,)


def header(corner, temp, vdd, seed=None):
    """Model, seed, temperature and supply lines of one run."""
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    out = [f"* run at {corner}, {vdd:g} V, {temp:g} C" + ("" if seed is None else f", seed {seed}")]
    out += [f".lib {models / library} {section}"
            for library, section in zip(LIBRARIES, sections(corner, seed))]
    out += [f".include {models / 'sg13g2_bondpad.lib'}",
            f".option seed={1 if seed is None else seed}",
            f".temp {temp:g}",
            f".param vdd={vdd:g}"]
    return out


def body(text):
    """Deck text without its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError("bench deck has no title line")
    return lines[1:]


def deck(text, netlist, corner="tt", temp=27.0, vdd=3.3, seed=None):
    """Run deck: header, the block netlist and the bench without its title."""
    return "\n".join(header(corner, temp, vdd, seed) + [f".include {Path(netlist).name}"]
                     + body(text)) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(text, folder, netlist):
    """Run one deck in folder beside a copy of the netlist; the log is returned."""
    folder = Path(folder)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no block netlist {netlist}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(netlist, folder / netlist.name)
    try:
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
        environment = kit.environment()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    (folder / "run.sp").write_text(text)

    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = f"{result.stdout}\n{ngspice.LOG_RULE} stderr\n{result.stderr}"
    (folder / "run.log").write_text(log)

    bad = ngspice.faults(result.stdout) + ngspice.faults(result.stderr)
    if result.returncode != 0 or bad:
        first = bad[0] if bad else f"exit status {result.returncode}"
        raise BenchError(f"{folder}: ngspice: {first}")
    return log


@functools.cache
def measure_module():
    """benches/measure.py as a module, for its readers and crossings."""
    if not MEASURE.is_file():
        raise BenchError(f"no bench measure {MEASURE}")
    spec = importlib.util.spec_from_file_location("measure", MEASURE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure(bench, folder):
    """Figures of one finished run, as the bench's measure prints them."""
    if bench not in FIGURES:
        raise BenchError(f"no measure for bench '{bench}'")
    result = subprocess.run([sys.executable, str(MEASURE), bench, str(folder)],
                            capture_output=True, text=True, errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{folder}: {result.stderr.strip() or 'measure failed'}")
    try:
        figures = ngspice.parse(result.stdout, FIGURES[bench])
    except ngspice.SimulationError as error:
        raise BenchError(f"{folder}: {error}") from None
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError(f"{folder}: a figure is not finite")
    return figures


def run(bench, folder, netlist, corner="tt", temp=27.0, vdd=3.3, seed=None):
    """Run benches/BENCH.sp at one point and return its figures."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"no bench deck {path}")
    simulate(deck(path.read_text(), netlist, corner, temp, vdd, seed), folder, netlist)
    return measure(bench, folder)
