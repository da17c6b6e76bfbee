# ------------------------------------------------------------------------------
# mismatch.py    Trip sigma: HBT term, core Monte Carlo, RSS table
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from radtripsizer import equations, kit, netlist, ngspice, record, sizing, spec

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

# qarea = agauss(1, 0.1) of every npn13G2 instance, whatever its Nx
AREA_SIGMA = 0.1

# rhigh unit sigma when the kit's model carries no mismatch, 5 % um
RHIGH_SIGMA_UM = 0.05

# Monte Carlo bench
TEMP_C            = 27.0
COLLECTOR_V       = 1.5
SAMPLES           = 40
FIRST_SEED        = 1
COARSE_STEP_V     = 5e-3
COARSE_SPAN_MIN_V = 0.1
COARSE_SIGMAS     = 10
FINE_HALF_V       = 1e-3
FINE_STEP_V       = 1e-4

# limits
HBT_LIMIT      = 0.20
TOTAL_LIMIT_MV = 18.0

# study points
OPTIONS       = (("tiles", 4), ("tiles", 8), ("devices", 8), ("devices", 10))
SIZES         = (9, 25, 49)

RHIGH_MODEL  = "resistors_mod_mismatch.lib"
RHIGH_BLOCK  = re.compile(r"^\.subckt\s+rhigh\b(.*?)^\.ends\s+rhigh\b",
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
MODEL_NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class MismatchError(Exception):
    """A mismatch prediction, run or check that failed."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{name} is not a finite number ({value!r})")
    return float(value)


def thermal_voltage(temp_c):
    return equations.K_OVER_Q * equations.kelvin(temp_c)


# ------------------------------------------------------------------------------
# First-order HBT term
# ------------------------------------------------------------------------------

def hbt_counts(record_data):
    """(Q1 instances, Q2 instances) of the record's array."""
    array = record_data["array"]
    q2_count, _ = record.q2_devices(array["layout"], array["n"], array["k"])
    return array["k"], q2_count


def sigma_vin_formula(record_data, temp_c=TEMP_C, area_sigma=AREA_SIGMA):
    """First-order sigma of the balance VIN and of the rising trip, in mV."""
    # VIN = VBE1 + G DVBE and VBE = VT ln(IC / (A IS)), so a relative area error
    # dA moves VIN by -VT dA1 (1 + G) + VT G dA2, each dA averaged over instances
    g = _finite("G", record_data["equations"]["g"])
    gain = _finite("divider gain", record_data["equations"]["divider_gain"])
    q1_count, q2_count = hbt_counts(record_data)
    if q1_count < 1 or q2_count < 1:
        raise MismatchError(f"Q1 and Q2 need at least one instance ({q1_count}, {q2_count})")

    vt_mv = thermal_voltage(temp_c) * 1e3
    sigma_mv = area_sigma * vt_mv * math.sqrt((1 + g) ** 2 / q1_count + g ** 2 / q2_count)
    return {
        "g":             g,
        "q1_count":      q1_count,
        "q2_count":      q2_count,
        "temp_c":        temp_c,
        "vt_mv":         vt_mv,
        "area_sigma":    area_sigma,
        "divider_gain":  gain,
        "sigma_vin_mv":  sigma_mv,
        "trip_sigma_mv": sigma_mv * gain,
    }


# ------------------------------------------------------------------------------
# Core Monte Carlo
# ------------------------------------------------------------------------------

def seeds(first_seed, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise MismatchError(f"a Monte Carlo run needs at least 2 samples, not {count!r}")
    if isinstance(first_seed, bool) or not isinstance(first_seed, int) or first_seed < 1:
        raise MismatchError(f"the first seed must be a positive whole number, not {first_seed!r}")
    return list(range(first_seed, first_seed + count))


def coarse_window(record_data):
    """(bottom, top) of the coarse sweep: the nominal VIN +- ten formula sigmas."""
    centre = _finite("VINREF", record_data["equations"]["vinref_v"])
    sigma_v = sigma_vin_formula(record_data)["sigma_vin_mv"] * 1e-3
    half = max(COARSE_SPAN_MIN_V, COARSE_SIGMAS * sigma_v)
    half = math.ceil(half / COARSE_STEP_V) * COARSE_STEP_V
    return centre - half, centre + half


def mc_deck(record_data, netlist_path, count=SAMPLES, first_seed=FIRST_SEED):
    chosen = seeds(first_seed, count)
    bottom, top = coarse_window(record_data)
    return ngspice.render(ngspice.template("core_mc"), {
        "NETLIST":       str(Path(netlist_path).resolve()),
        "CELL":          record_data["cell"],
        "VIN_CENTRE":    ngspice.number(record_data["equations"]["vinref_v"]),
        "VCOL":          ngspice.number(COLLECTOR_V),
        "TEMP":          ngspice.number(TEMP_C),
        "FIRST_SEED":    chosen[0],
        "LAST_SEED":     chosen[-1],
        "COARSE_TOP":    ngspice.number(top),
        "COARSE_BOTTOM": ngspice.number(bottom),
        "COARSE_STEP":   ngspice.number(COARSE_STEP_V),
        "FINE_HALF":     ngspice.number(FINE_HALF_V),
        "FINE_STEP":     ngspice.number(FINE_STEP_V),
    })


def mc_samples(text, chosen):
    """Balance VIN of each seed from an ngspice log, in seed order."""
    names = [f"vinref_{seed}" for seed in chosen]
    try:
        figures = ngspice.parse(text, names)
    except ngspice.SimulationError as error:
        raise MismatchError(f"Monte Carlo output: {error}") from None
    return [figures[name] for name in names]


def summarize(samples_v, chosen, divider_gain):
    """Mean and sigma (ddof = 1) of the samples, and the trip sigma at VDD."""
    if len(samples_v) < 2:
        raise MismatchError(f"a sigma needs at least 2 samples, not {len(samples_v)}")
    if len(samples_v) != len(chosen):
        raise MismatchError(f"{len(samples_v)} samples for {len(chosen)} seeds")
    samples_v = [_finite(f"sample of seed {seed}", value) for seed, value in zip(chosen, samples_v)]
    gain = _finite("divider gain", divider_gain)

    # equal samples mean the area factors were never drawn again
    sigma_v = statistics.stdev(samples_v)
    if not sigma_v > 0:
        raise MismatchError(f"all {len(samples_v)} samples are equal ({samples_v[0]} V): "
                            "the mismatch was not drawn for each seed")
    return {
        "seeds":         list(chosen),
        "count":         len(samples_v),
        "samples_v":     samples_v,
        "mean_v":        statistics.fmean(samples_v),
        "sigma_vin_mv":  sigma_v * 1e3,
        "divider_gain":  gain,
        "trip_sigma_mv": sigma_v * 1e3 * gain,
    }


def mc_run(record_data, netlist_path, runs_dir, count=SAMPLES, first_seed=FIRST_SEED,
           name="core_mc"):
    """Fixed-seed Monte Carlo of the core's balance VIN, one ngspice process."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise MismatchError(f"{netlist_path}: no netlist")
    chosen = seeds(first_seed, count)
    deck = mc_deck(record_data, netlist_path, count, first_seed)

    start = time.perf_counter()
    try:
        ngspice.run(name, deck, runs_dir, [])
    except ngspice.SimulationError as error:
        raise MismatchError(str(error)) from None
    wall = time.perf_counter() - start

    # samples from the log, which ngspice.run has already searched for faults
    log = (Path(runs_dir) / name / f"{name}.log").read_text()
    samples = mc_samples(log, chosen)
    result = summarize(samples, chosen, record_data["equations"]["divider_gain"])
    bottom, top = coarse_window(record_data)
    outside = [seed for seed, value in zip(chosen, samples) if not bottom <= value <= top]
    if outside:
        raise MismatchError(f"samples of seeds {outside} lie outside the sweep "
                            f"{bottom:.4f} to {top:.4f} V")
    result["wall_s"] = wall
    return result


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def calibration_factor(measured_mv, formula_mv):
    """Measured over formula trip sigma at the calibration point."""
    measured_mv = _finite("measured sigma", measured_mv)
    formula_mv = _finite("formula sigma", formula_mv)
    if measured_mv <= 0 or formula_mv <= 0:
        raise MismatchError(f"a calibration needs positive sigmas, not {measured_mv} mV "
                            f"measured and {formula_mv} mV by formula")
    return measured_mv / formula_mv


def predicted_hbt_mv(record_data, factor):
    """Calibrated HBT trip sigma at VDD, in mV."""
    factor = _finite("calibration factor", factor)
    if factor <= 0:
        raise MismatchError(f"calibration factor must be positive, not {factor}")
    return factor * sigma_vin_formula(record_data)["trip_sigma_mv"]


def check_hbt(predicted_mv, measured_mv, limit=HBT_LIMIT):
    """Relative error of the prediction against the Monte Carlo; raises past limit."""
    predicted_mv = _finite("predicted sigma", predicted_mv)
    measured_mv = _finite("measured sigma", measured_mv)
    if measured_mv <= 0:
        raise MismatchError(f"measured sigma must be positive, not {measured_mv} mV")
    error = predicted_mv / measured_mv - 1
    if abs(error) > limit:
        raise MismatchError(f"HBT trip sigma predicted {predicted_mv:.3f} mV against "
                            f"{measured_mv:.3f} mV by Monte Carlo, {100 * error:+.1f} % "
                            f"(limit {100 * limit:.0f} %)")
    return error


# ------------------------------------------------------------------------------
# Resistor mismatch from the kit
# ------------------------------------------------------------------------------

def _model_value(block, key):
    found = re.findall(rf"^\+?\s*{key}\s*=\s*{MODEL_NUMBER}", block, re.MULTILINE)
    if len(found) > 1:
        raise MismatchError(f"rhigh model sets '{key}' {len(found)} times")
    return float(found[0]) if found else None


def rhigh_mismatch(model_text=None):
    """R3_CMC mismatch parameters of rhigh from the kit's mismatch model."""
    if model_text is None:
        try:
            path = kit.root() / "libs.tech" / "ngspice" / "models" / RHIGH_MODEL
            model_text = path.read_text(errors="replace")
        except (kit.KitError, OSError) as error:
            raise MismatchError(f"rhigh mismatch model cannot be read ({error})") from None
    blocks = RHIGH_BLOCK.findall(model_text)
    if len(blocks) != 1:
        raise MismatchError(f"the model holds {len(blocks)} rhigh subcircuits, not one")
    block = blocks[0]

    values = {key: _model_value(block, key) for key in ("smm_rsh", "smm_w", "smm_l", "xw")}
    width = re.findall(rf"^\+?\s*weff\s*=\s*w\s*-\s*{MODEL_NUMBER}", block, re.MULTILINE)
    if len(width) != 1 or values["xw"] is None:
        raise MismatchError("rhigh model gives no width offset (weff = w - x, xw)")
    if all(values[key] is None for key in ("smm_rsh", "smm_w", "smm_l")):
        return None
    if any(values[key] is None for key in ("smm_rsh", "smm_w", "smm_l")):
        raise MismatchError(f"rhigh model gives only part of its mismatch {values}")
    return {"smm_rsh_pct": values["smm_rsh"], "smm_w_um": values["smm_w"],
            "smm_l_um": values["smm_l"], "instance_width_loss_um": float(width[0]) * 1e6,
            "xw_um": values["xw"]}


def rhigh_unit_sigma(w_um, l_um, model_text=None):
    """Relative sigma of one rhigh unit and where it came from."""
    w_um = _finite("unit width", w_um)
    l_um = _finite("unit length", l_um)
    if w_um <= 0 or l_um <= 0:
        raise MismatchError(f"unit W and L must be positive, not {w_um} and {l_um} um")
    parameters = rhigh_mismatch(model_text)
    if parameters is None:
        return {"sigma": RHIGH_SIGMA_UM / math.sqrt(w_um * l_um),
                "source": "5 % / sqrt(W L), the kit model has no rhigh mismatch"}

    # R3_CMC with sw_mman = 1 scales smm_rsh by 1/sqrt(W L), smm_w by 1/sqrt(L)
    # and smm_l by 1/sqrt(W) on the geometry given to the model. The end
    # resistance carries no mismatch and is left out, which errs high by under 1 %.
    width = w_um - parameters["instance_width_loss_um"]
    effective_width = width + parameters["xw_um"]
    if effective_width <= 0:
        raise MismatchError(f"unit width {w_um} um leaves no effective width")
    sheet = 0.01 * parameters["smm_rsh_pct"] / math.sqrt(width * l_um)
    across = parameters["smm_w_um"] / math.sqrt(l_um) / effective_width
    along = parameters["smm_l_um"] / math.sqrt(width) / l_um
    return {"sigma": math.sqrt(sheet ** 2 + across ** 2 + along ** 2),
            "source": f"kit rhigh mismatch model (smm_rsh {parameters['smm_rsh_pct']:g} %, "
                      f"smm_w {parameters['smm_w_um']:g} um, smm_l {parameters['smm_l_um']:g} um)"}


# ------------------------------------------------------------------------------
# RSS terms
# ------------------------------------------------------------------------------

def _term(name, sigma_mv, formula, inputs):
    return {"name": name, "sigma_mv": _finite(f"term {name}", sigma_mv), "unit": "mV at VDD",
            "formula": formula, "inputs": inputs}


def hbt_term(record_data, factor):
    formula = sigma_vin_formula(record_data)
    return _term("hbt", predicted_hbt_mv(record_data, factor),
                 "c 0.1 VT sqrt((1+G)^2/Q1 + G^2/Q2) D",
                 {"c": factor, "G": formula["g"], "Q1": formula["q1_count"],
                  "Q2": formula["q2_count"], "VT_mV": formula["vt_mv"],
                  "D": formula["divider_gain"]})


def r2_r1_term(record_data, model_text=None):
    """R2/R1 ratio: dVIN = G DVBE d(R2/R1) / (R2/R1), times the divider gain."""
    unit = record_data["resistor_unit"]
    n1 = record_data["r1"]["units"]
    n2 = record_data["r2"]["units"]
    g = _finite("G", record_data["equations"]["g"])
    dvbe_mv = _finite("DVBE", record_data["bias"]["dvbe_v"]) * 1e3
    gain = _finite("divider gain", record_data["equations"]["divider_gain"])
    unit_sigma = rhigh_unit_sigma(unit["w_um"], unit["l_um"], model_text)

    ratio_sigma = unit_sigma["sigma"] * math.sqrt(1 / n1 + 1 / n2)
    return _term("r2_r1", g * dvbe_mv * ratio_sigma * gain,
                 "G DVBE s sqrt(1/n1 + 1/n2) D",
                 {"G": g, "DVBE_mV": dvbe_mv, "s": unit_sigma["sigma"], "n1": n1, "n2": n2,
                  "W_um": unit["w_um"], "L_um": unit["l_um"], "D": gain,
                  "s_source": unit_sigma["source"]})


def divider_term(n_upper, n_lower, unit_sigma, trip_v):
    """Divider ratio: dVTRIP / VTRIP = (1 - 1/D) sqrt(1/nu + 1/nl) s."""
    for label, count in (("upper", n_upper), ("lower", n_lower)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MismatchError(f"divider {label} leg needs at least one unit, not {count!r}")
    unit_sigma = _finite("unit sigma", unit_sigma)
    trip_v = _finite("trip", trip_v)
    gain = (n_upper + n_lower) / n_lower
    relative = (1 - 1 / gain) * math.sqrt(1 / n_upper + 1 / n_lower) * unit_sigma
    return _term("divider", relative * trip_v * 1e3, "VTRIP (1 - 1/D) sqrt(1/nu + 1/nl) s",
                 {"nu": n_upper, "nl": n_lower, "D": gain, "s": unit_sigma, "VTRIP_V": trip_v})


def given_term(name, sigma_mv, source):
    """A term computed elsewhere, taken as given."""
    return _term(name, sigma_mv, "given", {"source": source})


def latch_load_term(sigma_mv):
    return given_term("latch_load", sigma_mv, "latch load MP1 to MP4")


def mirrors_term(sigma_mv):
    return given_term("mirrors", sigma_mv, "gain-stage mirrors")


def prelatch_term(sigma_mv):
    return given_term("prelatch", sigma_mv, "pre-latch offset referred to VDD")


# ------------------------------------------------------------------------------
# RSS table
# ------------------------------------------------------------------------------

def rss_table(terms):
    """Rows with each term's share of the variance, the RSS total and the largest term."""
    if not terms:
        raise MismatchError("the RSS table has no terms")
    rows, names = [], set()
    for term in terms:
        if not isinstance(term, dict) or "name" not in term or "sigma_mv" not in term:
            raise MismatchError(f"term {term!r} has no name or sigma_mv")
        if term["name"] in names:
            raise MismatchError(f"term '{term['name']}' is given twice")
        names.add(term["name"])
        value = _finite(f"term {term['name']}", term["sigma_mv"])
        if value < 0:
            raise MismatchError(f"term {term['name']} is negative ({value} mV)")
        rows.append(dict(term))

    total = math.sqrt(sum(row["sigma_mv"] ** 2 for row in rows))
    for row in rows:
        row["share"] = row["sigma_mv"] ** 2 / total ** 2 if total > 0 else 0.0
    largest = max(rows, key=lambda row: row["sigma_mv"])
    return {"rows": rows, "total_mv": total, "largest": largest["name"]}


def check_total(total_mv, limit_mv=TOTAL_LIMIT_MV):
    total_mv = _finite("RSS total", total_mv)
    if total_mv > limit_mv:
        raise MismatchError(f"trip sigma RSS total {total_mv:.3f} mV exceeds {limit_mv:g} mV")
    return limit_mv - total_mv


def rss_text(table):
    head = f"{'term':<11} {'sigma mV':>9} {'share':>6}  formula and inputs"
    lines = [head, "-" * len(head)]
    for row in table["rows"]:
        inputs = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                           for key, value in row["inputs"].items())
        lines.append(f"{row['name']:<11} {row['sigma_mv']:>9.3f} {100 * row['share']:>5.1f}%  "
                     f"{row['formula']} ({inputs})")
    lines.append(f"{'total':<11} {table['total_mv']:>9.3f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study_point(base_text, array, n, k, folder, count=SAMPLES, first_seed=FIRST_SEED):
    """Size and netlist one array option, then run its core Monte Carlo."""
    from radtripsizer import arrays     # the study module imports this one
    cell = f"core_{array}_n{n}_k{k}"
    folder = Path(folder) / cell
    spec_path = folder / f"{cell}.toml"
    spec_path.parent.mkdir(parents=True, exist_ok=True)
    spec_path.write_text(arrays.variant(base_text, cell, array, n, k))
    row = {"array": array, "n": n, "k": k}
    try:
        chosen = spec.load(spec_path)
    except spec.SpecError as error:
        return {**row, "failed": f"specification refused: {error.message}"}

    start = time.perf_counter()
    sized = sizing.size(chosen, folder / "runs")
    record.save(sized, folder / f"{cell}.sizing.json")
    netlist_path = netlist.write(sized, folder / f"{cell}.spice")
    formula = sigma_vin_formula(sized)
    row.update({"g":            formula["g"],
                "q1_count":     formula["q1_count"],
                "q2_count":     formula["q2_count"],
                "instances":    formula["q1_count"] + formula["q2_count"],
                "formula_mv":   formula["trip_sigma_mv"],
                "divider_gain": formula["divider_gain"],
                "size_s":       time.perf_counter() - start})
    try:
        result = mc_run(sized, netlist_path, folder / "runs", count, first_seed)
        row.update({"mc_mv": result["trip_sigma_mv"], "mc_mean_v": result["mean_v"],
                    "samples": result["count"], "mc_s": result["wall_s"],
                    "ratio": result["trip_sigma_mv"] / formula["trip_sigma_mv"]})
    except MismatchError as error:
        row["failed"] = str(error)

    # each point is kept as it ends, so that a stopped study loses none
    (folder / f"{cell}.mismatch.json").write_text(json.dumps(row, indent=2) + "\n")
    return row


def _point(arguments):
    return study_point(*arguments)


def calibrate(rows, sizes=SIZES, limit=HBT_LIMIT):
    """One factor an option over every K, and each K held against it.

    The factor is the geometric mean of Monte Carlo over formula at every K,
    so that no single estimate, with its own sampling spread, sets it alone.
    """
    options = []
    for array, n in dict.fromkeys((row["array"], row["n"]) for row in rows):
        points = {row["k"]: row for row in rows if (row["array"], row["n"]) == (array, n)}
        option = {"array": array, "n": n, "checks": []}
        missing = [k for k in sizes if k not in points or "failed" in points[k]]
        if missing:
            option["failed"] = f"no Monte Carlo at K = {', '.join(map(str, missing))}"
            options.append(option)
            continue
        ratios = [calibration_factor(points[k]["mc_mv"], points[k]["formula_mv"]) for k in sizes]
        option["factor"] = math.exp(sum(math.log(ratio) for ratio in ratios) / len(ratios))
        for k in sizes:
            point = points[k]
            check = {"k": k, "predicted_mv": option["factor"] * point["formula_mv"],
                     "mc_mv": point["mc_mv"]}
            try:
                check["error"] = check_hbt(check["predicted_mv"], point["mc_mv"], limit)
                check["passed"] = True
            except MismatchError as error:
                check["error"] = check["predicted_mv"] / point["mc_mv"] - 1
                check["passed"] = False
                check["message"] = str(error)
            option["checks"].append(check)
        options.append(option)
    return options


def calibration_file(options, count, first_seed, wall_s):
    """The committed calibration: a factor an option, with the points behind it."""
    entries = []
    for option in options:
        if "failed" in option:
            raise MismatchError(f"{option['array']} N = {option['n']}: {option['failed']}")
        missed = [check["k"] for check in option["checks"] if not check["passed"]]
        if missed:
            raise MismatchError(f"{option['array']} N = {option['n']}: the calibrated term "
                                f"misses the Monte Carlo by more than {100 * HBT_LIMIT:.0f} % "
                                f"at K = {', '.join(map(str, missed))}")
        entries.append({"layout": option["array"], "n": option["n"],
                        "factor": round(option["factor"], 4),
                        "points": [{"k": check["k"], "predicted_mv": round(check["predicted_mv"], 3),
                                    "mc_mv": round(check["mc_mv"], 3),
                                    "error_pct": round(100 * check["error"], 2)}
                                   for check in option["checks"]]})
    return {"generator": "python -m radtripsizer.mismatch (make calibrate); do not edit",
            "run": f"{count} samples a point, seeds {first_seed} to {first_seed + count - 1}, "
                   f"{TEMP_C:g} C, hbt_typ_mismatch, {wall_s:.0f} s of wall time",
            "samples": count, "first_seed": first_seed, "limit": HBT_LIMIT,
            "options": entries}


def study_text(rows, options, count):
    head = (f"{'option':<8} {'N':>2} {'K':>3} {'G':>6} {'inst':>5} {'formula mV':>10} "
            f"{f'MC mV ({count})':>11} {'ratio':>6} {'size s':>7} {'MC s':>7}")
    lines = [head, "-" * len(head)]
    for row in rows:
        start = f"{row['array']:<8} {row['n']:>2} {row['k']:>3}"
        if "failed" in row and "g" not in row:
            lines.append(f"{start}  failed: {row['failed']}")
            continue
        middle = (f" {row['g']:>6.3f} {row['instances']:>5} {row['formula_mv']:>10.2f}")
        if "failed" in row:
            lines.append(f"{start}{middle}  failed: {row['failed']}")
            continue
        lines.append(f"{start}{middle} {row['mc_mv']:>11.2f} {row['ratio']:>6.3f} "
                     f"{row['size_s']:>7.1f} {row['mc_s']:>7.1f}")

    lines += ["", f"calibration over K = {', '.join(map(str, SIZES))}, predictions held within "
                  f"{100 * HBT_LIMIT:.0f} %"]
    for option in options:
        start = f"{option['array']:<8} N = {option['n']:>2}"
        if "failed" in option:
            lines.append(f"{start}  failed: {option['failed']}")
            continue
        lines.append(f"{start}  factor {option['factor']:.3f}")
        for check in option["checks"]:
            if "predicted_mv" not in check:
                lines.append(f"    K = {check['k']:>2}  failed: {check['failed']}")
                continue
            lines.append(f"    K = {check['k']:>2}  predicted {check['predicted_mv']:6.2f} mV  "
                         f"MC {check['mc_mv']:6.2f} mV  {100 * check['error']:+6.1f} %  "
                         f"{'pass' if check['passed'] else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="radtripsizer.mismatch",
                                     description="Core Monte Carlo of each array option and "
                                                 "the calibration of the HBT trip sigma.")
    parser.add_argument("spec", help="base specification, such as specs/uvlo.toml")
    parser.add_argument("--build", default="build/mismatch", help="study folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--count", type=int, default=SAMPLES, help="samples a point")
    parser.add_argument("--write", help="write the calibration file here when every point holds")
    args = parser.parse_args(argv)

    base = Path(args.spec).read_text()
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    points = [(base, array, n, k, build, args.count, FIRST_SEED)
              for array, n in OPTIONS for k in SIZES]

    # largest arrays start first so that parallel runs end together; rows keep
    # the table's order
    start = time.perf_counter()
    if args.jobs > 1:
        order = sorted(range(len(points)), key=lambda i: -points[i][3] * (points[i][2] + 1))
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = {i: pool.submit(_point, points[i]) for i in order}
            rows = [futures[i].result() for i in range(len(points))]
    else:
        rows = [_point(arguments) for arguments in points]
    options = calibrate(rows)

    text = study_text(rows, options, args.count)
    (build / "mismatch.txt").write_text(text + "\n")
    (build / "mismatch.json").write_text(json.dumps(
        {"samples": args.count, "first_seed": FIRST_SEED, "temp_c": TEMP_C,
         "sizes": list(SIZES), "limit": HBT_LIMIT, "rows": rows,
         "options": options, "wall_s": time.perf_counter() - start}, indent=2) + "\n")
    print(text)

    if args.write:
        try:
            table = calibration_file(options, args.count, FIRST_SEED, time.perf_counter() - start)
        except MismatchError as error:
            print(f"calibration not written: {error}", file=sys.stderr)
            return 1
        Path(args.write).write_text(json.dumps(table, indent=1) + "\n")
        print(f"calibration: {args.write}")

    failed = [row for row in rows if "failed" in row]
    missed = [check for option in options for check in option["checks"]
              if not check.get("passed", False)]
    return 1 if failed or missed or any("failed" in option for option in options) else 0


if __name__ == "__main__":
    sys.exit(main())
