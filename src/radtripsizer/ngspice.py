# ------------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs and their printed figures
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from importlib import resources
from pathlib import Path

from radtripsizer import kit

# log lines that mean the run cannot be trusted, whatever the exit status
FAULTS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"\binterrupted\b", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"warning from checkvalid", re.IGNORECASE),
    re.compile(r"no such (vector|variable)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
]

LOG_RULE    = "* " + "-" * 76
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")
NAME        = re.compile(r"^[a-z][a-z0-9_]*$")


class SimulationError(Exception):
    """An ngspice run that failed, or whose output cannot be read."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def template(name):
    """Text of a deck template shipped in radtripsizer/decks."""
    path = resources.files("radtripsizer") / "decks" / f"{name}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise SimulationError(f"deck template {name}.sp cannot be read "
                              f"({error.strerror})") from None


def render(text, values):
    """Fill every @KEY@ of a template; a missing or unused key raises."""
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing:
        raise SimulationError(f"deck needs values for {', '.join(sorted(missing))}")
    if unused:
        raise SimulationError(f"deck has no place for {', '.join(sorted(unused))}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def number(value):
    """A value written into a deck, in plain exponent form."""
    return f"{value:.12g}"


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def faults(text):
    """Log lines that mark a failed run."""
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in FAULTS)]


def parse(text, names):
    """Figures printed as 'name = value'; each must appear once and parse."""
    figures = {}
    for name in names:
        if not NAME.match(name):
            raise SimulationError(f"'{name}' is not a figure name")
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise SimulationError(f"figure '{name}' is missing from the output")
        if len(found) > 1:
            raise SimulationError(f"figure '{name}' is printed {len(found)} times")
        field = found[0].strip()
        try:
            value = float(field)
        except ValueError:
            raise SimulationError(f"figure '{name}' has an unreadable value "
                                  f"'{field}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure '{name}' is not finite ({field})")
        figures[name] = value
    return figures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(name, deck, runs_dir, names):
    """Run a deck in runs_dir/name and return its figures."""
    if not NAME.match(name):
        raise SimulationError(f"'{name}' is not a run name")
    folder = Path(runs_dir) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # deck, kit start-up file and environment
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
        environment = kit.environment()
    except kit.KitError as error:
        raise SimulationError(f"run {name}: {error}") from None

    # stdout and stderr are kept apart because ngspice buffers them
    # differently, and one stream written into the other splits lines
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                env=environment, capture_output=True, text=True,
                                errors="replace")
    except FileNotFoundError:
        raise SimulationError(f"run {name}: ngspice is not on PATH") from None
    log_path.write_text(f"{result.stdout}\n{LOG_RULE} stderr\n{result.stderr}")

    bad = faults(result.stdout) + faults(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"run {name}: ngspice exit status {result.returncode} "
                              f"(log {log_path}): {_first(bad)}")
    if bad:
        raise SimulationError(f"run {name}: {bad[0]} (log {log_path})")
    try:
        return parse(result.stdout, names)
    except SimulationError as error:
        raise SimulationError(f"run {name}: {error} (log {log_path})") from None


def _first(lines):
    return lines[0] if lines else "no error line in the log"
