# ------------------------------------------------------------------------------
# kit.py    Locations of the IHP SG13G2 kit on this machine
# ------------------------------------------------------------------------------
import itertools
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# the nine corners as MOS_HBT_RES, each with its library sections in
# cornerMOShv.lib, cornerHBT.lib and cornerRES.lib
CORNERS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ"),
    **{f"{mos}_{hbt}_{res}": (f"mos_{mos}", f"hbt_{hbt}", f"res_{res}")
       for mos, hbt, res in itertools.product(("ss", "ff"), ("wcs", "bcs"), ("wcs", "bcs"))},
}


class KitError(Exception):
    """The kit or one of its files is not where the environment says."""


def root():
    """The kit folder, from PDK_ROOT; fails when it is not there."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} is not under PDK_ROOT ({base})")
    return path


def spiceinit():
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"no ngspice .spiceinit in the kit ({path})")
    return path


def klayout_path():
    path = root() / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"no klayout folder in the kit ({path})")
    return path


def environment():
    """Environment for a tool run: the kit named, one thread."""
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env
