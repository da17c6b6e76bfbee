# ------------------------------------------------------------------------------
# cli.py    Command-line entry of radtripsizer
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from radtripsizer import spec as speclib
from radtripsizer.kit import KitError
from radtripsizer.record import RecordError


def _paths(build, cell):
    build = Path(build)
    return {
        "record":  build / "cells" / f"{cell}.sizing.json",
        "netlist": build / "cells" / f"{cell}.spice",
        "gds":     build / "gds" / f"{cell}.gds",
        "runs":    build / "runs" / cell,
    }


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def _size(spec, paths):
    from radtripsizer import record, sizing
    sized = sizing.size(spec, paths["runs"])
    record.save(sized, paths["record"])
    print(sizing.summary(sized))
    return sized


def _netlist(paths):
    from radtripsizer import netlist, record
    sized = record.load(paths["record"])
    netlist.write(sized, paths["netlist"])
    print(f"netlist: {paths['netlist']}")


def _layout(paths):
    from radtripsizer import layout, record
    sized = record.load(paths["record"])
    layout.build(sized, paths["gds"], paths["runs"] / "layout")
    print(f"layout: {paths['gds']}")


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="radtripsizer",
                                  description="Size a bandgap-comparator UVLO on IHP SG13G2.")
    steps = top.add_subparsers(dest="step", required=True)
    for name, text in [("check",   "read and check a specification"),
                       ("size",    "characterise npn13G2 and write the sizing record"),
                       ("netlist", "write the netlist from the sizing record"),
                       ("layout",  "draw the layout from the sizing record"),
                       ("all",     "size, then write the netlist and the layout")]:
        step = steps.add_parser(name, help=text)
        step.add_argument("spec", help="trip specification, such as specs/uvlo.toml")
        step.add_argument("--build", default="build", help="build folder (default build)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)

    # the specification is checked before build/ is touched
    try:
        spec = speclib.load(args.spec)
    except speclib.SpecError as error:
        print(f"radtripsizer: error: {error}", file=sys.stderr)
        return 2
    if args.step == "check":
        print(f"{args.spec}: valid ({spec.block}, rising trip {spec.trip_rise_v} V, "
              f"kit {spec.kit})")
        return 0

    from radtripsizer.layout import LayoutError
    from radtripsizer.ngspice import SimulationError
    from radtripsizer.sizing import SizingError
    from radtripsizer.vbe import FitError

    paths = _paths(args.build, spec.cell)
    try:
        if args.step in ("size", "all"):
            _size(spec, paths)
        if args.step in ("netlist", "all"):
            _netlist(paths)
        if args.step in ("layout", "all"):
            _layout(paths)
    except (RecordError, KitError, SizingError, SimulationError, FitError,
            LayoutError) as error:
        print(f"radtripsizer: error: {error}", file=sys.stderr)
        return 1
    return 0
