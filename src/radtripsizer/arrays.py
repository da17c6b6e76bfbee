# ------------------------------------------------------------------------------
# arrays.py    Array options study: instances, area and ramp time
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import time
from pathlib import Path

from radtripsizer import budgets, geometry, layout, mismatch, netlist, ngspice, record, sizing, spec

# ------------------------------------------------------------------------------
# Study points
# ------------------------------------------------------------------------------

OPTIONS = (("tiles", 4), ("tiles", 8), ("devices", 8), ("devices", 10))
SIZES   = (1, 9, 25)

VIN_TOP_V = 1.2

# Choice: the trip-sigma budget, and a run-time budget by count. The core's
# 1 ms ramp takes some 7 to 15 ms of wall time an instance here, so 400
# instances hold it at 6 s or below, under a third of the block's 20 s ramp
# budget, and leave the rest to the slow ramps through both trip windows, the
# delay steps, the MOS devices and the parasitics.
SIGMA_BUDGET_MV = mismatch.TOTAL_LIMIT_MV
CORE_INSTANCES  = 400

# terms of the RSS table that do not depend on the array
SHARED_TERMS = ("divider", "latch_load", "mirrors", "prelatch")

TRAN_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)", re.MULTILINE)


class StudyError(Exception):
    """A study point that could not be built or measured."""


# ------------------------------------------------------------------------------
# Specification variants
# ------------------------------------------------------------------------------

def variant(text, cell, array, n, k):
    """The default specification's text with another core cell, array, N and K."""
    values = {"cell": f'"{cell}"', "array": f'"{array}"', "n": str(n), "k": str(k),
              "leakage_balance": "true"}
    for key, value in values.items():
        pattern = re.compile(rf"^({key}\s*=\s*)\S.*$", re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + value, text)
        if count != 1:
            raise StudyError(f"specification has {count} lines for '{key}', not one")
    return text


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def instance_counts(netlist_text):
    """(npn13G2 instances, all instances) of a generated core netlist."""
    body = netlist_text.split(".subckt", 1)
    if len(body) != 2 or ".ends" not in body[1]:
        raise StudyError("netlist holds no complete subcircuit")
    rows = [line.split() for line in body[1].split(".ends", 1)[0].splitlines()[1:]]
    rows = [row for row in rows if row and not row[0].startswith("*")]
    npn = sum(1 for row in rows if netlist.NPN in row)
    return npn, len(rows)


