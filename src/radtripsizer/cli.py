# ------------------------------------------------------------------------------
# cli.py    Command-line entry of radtripsizer
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from radtripsizer import spec as speclib
from radtripsizer.kit import KitError
from radtripsizer.record import RecordError


def _paths(build, cell, block):
    build = Path(build)
    return {
        "block":   build / "cells" / f"{block}.spice",
        "record":  build / "cells" / f"{cell}.sizing.json",
        "netlist": build / "cells" / f"{cell}.spice",
        "gds":     build / "gds" / f"{cell}.gds",
        "runs":    build / "runs" / cell,
        "predict": build / "cells" / f"{cell}.predictions.json",
    }


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def _size(spec, paths):
    from radtripsizer import budgets, record, sizing, speed
    sized = sizing.size(spec, paths["runs"])
    sized.update(budgets.size(sized, spec, paths["runs"] / "block"))
    record.save(sized, paths["record"])
    print(sizing.summary(sized))
    print(budgets.operating_table(sized))
    print(speed.table(sized["speed"]))
    print(budgets.table(sized))
    return sized


def _netlist(spec, paths):
    from radtripsizer import netlist, record
    sized = record.load(paths["record"])
    netlist.write(sized, paths["netlist"])
    print(f"netlist: {paths['netlist']}")
    if not spec.core_only:
        netlist.write_block(sized, paths["block"], spec.block)
        print(f"netlist: {paths['block']}")


def _layout(paths):
    from radtripsizer import layout, record
    sized = record.load(paths["record"])
    layout.build(sized, paths["gds"], paths["runs"] / "layout")
    print(f"layout: {paths['gds']}")


def _predict(paths):
    from radtripsizer import predictions, record
    sized = record.load(paths["record"])
    result = predictions.run(sized, paths["netlist"], paths["runs"] / "predict")
    predictions.save(result, paths["predict"])
    print(predictions.table(result))
    predictions.check(result)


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
                       ("predict", "hold the predictions of the record against ngspice"),
                       ("all",     "size, write the netlist and the layout, then predict")]:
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

    from radtripsizer import (bias, budgets, capacitance, currents, frontend, layout, mismatch,
                              ngspice, prediction, predictions, sizing, speed, vbe)
    failures = (RecordError, KitError, sizing.SizingError, ngspice.SimulationError,
                vbe.FitError, layout.LayoutError, bias.BiasError, budgets.BudgetError,
                currents.CurrentsError, frontend.FrontendError, mismatch.MismatchError,
                prediction.PredictionError, predictions.PredictionsError,
                capacitance.CapacitanceError, speed.SpeedError)

    paths = _paths(args.build, spec.cell, spec.block)
    try:
        if args.step in ("size", "all"):
            _size(spec, paths)
        if args.step in ("netlist", "all"):
            _netlist(spec, paths)
        if args.step in ("layout", "all"):
            _layout(paths)
        if args.step in ("predict", "all"):
            _predict(paths)
    except failures as error:
        print(f"radtripsizer: error: {error}", file=sys.stderr)
        return 1
    return 0