def ramp_time(netlist_path, cell, runs_dir, name="core_ramp"):
    """Wall time of one single-thread transient of the core, and its figures."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise StudyError(f"{netlist_path}: no netlist")
    deck = ngspice.render(ngspice.template("core_ramp"), {
        "NETLIST": str(netlist_path.resolve()),
        "VIN_TOP": ngspice.number(VIN_TOP_V),
        "CELL":    cell,
    })
    start = time.perf_counter()
    try:
        figures = ngspice.run(name, deck, runs_dir, ["ic1_end", "ic2_end", "steps"])
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None
    wall = time.perf_counter() - start

    log = (Path(runs_dir) / name / f"{name}.log").read_text()
    found = TRAN_TIME.findall(log)
    if len(found) != 1:
        raise StudyError(f"run {name}: the transient analysis time is printed "
                         f"{len(found)} times")
    analysis = float(found[0])
    if not 0 < analysis <= wall:
        raise StudyError(f"run {name}: analysis time {analysis} s against a wall time "
                         f"of {wall:.3f} s")
    if not (figures["ic1_end"] > 0 and figures["ic2_end"] > 0 and figures["steps"] > 0):
        raise StudyError(f"run {name}: the core carries no current at the end of the ramp")
    return {"wall_s": wall, "analysis_s": analysis, "steps": int(figures["steps"]),
            "ic1_a": figures["ic1_end"], "ic2_a": figures["ic2_end"]}


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def point(base_text, array, n, k, folder, shared):
    """Size, write, draw, prove and time one array option."""
    cell = f"core_{array}_n{n}_k{k}"
    folder = Path(folder) / cell
    spec_path = folder / f"{cell}.toml"
    spec_path.parent.mkdir(parents=True, exist_ok=True)
    spec_path.write_text(variant(base_text, cell, array, n, k))
    try:
        chosen = spec.load(spec_path)
    except spec.SpecError as error:
        return {"array": array, "n": n, "k": k, "refused": error.message}

    sized = sizing.size(chosen, folder / "runs")
    record.save(sized, folder / f"{cell}.sizing.json")
    netlist_path = netlist.write(sized, folder / f"{cell}.spice")
    gds_path = layout.build(sized, folder / f"{cell}.gds", folder / "runs" / "layout")
    proofs = [proof.passed for proof in geometry.run(gds_path, out=lambda line: None)]

    npn, everything = instance_counts(netlist_path.read_text())
    box = layout.array_box(sized)
    timing = ramp_time(netlist_path, cell, folder / "runs")
    return {"array": array, "n": n, "k": k, "npn": npn, "instances": everything,
            "off_units": sized["array"]["off_units"], "area_um2": box["area_um2"],
            "residual_leak_a": residual_leakage(sized["array"]),
            "proofs": all(proofs), **sigma(sized, shared), **timing}


def shared_terms(sized):
    """The RSS terms of a fully sized record that do not depend on the array."""
    rows = {row["name"]: row["sigma_mv"] for row in sized.get("mismatch", {}).get("rows", [])}
    missing = [name for name in SHARED_TERMS if name not in rows]
    if missing:
        raise StudyError(f"the record holds no RSS term {', '.join(missing)}")
    return {name: rows[name] for name in SHARED_TERMS}


def sigma(sized, shared):
    """First-order and calibrated HBT term and the predicted RSS total, in mV at VDD."""
    factor, _ = budgets.calibration_factor(sized["array"], budgets.calibration_table())
    formula = mismatch.sigma_vin_formula(sized)["trip_sigma_mv"]
    terms = [mismatch.hbt_term(sized, factor), mismatch.r2_r1_term(sized)]
    terms += [mismatch.given_term(name, value, "shared") for name, value in shared.items()]
    return {"formula_mv": formula, "hbt_mv": factor * formula,
            "sigma_mv": mismatch.rss_table(terms)["total_mv"]}


def choose(rows, sigma_mv=SIGMA_BUDGET_MV, instances=CORE_INSTANCES):
    """The smallest array that meets the sigma and instance budgets, fewest instances next."""
    fits = [row for row in rows if "refused" not in row
            and row["sigma_mv"] <= sigma_mv and row["instances"] <= instances and row["proofs"]]
    if not fits:
        raise StudyError(f"no option meets {sigma_mv} mV of trip sigma within {instances} "
                         f"instances")
    return min(fits, key=lambda row: (row["area_um2"], row["instances"]))


def residual_leakage(array):
    """Q2-side minus Q1-side junction leakage at the hot end, QL included, in A."""
    leakage = array.get("leakage")
    if leakage is None or "ql_side_a" not in leakage:
        raise StudyError("the record holds no leakage figures")
    return leakage["q2_side_a"] - leakage["q1_side_a"] - leakage["ql_side_a"]


def table(rows):
    """Text table of the study, one line an option and size."""
    head = (f"{'array':<8} {'N':>2} {'K':>3} {'npn13G2':>8} {'QL':>4} {'all':>5} "
            f"{'array um2':>10} {'leak nA':>8} {'ramp s':>7} {'tran s':>7} {'steps':>6} "
            f"{'proofs':>6} {'hbt mV':>7} {'RSS mV':>7}")
    lines = [head, "-" * len(head)]
    for row in rows:
        if "refused" in row:
            lines.append(f"{row['array']:<8} {row['n']:>2} {row['k']:>3}  refused: {row['refused']}")
            continue
        lines.append(f"{row['array']:<8} {row['n']:>2} {row['k']:>3} {row['npn']:>8} "
                     f"{row['off_units']:>4} {row['instances']:>5} {row['area_um2']:>10.0f} "
                     f"{row['residual_leak_a'] * 1e9:>8.3f} {row['wall_s']:>7.2f} "
                     f"{row['analysis_s']:>7.2f} {row['steps']:>6} "
                     f"{'pass' if row['proofs'] else 'FAIL':>6} {row['hbt_mv']:>7.2f} "
                     f"{row['sigma_mv']:>7.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="radtripsizer.arrays",
                                     description="Instances, area and ramp time of each array option.")
    parser.add_argument("spec", help="base specification, such as specs/uvlo.toml")
    parser.add_argument("--build", default="build/arrays", help="study folder")
    parser.add_argument("--shared", default="cells/uvlo_core.sizing.json",
                        help="sized record whose divider and front-end terms are taken")
    parser.add_argument("--sizes", default=",".join(map(str, SIZES)),
                        help="K values, comma-separated")
    parser.add_argument("--options", default=",".join(f"{a}:{n}" for a, n in OPTIONS),
                        help="array:N pairs, comma-separated")
    args = parser.parse_args(argv)

    try:
        sizes = [int(value) for value in args.sizes.split(",")]
        options = [(item.split(":")[0], int(item.split(":")[1]))
                   for item in args.options.split(",")]
    except (ValueError, IndexError):
        parser.error(f"cannot read --sizes {args.sizes!r} or --options {args.options!r}")

    base = Path(args.spec).read_text()
    shared = shared_terms(record.load(args.shared))
    rows = []
    for array, n in options:
        for k in sizes:
            rows.append(point(base, array, n, k, args.build, shared))
            print(table(rows[-1:]).splitlines()[-1], flush=True)
    text = table(rows)
    try:
        best = choose(rows)
        text += (f"\nchosen: {best['array']}, N = {best['n']}, K = {best['k']} "
                 f"(trip sigma {best['sigma_mv']:.2f} mV, {best['instances']} instances, "
                 f"array {best['area_um2']:.0f} um2)")
    except StudyError as error:
        text += f"\nno choice: {error}"
    Path(args.build, "arrays.txt").write_text(text + "\n")
    print(text)
    return 0 if all(row.get("proofs", True) for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
