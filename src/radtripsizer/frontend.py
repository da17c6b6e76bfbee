# ------------------------------------------------------------------------------
# frontend.py    Latch load, gain stage and latches with their budgets
# ------------------------------------------------------------------------------
import math
import re

from radtripsizer import netlist, ngspice, tech
from radtripsizer.record import rounded

# ------------------------------------------------------------------------------
# Kit devices and their mismatch
# ------------------------------------------------------------------------------

MODEL = {"pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos"}

# One sigma a device, which the kit's hv mismatch subcircuits divide by
# sqrt(W L m) in um2 (delvto and factuo). A pair difference is
# sqrt(1/A1 + 1/A2) times these.
VT_MISMATCH_V_UM = {"pmos": 4.5e-3, "nmos": 7.0e-3}
BETA_MISMATCH_UM = {"pmos": 0.004, "nmos": 0.005}

WIDTH_MIN_UM  = 0.3
LENGTH_MIN_UM = 0.5

# ------------------------------------------------------------------------------
# Corners and operating conditions
# ------------------------------------------------------------------------------

# (MOS, HBT, RES, temperature): the RSS table is read at tt and 27 C, the
# delay at the slow cold corner
TYPICAL = ("mos_tt", "hbt_typ", "res_typ", 27.0)
SLOW    = ("mos_ss", "hbt_wcs", "res_wcs", -40.0)

# Once the load has steered, one diode carries both collector currents. The
# core current is largest at low rhigh and hot, where the slow PMOS also needs
# the largest VSG, so the steered headroom is checked there.
HOT     = ("mos_ss", "hbt_bcs", "res_bcs", 125.0)

TRIP_RISE_V   = 2.90
HYSTERESIS_V  = 0.150
STEP_V        = 0.050       # delay steps end this far past a trip
RAIL_FALL_V   = 3.63        # settled start of the falling rail step
RAIL_RISE_V   = 2.50        # settled start of the rising rail step
COLLECTOR_V   = 1.0         # core collectors, held by the cascodes

CORE_SPAN_V   = 0.08
CORE_STEP_V   = 0.001

# divider and array at VIN
VIN_UNIT_F    = 4.4e-15     # npn13G2 base capacitance a unit on VIN
DIVIDER_OHM   = 2.0e6       # total string

# routing allowance a swinging node until extraction
WIRE_F        = 5e-15

# ------------------------------------------------------------------------------
# Targets and choices
# ------------------------------------------------------------------------------

DELAY_BUDGET_NS = 700.0
# The load and gain-stage lines take what the HBT, resistor and pre-latch
# lines leave of the 18 mV RSS budget, so the diode nodes carry the least
# gate area that the trip sigma allows.
LOAD_SIGMA_MV   = 9.0       # latch-load line of the RSS table
GAIN_SIGMA_MV   = 4.0       # gain-stage mirror line
VSG_MAX_V       = 1.30      # 2.60 V falling trip less 1.0 V collector and 0.3 V cascode
STEERED_VSG_MAX_V = 1.40    # 2.90 V rising trip less 1.35 V hot collector and 0.15 V cascode

ALPHA_CHOICES = (0.85, 0.82, 0.80, 0.78, 0.76)
ALPHA_WINDOW  = (0.75, 0.90)
ALPHA_SIGMAS  = 4.0

LOAD_WIDTHS_UM  = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)
LOAD_LENGTHS_UM = (2.0, 3.0, 5.0, 7.0, 10.0, 14.0, 20.0, 28.0, 40.0)
GAIN_SHRINKS    = (1, 2, 3, 4, 6, 8)
GAIN_N_SIZES_UM = ((0.5, 2.0), (0.5, 5.0), (1.0, 5.0), (1.0, 10.0), (2.0, 10.0), (2.0, 20.0))
M_CHOICES       = (1, 2, 3, 4, 5, 6)

SKEW_SIGMAS   = 4.0
SKEW_RATIOS   = (2, 3, 4, 5, 6, 8)
SKEW_CURRENT  = 1e-9        # latch devices at power-up, weak inversion

# latch and switch units: (type, W, L) in um. The post-latch input must
# switch at a higher PL than the pre-latch itself, so that the handover
# follows a regenerated pre-latch; at 2/0.5 it answered first, and the
# pre-latch fell back when the handover took its drive away (SR-10)
UNITS = {
    "pre_input":  ("pmos", 1.0, 0.5),
    "pre_hold_n": ("nmos", 0.3, 2.0),
    "pre_hold_p": ("pmos", 0.3, 1.0),
    "post_input": ("nmos", 1.0, 1.0),
    "post_n":     ("nmos", 0.3, 2.0),
    "post_p":     ("pmos", 0.5, 1.0),
    "switch":     ("pmos", 1.0, 0.5),
}

SWITCH_VDS_V = 0.05

# Swing limiter between the diode nodes: a long PMOS held on by its gate at
# VSS. Once the load has steered, the off diode's node would otherwise rise
# almost to VDD, and a rail step must first pull it back on the diode-node
# capacitance. The limiter keeps that swing to a few hundred mV.
EQUALIZER_UM  = (0.3, 40.0)
EQUALIZER_VDS = 0.02
VSG_EQUALIZER_V = 0.9       # the diode nodes sit about this far below VDD

# figures of every device probe, and the form of a probe tag
PROBE_FIGURES = ("id", "gm", "gds", "vgs", "cg", "cd")
FIGURE        = re.compile(r"^[a-z][a-z0-9_]*$")


class FrontendError(Exception):
    """A front end that cannot be sized, a failed run or a failed check."""


# ------------------------------------------------------------------------------
# Pair mismatch
# ------------------------------------------------------------------------------

def pair_vt_sigma(kind, area_a, area_b):
    """Sigma of the VT difference of two devices of the given gate areas, in V."""
    return VT_MISMATCH_V_UM[kind] * math.sqrt(1 / area_a + 1 / area_b)


def pair_current_sigma(kind, gm_over_i, area_a, area_b):
    """Relative sigma of the current ratio of two devices at one gate voltage."""
    vt = gm_over_i * pair_vt_sigma(kind, area_a, area_b)
    beta = BETA_MISMATCH_UM[kind] * math.sqrt(1 / area_a + 1 / area_b)
    return math.hypot(vt, beta)


def referral_mv(relative, diode_a, gm_core, divider_gain):
    """A relative error of the diode current, as trip shift at VDD in mV."""
    return relative * diode_a / gm_core * divider_gain * 1e3


def rss(values):
    return math.sqrt(sum(value * value for value in values))


# ------------------------------------------------------------------------------
# Delay lines
# ------------------------------------------------------------------------------

def divider_tau(units, divider_ohm, divider_gain, unit_f=VIN_UNIT_F):
    """Divider time constant at VIN: Thevenin resistance of the tap times the bases."""
    if units < 1 or divider_ohm <= 0 or divider_gain <= 1:
        raise FrontendError(f"divider needs units >= 1, a string and a gain above 1 "
                            f"(units {units}, {divider_ohm} ohm, gain {divider_gain})")
    lower = divider_ohm / divider_gain
    thevenin = lower * (divider_ohm - lower) / divider_ohm
    return thevenin * units * unit_f


def rail_time(tau, start_v, trip_v, step_v=STEP_V):
    """Time for VIN to reach a trip after a step from start_v to step_v past it."""
    end_v = trip_v - step_v if start_v > trip_v else trip_v + step_v
    return tau * math.log(abs(start_v - end_v) / step_v)


def node_time(capacitance, swing, current):
    """C dV/dI of a swinging node."""
    if not (capacitance > 0 and swing > 0 and current > 0):
        raise FrontendError(f"node time needs positive C, dV and dI "
                            f"({capacitance}, {swing}, {current})")
    return capacitance * swing / current


def load_time(capacitance, gm_diode, alpha):
    """Near step at the diode nodes: the difference crosses zero after tau ln 2.

    The cross-coupled pair leaves a differential conductance of gm (1 - alpha).
    """
    return capacitance / (gm_diode * (1 - alpha)) * math.log(2)


def worst(lines):
    """(name, value) of the greatest line; an empty or unreadable set raises."""
    if not lines:
        raise FrontendError("no lines to pick the worst from")
    for name, value in lines.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FrontendError(f"line {name} is not a number ({value})")
    name = max(lines, key=lambda key: lines[key])
    return name, lines[name]


def check_delay(predicted, simulated, factor=2.0):
    """Predicted against simulated time; raises outside a factor of the prediction."""
    if not (predicted > 0 and math.isfinite(simulated) and simulated > 0):
        raise FrontendError(f"delay check needs positive times "
                            f"(predicted {predicted}, simulated {simulated})")
    ratio = simulated / predicted
    if not 1 / factor <= ratio <= factor:
        raise FrontendError(f"simulated {simulated * 1e9:.1f} ns is {ratio:.2f} times the "
                            f"predicted {predicted * 1e9:.1f} ns (limit a factor of {factor:g})")
    return ratio


def check_budget(result, budget_ns=DELAY_BUDGET_NS):
    """Worst predicted step against the delay budget; raises with its lines."""
    delay = result["delay"]
    worst_ns = delay["worst_ns"]
    if not (isinstance(worst_ns, (int, float)) and math.isfinite(worst_ns)):
        raise FrontendError(f"worst delay is not a number ({worst_ns})")
    if worst_ns > budget_ns:
        lines = delay["steps_ns"][delay["worst_step"]]
        listed = ", ".join(f"{name} {value:.0f}" for name, value in lines.items())
        raise FrontendError(f"{delay['worst_step']} step takes {worst_ns:.0f} ns against the "
                            f"{budget_ns:g} ns budget ({listed} ns)")
    return worst_ns


# ------------------------------------------------------------------------------
# Device probes in ngspice
# ------------------------------------------------------------------------------

def _um(value):
    return f"{value:.4g}u"


def probe_lines(probes, vdd):
    """Instance and print lines of the device probes.

    Each probe is a dict with tag, type, w, l and one bias: current (diode
    connected), gate_of with vds (a copy at a fixed drain voltage) or with
    drain_of (its drain follows another probe's drain), or vgs and vds.
    """
    devices, figures = [], []
    for probe in probes:
        tag, kind = probe["tag"], probe["type"]
        if not FIGURE.match(tag) or kind not in MODEL:
            raise FrontendError(f"probe '{tag}' of type '{kind}' cannot be written")
        rail = "vdd" if kind == "pmos" else "0"
        drain, gate = f"{tag}_d", f"{tag}_g"
        size = f"w={_um(probe['w'])} l={_um(probe['l'])} ng=1 m=1"

        # bias
        if "current" in probe:
            gate = drain
            source = f"{drain} 0" if kind == "pmos" else f"vdd {drain}"
            devices.append(f"I{tag} {source} {ngspice.number(probe['current'])}")
        elif "gate_of" in probe:
            gate = f"{probe['gate_of']}_d"
            if "drain_of" in probe:
                devices.append(f"E{tag} {drain} 0 {probe['drain_of']}_d 0 1")
            else:
                devices.append(f"V{tag}d {drain} 0 {ngspice.number(_node(kind, vdd, probe['vds']))}")
        else:
            devices.append(f"V{tag}g {gate} 0 {ngspice.number(_node(kind, vdd, probe['vgs']))}")
            devices.append(f"V{tag}d {drain} 0 {ngspice.number(_node(kind, vdd, probe['vds']))}")
        devices.append(f"X{tag} {drain} {gate} {rail} {rail} {MODEL[kind]} {size}")

        # figures
        device = f"@n.x{tag}.n{MODEL[kind]}"
        vgs = f"v(vdd) - v({gate})" if kind == "pmos" else f"v({gate})"
        figures += [
            f"let id_{tag} = abs({device}[ids])",
            f"let gm_{tag} = {device}[gm]",
            f"let gds_{tag} = {device}[gds]",
            f"let vgs_{tag} = {vgs}",
            f"let cg_{tag} = {device}[cgg] + {device}[cgdol] + {device}[cgsol]",
            f"let cd_{tag} = {device}[cdd] + {device}[cgdol] + {device}[cjd]",
        ] + [f"print {name}_{tag}" for name in PROBE_FIGURES]
    return "\n".join(devices), "\n".join(figures)


def _node(kind, vdd, volts):
    return vdd - volts if kind == "pmos" else volts


def read_probes(text, tags):
    """Figures of each probe from an ngspice log; raises on a missing or garbled one."""
    names = [f"{name}_{tag}" for tag in tags for name in PROBE_FIGURES]
    try:
        figures = ngspice.parse(text, names)
    except ngspice.SimulationError as error:
        raise FrontendError(f"device probes: {error}") from None
    return {tag: {name: figures[f"{name}_{tag}"] for name in PROBE_FIGURES} for tag in tags}


def probe(probes, corner, vdd, runs_dir, name):
    """Operating points of the probes at one corner, read back per tag."""
    mos, _, _, temp_c = corner
    if not probes:
        raise FrontendError(f"no device probes for run {name}")
    devices, figures = probe_lines(probes, vdd)
    deck = ngspice.render(ngspice.template("front_devices"), {
        "MOS":     mos,
        "VDD":     ngspice.number(vdd),
        "TEMP":    ngspice.number(temp_c),
        "DEVICES": devices,
        "FIGURES": figures,
    })
    tags = [item["tag"] for item in probes]
    names = [f"{figure}_{tag}" for tag in tags for figure in PROBE_FIGURES]
    try:
        values = ngspice.run(name, deck, runs_dir, names)
    except ngspice.SimulationError as error:
        raise FrontendError(f"device probes at {mos}: {error}") from None
    points = {tag: {figure: values[f"{figure}_{tag}"] for figure in PROBE_FIGURES} for tag in tags}
    for tag, point in points.items():
        if not (point["id"] > 0 and point["gm"] > 0 and point["cg"] > 0):
            raise FrontendError(f"probe {tag} at {mos} reads id {point['id']}, "
                                f"gm {point['gm']}, cg {point['cg']}")
    return points


# ------------------------------------------------------------------------------
# Core transconductance
# ------------------------------------------------------------------------------

def core_transconductance(record, runs_dir, corner, name="front_core"):
    """VIN, collector current and d(IC1 - IC2)/dVIN of the core at balance."""
    _, hbt, res, temp_c = corner
    centre = record["equations"]["vinref_v"]
    deck = ngspice.render(ngspice.template("front_core"), {
        "HBT":       hbt,
        "RES":       res,
        "CORE":      "\n".join(netlist.lines(record)),
        "CELL":      record["cell"],
        "VIN_START": ngspice.number(round(centre - CORE_SPAN_V, 3)),
        "VIN_STOP":  ngspice.number(round(centre + CORE_SPAN_V, 3)),
        "VIN_STEP":  ngspice.number(CORE_STEP_V),
        "VCOL":      ngspice.number(COLLECTOR_V),
        "TEMP":      ngspice.number(temp_c),
    })
    try:
        figures = ngspice.run(name, deck, runs_dir, ["vin_balance", "ic_balance", "gm_core"])
    except ngspice.SimulationError as error:
        raise FrontendError(f"core transconductance at {hbt}, {res}: {error}") from None
    if not (figures["ic_balance"] > 0 and figures["gm_core"] > 0):
        raise FrontendError(f"core at {hbt}, {res} reads IC {figures['ic_balance']} A "
                            f"and gm {figures['gm_core']} A/V")
    return {"vin_v": figures["vin_balance"], "ic_a": figures["ic_balance"],
            "gm_a_per_v": figures["gm_core"]}


def vin_units(record):
    """npn13G2 units whose bases sit on VIN: K for Q1 and N K for Q2 in either layout."""
    array = record["array"]
    return array["k"] * (array["n"] + 1)


# ------------------------------------------------------------------------------
# Latches and switches
# ------------------------------------------------------------------------------

def latch_probes(vdd):
    """Fixed-bias and weak-inversion probes of the latch and switch units."""
    probes = []
    for role, (kind, w, l) in UNITS.items():
        probes.append({"tag": role, "type": kind, "w": w, "l": l, "vgs": vdd, "vds": vdd / 2})
        probes.append({"tag": f"{role}_wi", "type": kind, "w": w, "l": l,
                       "current": SKEW_CURRENT})
    kind, w, l = UNITS["switch"]
    probes.append({"tag": "switch_on", "type": kind, "w": w, "l": l,
                   "vgs": vdd, "vds": SWITCH_VDS_V})
    return probes


def skew_ratio(pairs):
    """Smallest unit ratio whose skew exceeds SKEW_SIGMAS times the latch mismatch.

    pairs holds (kind, unit area, weak-inversion gm/I) of each cross-coupled
    pair. A ratio r skews a pair by ln(r) over gm/I at power-up.
    """
    for ratio in SKEW_RATIOS:
        sigma = rss([pair_vt_sigma(kind, area, ratio * area) for kind, area, _ in pairs])
        skew = sum(math.log(ratio) / gm_over_i for _, _, gm_over_i in pairs)
        if skew >= SKEW_SIGMAS * sigma:
            return {"ratio": ratio, "skew_mv": skew * 1e3, "sigma_mv": sigma * 1e3}
    raise FrontendError(f"no skew ratio up to {SKEW_RATIOS[-1]} exceeds "
                        f"{SKEW_SIGMAS:g} sigma of the latch mismatch")


def _area(role):
    _, w, l = UNITS[role]
    return w * l


def _gm_over_i(point):
    return point["gm"] / point["id"]


def skews(points):
    """Power-up skew of the pre-latch and the post-latch from weak-inversion probes."""
    def pair(role):
        return (UNITS[role][0], _area(role), _gm_over_i(points[f"{role}_wi"]))
    return {"pre": skew_ratio([pair("pre_hold_n"), pair("pre_hold_p")]),
            "post": skew_ratio([pair("post_n"), pair("post_p")])}


def latch_nodes(points, skew, vdd):
    """C, swing and net current of the latch nodes on each trip's path.

    MP7 is sized to carry twice the holding current at its flip, so the net
    current at a pre-latch node is taken as the holding current itself.
    """
    pre, post = skew["pre"]["ratio"], skew["post"]["ratio"]
    cd = {role: points[role]["cd"] for role in UNITS}
    cg = {role: points[role]["cg"] for role in UNITS}
    hold = points["pre_hold_n"]["id"]

    # pre-latch: PL rises at the rising trip against MN3 (pre units), PLB at the falling one
    pl = (cd["pre_input"] + pre * cd["pre_hold_n"] + cd["pre_hold_p"] + cg["pre_hold_n"]
          + pre * cg["pre_hold_p"] + cg["post_input"] + cg["switch"] + WIRE_F)
    plb = (cd["pre_input"] + cd["pre_hold_n"] + pre * cd["pre_hold_p"] + pre * cg["pre_hold_n"]
           + cg["pre_hold_p"] + cg["post_input"] + cg["switch"] + WIRE_F)

    # post-latch: PGOOD_B falls against MP11 (post units), PGOOD against MP12
    on, weak = points["post_input"]["id"], points["post_p"]["id"]
    pgood_b = (cd["post_input"] + post * cd["post_p"] + cd["post_n"] + cg["post_p"]
               + post * cg["post_n"] + WIRE_F)
    pgood = (cd["post_input"] + cd["post_p"] + post * cd["post_n"] + post * cg["post_p"]
             + cg["post_n"] + WIRE_F)
    nodes = {
        "rise": {"pre_latch": (pl, vdd / 2, pre * hold),
                 "post_latch": (pgood_b, vdd / 2, on - post * weak)},
        "fall": {"pre_latch": (plb, vdd / 2, hold),
                 "post_latch": (pgood, vdd / 2, on - weak)},
    }
    for step, lines in nodes.items():
        for name, (_, _, current) in lines.items():
            if not current > 0:
                raise FrontendError(f"{name} cannot flip at the {step} trip: net current "
                                    f"{current:.3g} A")
    return nodes


# ------------------------------------------------------------------------------
# Search over alpha, load, M and the gain-stage units
# ------------------------------------------------------------------------------

def search_probes(diode_a, flips):
    """Load and gain-stage NMOS candidates at the diode current, MP7 and MP8 at their flips."""
    probes = []
    for i, w in enumerate(LOAD_WIDTHS_UM):
        for j, l in enumerate(LOAD_LENGTHS_UM):
            probes.append({"tag": f"load_{i}_{j}", "type": "pmos", "w": w, "l": l,
                           "current": diode_a})
    for i, (w, l) in enumerate(GAIN_N_SIZES_UM):
        probes.append({"tag": f"gain_n_{i}", "type": "nmos", "w": w, "l": l, "current": diode_a})
    kind, w, l = UNITS["pre_input"]
    for step, current in flips.items():
        probes.append({"tag": f"flip_{step}", "type": kind, "w": w, "l": l, "current": current})
    return probes


def alpha_spread(point, area, alpha):
    """Sigma of the realised alpha from the MP1 to MP4 pair mismatch."""
    return alpha * pair_current_sigma("pmos", _gm_over_i(point), area, alpha * area)


def mismatch_lines(alpha, m, areas, gm_over_i, diode_a, gm_core, divider_gain, equalizer=0.0):
    """RSS lines of the latch load and the gain-stage mirrors, in mV at VDD.

    The comparators take both diode currents through mirrors, so the diode
    pair counts in full, the cross-coupled pair by alpha and the gain-stage
    mirrors by 1 - alpha (the load's gain 1/(1 - alpha) is ahead of them).
    The swing limiter adds its share 2 g/gm to 1 - alpha.
    """
    unit = referral_mv(1.0, diode_a, gm_core, divider_gain)
    diode, cross = areas["diode"], alpha * areas["diode"]
    lines = {
        "load_diode_mv": unit * pair_current_sigma("pmos", gm_over_i["load"], diode, diode),
        "load_cross_mv": unit * alpha * pair_current_sigma("pmos", gm_over_i["load"], cross, cross),
        "gain_pmos_mv":  unit * (1 - alpha + equalizer) * pair_current_sigma(
            "pmos", gm_over_i["gain_p"], m * areas["gain_p"], areas["gain_p"]),
        "gain_nmos_mv":  unit * (1 - alpha + equalizer) * pair_current_sigma(
            "nmos", gm_over_i["gain_n"], areas["gain_n"], m * areas["gain_n"]),
    }
    lines["load_mv"] = rss([lines["load_diode_mv"], lines["load_cross_mv"]])
    lines["gain_mv"] = rss([lines["gain_pmos_mv"], lines["gain_nmos_mv"]])
    return lines


def path_lines(alpha, m, caps, points, delta_ic, swings, latch, tau, trips):
    """Delay lines of the rising and the falling step, in s."""
    out_current = m * delta_ic / (1 - alpha)

    # the NMOS mirror node moves by dI/gm, so its line is C/gm
    shared = {
        "load": load_time(caps["diode"], points["load"]["gm"], alpha),
        "mirror": node_time(caps["mirror"], 1 / points["gain_n"]["gm"], 1.0),
    }
    steps = {}
    for step, start in (("rise", RAIL_RISE_V), ("fall", RAIL_FALL_V)):
        lines = {"divider": rail_time(tau, start, trips[step])}
        lines.update(shared)
        lines["gain_out"] = node_time(caps["gain_out"], swings[step], out_current)
        lines.update({name: node_time(*node) for name, node in latch[step].items()})
        steps[step] = lines
    return steps


def _caps(alpha, m, load, gain_p, gain_n, flip_gate):
    """Capacitance of the diode, mirror and gain-output nodes."""
    diode = (load["cg"] * (1 + alpha) + load["cd"] * (1 + alpha)
             + (m + 1) * gain_p["cg"] + WIRE_F)
    mirror = (m + 1) * gain_n["cg"] + gain_n["cd"] + gain_p["cd"] + WIRE_F
    gain_out = m * (gain_p["cd"] + gain_n["cd"]) + flip_gate + WIRE_F
    return {"diode": diode, "mirror": mirror, "gain_out": gain_out}


def _scaled(point, w, l, gain_w, gain_l):
    """Gain-stage PMOS unit estimated from a load candidate of equal W/L."""
    return {"cg": point["cg"] * gain_w * gain_l / (w * l), "cd": point["cd"] * gain_w / w,
            "gm": point["gm"], "id": point["id"]}


def search(cores, latch, skew, tau, trips, divider_gain, runs_dir):
    """Least-delay design at the first alpha whose delay closes, else at any alpha."""
    hold = latch["slow"]["pre_hold_n"]["id"]
    flips = {"rise": 2 * skew["pre"]["ratio"] * hold, "fall": 2 * hold}
    hot = probe(search_probes(steered_a(cores), {}), HOT, trips["rise"], runs_dir,
                "front_search_hot")
    designs, open_alphas = [], []
    for alpha in ALPHA_CHOICES:
        diode = {corner: cores[corner]["ic_a"] / (1 + alpha) for corner in cores}
        slow = probe(search_probes(diode["slow"], flips), SLOW, trips["fall"],
                     runs_dir, "front_search_slow")
        typical = probe(search_probes(diode["typical"], flips), TYPICAL, trips["rise"],
                        runs_dir, "front_search_typical")
        swings = {step: slow[f"flip_{step}"]["vgs"] for step in flips}
        nodes = latch_nodes(latch["slow"], skew, trips["fall"])
        flip_gate = latch["slow"]["pre_input"]["cg"]

        found = []
        for i, w in enumerate(LOAD_WIDTHS_UM):
            for j, l in enumerate(LOAD_LENGTHS_UM):
                tag = f"load_{i}_{j}"
                if not headroom_fits(slow[tag]["vgs"], hot[tag]["vgs"]):
                    continue
                spread = ALPHA_SIGMAS * alpha_spread(typical[tag], w * l, alpha)
                if alpha - spread < ALPHA_WINDOW[0] or alpha + spread > ALPHA_WINDOW[1]:
                    continue
                for shrink in GAIN_SHRINKS:
                    gain_w, gain_l = tech.snap(w / shrink), tech.snap(l / shrink)
                    if gain_w < WIDTH_MIN_UM or gain_l < LENGTH_MIN_UM:
                        continue
                    gain_p = _scaled(slow[tag], w, l, gain_w, gain_l)
                    for n, (n_w, n_l) in enumerate(GAIN_N_SIZES_UM):
                        for m in M_CHOICES:
                            sigma = mismatch_lines(
                                alpha, m,
                                {"diode": w * l, "gain_p": gain_w * gain_l, "gain_n": n_w * n_l},
                                {"load": _gm_over_i(typical[tag]), "gain_p": _gm_over_i(typical[tag]),
                                 "gain_n": _gm_over_i(typical[f"gain_n_{n}"])},
                                diode["typical"], cores["typical"]["gm_a_per_v"], divider_gain)
                            if sigma["load_mv"] > LOAD_SIGMA_MV or sigma["gain_mv"] > GAIN_SIGMA_MV:
                                continue
                            caps = _caps(alpha, m, slow[tag], gain_p, slow[f"gain_n_{n}"], flip_gate)
                            steps = path_lines(alpha, m, caps,
                                               {"load": slow[tag], "gain_n": slow[f"gain_n_{n}"]},
                                               cores["slow"]["delta_ic_a"], swings, nodes, tau, trips)
                            delay = max(sum(lines.values()) for lines in steps.values())
                            found.append((delay, -alpha, w * l, m, w, l, gain_w, gain_l, n_w, n_l))
        designs += found
        if found and min(found)[0] * 1e9 <= DELAY_BUDGET_NS:
            return _design(min(found), open_alphas)
        open_alphas.append(alpha)
    if not designs:
        raise FrontendError(f"no load meets VSG <= {VSG_MAX_V} V, steered VSG <= "
                            f"{STEERED_VSG_MAX_V} V, {LOAD_SIGMA_MV} mV and "
                            f"{GAIN_SIGMA_MV} mV at any alpha of {ALPHA_CHOICES}")
    return _design(min(designs), open_alphas)


def headroom_fits(slow_vsg_v, steered_vsg_v):
    """A load's VSG at the slow cold corner and steered when hot, each within its limit."""
    return slow_vsg_v <= VSG_MAX_V and steered_vsg_v <= STEERED_VSG_MAX_V


def steered_a(cores):
    """Current of one load diode once steered: both collector currents at the hot corner."""
    return 2 * cores["hot"]["ic_a"]


def _design(entry, open_alphas):
    _, alpha, _, m, w, l, gain_w, gain_l, n_w, n_l = entry
    return {"alpha": -alpha, "m": m, "load": (w, l), "gain_p": (gain_w, gain_l),
            "gain_n": (n_w, n_l), "alphas_open": open_alphas}


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def devices(design, skew):
    """Device table: kit device, W and L in um, equal instances, and pins d g s b."""
    alpha, m = design["alpha"], design["m"]
    w, l = design["load"]
    gain_w, gain_l = design["gain_p"]
    n_w, n_l = design["gain_n"]
    pre, post = skew["pre"]["ratio"], skew["post"]["ratio"]
    cross_w = tech.snap(alpha * w)
    rows = [
        # latch load
        ("MP1",  "pmos", w, l, 1, "D1 D1 VDD VDD"),
        ("MP2",  "pmos", w, l, 1, "D2 D2 VDD VDD"),
        ("MP3",  "pmos", cross_w, l, 1, "D1 D2 VDD VDD"),
        ("MP4",  "pmos", cross_w, l, 1, "D2 D1 VDD VDD"),
        ("MEQ",  "pmos", *EQUALIZER_UM, 1, "D1 VSS D2 VDD"),

        # branch A, passed while PL is low: fires at the rising trip
        ("MP5",  "pmos", gain_w, gain_l, m, "GA D2 SA VDD"),
        ("MP5R", "pmos", gain_w, gain_l, 1, "NA D1 SA VDD"),
        ("MN1",  "nmos", n_w, n_l, 1, "NA NA VSS VSS"),
        ("MN1O", "nmos", n_w, n_l, m, "GA NA VSS VSS"),

        # branch B, passed while PLB is low: fires at the falling trip
        ("MP6",  "pmos", gain_w, gain_l, m, "GB D1 SB VDD"),
        ("MP6R", "pmos", gain_w, gain_l, 1, "NB D2 SB VDD"),
        ("MN2",  "nmos", n_w, n_l, 1, "NB NB VSS VSS"),
        ("MN2O", "nmos", n_w, n_l, m, "GB NB VSS VSS"),

        # bias switches, handed over by the MH buffer once PGOOD has flipped,
        # so that the passed branch keeps driving until the decision is whole
        ("MSW1", *UNITS["switch"], 1, "SA HBN VDD VDD"),
        ("MSW2", *UNITS["switch"], 1, "SB HB VDD VDD"),

        # pre-latch, skewed toward PL low
        ("MP7",  *UNITS["pre_input"], 1, "PL GA VDD VDD"),
        ("MP8",  *UNITS["pre_input"], 1, "PLB GB VDD VDD"),
        ("MN3",  *UNITS["pre_hold_n"], pre, "PL PLB VSS VSS"),
        ("MN4",  *UNITS["pre_hold_n"], 1, "PLB PL VSS VSS"),
        ("MP9",  *UNITS["pre_hold_p"], 1, "PL PLB VDD VDD"),
        ("MP10", *UNITS["pre_hold_p"], pre, "PLB PL VDD VDD"),

        # post-latch, skewed toward PGOOD low
        ("MN5",  *UNITS["post_input"], 1, "PGOOD_B PL VSS VSS"),
        ("MN6",  *UNITS["post_input"], 1, "PGOOD PLB VSS VSS"),
        ("MN7",  *UNITS["post_n"], 1, "PGOOD_B PGOOD VSS VSS"),
        ("MN8",  *UNITS["post_n"], post, "PGOOD PGOOD_B VSS VSS"),
        ("MP11", *UNITS["post_p"], post, "PGOOD_B PGOOD VDD VDD"),
        ("MP12", *UNITS["post_p"], 1, "PGOOD PGOOD_B VDD VDD"),
    ]
    return {name: {"device": MODEL[kind], "w_um": width, "l_um": length, "count": count,
                   "pins": pins}
            for name, kind, width, length, count, pins in rows}


def final_probes(design, diode_a, vdd):
    """The chosen load and gain-stage units at the diode current."""
    w, l = design["load"]
    gain_w, gain_l = design["gain_p"]
    n_w, n_l = design["gain_n"]
    return [
        {"tag": "mp1", "type": "pmos", "w": w, "l": l, "current": diode_a},
        {"tag": "mp3", "type": "pmos", "w": tech.snap(design["alpha"] * w), "l": l,
         "gate_of": "mp1", "drain_of": "mp1"},
        {"tag": "mn1", "type": "nmos", "w": n_w, "l": n_l, "current": diode_a},
        {"tag": "mp5", "type": "pmos", "w": gain_w, "l": gain_l, "gate_of": "mp1", "vds": vdd / 2},
        {"tag": "mp5r", "type": "pmos", "w": gain_w, "l": gain_l, "gate_of": "mp1",
         "drain_of": "mn1"},
        {"tag": "mn1o", "type": "nmos", "w": n_w, "l": n_l, "gate_of": "mn1", "vds": vdd / 2},
        {"tag": "meq", "type": "pmos", "w": EQUALIZER_UM[0], "l": EQUALIZER_UM[1],
         "vgs": vdd - VSG_EQUALIZER_V, "vds": EQUALIZER_VDS},
    ]


def equalizer_share(point_meq, point_mp1):
    """Differential conductance of the limiter over that of a load diode, 2 g/gm."""
    return 2 * point_meq["gds"] / point_mp1["gm"]


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

NEEDS = {
    "array":     ("layout", "n", "k"),
    "bias":      ("current_27c_a",),
    "equations": ("divider_gain", "vinref_v"),
}


def inputs(record):
    """Fields of the sizing record that the front end reads; raises on a gap."""
    for table, keys in NEEDS.items():
        section = record.get(table) if isinstance(record, dict) else None
        if not isinstance(section, dict):
            raise FrontendError(f"sizing record has no '{table}' table")
        for key in keys:
            value = section.get(key)
            if key == "layout":
                if value not in ("tiles", "devices"):
                    raise FrontendError(f"sizing record {table}.{key} is '{value}'")
            elif not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise FrontendError(f"sizing record {table}.{key} is not a positive number "
                                    f"({value})")


def size(record, runs_dir, divider_ohm=DIVIDER_OHM, trip_rise_v=TRIP_RISE_V,
         hysteresis_v=HYSTERESIS_V):
    """Sizes, delay and current budgets and mismatch lines of the front end."""
    inputs(record)
    divider_gain = record["equations"]["divider_gain"]
    trips = {"rise": trip_rise_v, "fall": trip_rise_v - hysteresis_v}
    units = vin_units(record)
    tau = divider_tau(units, divider_ohm, divider_gain)

    # core at both corners
    cores = {"typical": core_transconductance(record, runs_dir, TYPICAL, "front_core_typical"),
             "slow":    core_transconductance(record, runs_dir, SLOW, "front_core_slow"),
             "hot":     core_transconductance(record, runs_dir, HOT, "front_core_hot")}
    for core in cores.values():
        core["delta_ic_a"] = core["gm_a_per_v"] * STEP_V / divider_gain

    # latches, then the search
    latch = {"slow":    probe(latch_probes(trips["fall"]), SLOW, trips["fall"], runs_dir,
                              "front_latch_slow"),
             "typical": probe(latch_probes(trips["rise"]), TYPICAL, trips["rise"], runs_dir,
                              "front_latch_typical")}
    skew = skews(latch["slow"])
    design = search(cores, latch, skew, tau, trips, divider_gain, runs_dir)
    alpha, m = design["alpha"], design["m"]

    # chosen units at both corners
    diode = {corner: cores[corner]["ic_a"] / (1 + alpha) for corner in cores}
    hold = latch["slow"]["pre_hold_n"]["id"]
    flips = {"rise": 2 * skew["pre"]["ratio"] * hold, "fall": 2 * hold}
    kind, flip_w, flip_l = UNITS["pre_input"]
    extra = [{"tag": f"flip_{step}", "type": kind, "w": flip_w, "l": flip_l, "current": current}
             for step, current in flips.items()]
    slow = probe(final_probes(design, diode["slow"], trips["fall"]) + extra, SLOW,
                 trips["fall"], runs_dir, "front_final_slow")
    typical = probe(final_probes(design, diode["typical"], trips["rise"]), TYPICAL,
                    trips["rise"], runs_dir, "front_final_typical")
    steered = probe(final_probes(design, steered_a(cores), trips["rise"])[:1], HOT,
                    trips["rise"], runs_dir, "front_final_hot")

    # delay at the slow cold corner
    caps = _caps(alpha, m, slow["mp1"], slow["mp5"], slow["mn1"],
                 latch["slow"]["pre_input"]["cg"])
    swings = {step: slow[f"flip_{step}"]["vgs"] for step in flips}
    steps = path_lines(alpha, m, caps, {"load": slow["mp1"], "gain_n": slow["mn1"]},
                       cores["slow"]["delta_ic_a"], swings,
                       latch_nodes(latch["slow"], skew, trips["fall"]), tau, trips)
    totals = {step: sum(lines.values()) for step, lines in steps.items()}
    worst_step, worst_s = worst(totals)
    worst_line, worst_line_s = worst(steps[worst_step])

    # mismatch at tt and 27 C
    w, l = design["load"]
    areas = {"diode": w * l, "gain_p": design["gain_p"][0] * design["gain_p"][1],
             "gain_n": design["gain_n"][0] * design["gain_n"][1]}
    ratios = {"load": _gm_over_i(typical["mp1"]), "gain_p": _gm_over_i(typical["mp5"]),
              "gain_n": _gm_over_i(typical["mn1"])}
    shares = {"typical": equalizer_share(typical["meq"], typical["mp1"]),
              "slow": equalizer_share(slow["meq"], slow["mp1"])}
    sigma = mismatch_lines(alpha, m, areas, ratios, diode["typical"],
                           cores["typical"]["gm_a_per_v"], divider_gain, shares["typical"])

    # gain-stage systematic offset from the drain voltages of its copies
    unit_mv = referral_mv(1.0, diode["typical"], cores["typical"]["gm_a_per_v"], divider_gain)
    reference = typical["mp1"]["id"]
    error = ((typical["mp5r"]["id"] / reference - 1)
             + (typical["mn1o"]["id"] / typical["mn1"]["id"] - 1)
             - (typical["mp5"]["id"] / reference - 1))
    systematic_mv = unit_mv * (1 - alpha) * error

    # pre-latch offset through the first-stage gain, VIN to a gain-stage output.
    # Wherever MP7 flips within the output's swing, VIN moves by at most VDD/A.
    gain_first = (cores["typical"]["gm_a_per_v"]
                  / ((1 - alpha) * (typical["mp5"]["gds"] + typical["mn1o"]["gds"])))
    pre_sigma = pair_vt_sigma("pmos", _area("pre_input"), _area("pre_input"))
    pre_latch = {"first_stage_gain": gain_first,
                 "sigma_mv": pre_sigma / gain_first * divider_gain * 1e3,
                 "shift_bound_mv": trips["rise"] / gain_first * divider_gain * 1e3}
    sigma["pre_latch_mv"] = pre_latch["sigma_mv"]
    sigma["front_end_mv"] = rss([sigma["load_mv"], sigma["gain_mv"], sigma["pre_latch_mv"]])

    # band current at tt and 27 C
    current = record["bias"]["current_27c_a"]
    band = {"output_a": m * current / (1 + alpha), "reference_a": current / (1 + alpha),
            "total_a": (m + 1) * current / (1 + alpha), "settled_a": 0.0,
            "width_vdd_mv": 2 * current * (1 - alpha) / (1 + alpha)
            / cores["typical"]["gm_a_per_v"] * divider_gain * 1e3}

    # bias switch drop at the branch current
    switch = latch["slow"]["switch_on"]
    drop_v = (m + 1) * diode["slow"] * SWITCH_VDS_V / switch["id"]

    result = {
        "alpha": alpha,
        "alpha_realised": typical["mp3"]["id"] / typical["mp1"]["id"],
        "alphas_open": design["alphas_open"],
        "m": m,
        "trips_v": trips,
        "devices": devices(design, skew),
        "skew": skew,
        "vsg_mp1_ss_m40_v": slow["mp1"]["vgs"],
        "vsg_mp1_tt_27_v": typical["mp1"]["vgs"],
        "vsg_mp1_steered_v": steered["mp1"]["vgs"],
        "steered_a": steered_a(cores),
        "core": cores,
        "diode_a": diode,
        "delay": {
            "budget_ns": DELAY_BUDGET_NS,
            "tau_ns": tau * 1e9,
            "vin_units": units,
            "divider_ohm": divider_ohm,
            "steps_ns": {step: {name: value * 1e9 for name, value in lines.items()}
                         for step, lines in steps.items()},
            "totals_ns": {step: value * 1e9 for step, value in totals.items()},
            "worst_step": worst_step,
            "worst_ns": worst_s * 1e9,
            "worst_line": worst_line,
            "worst_line_ns": worst_line_s * 1e9,
            "closes": worst_s * 1e9 <= DELAY_BUDGET_NS,
            "swings_v": swings,
            "caps_f": caps,
        },
        "band": band,
        "mismatch_mv": sigma,
        "gain_systematic_mv": systematic_mv,
        "pre_latch": pre_latch,
        "switch_drop_v": drop_v,
        "gm_over_i": ratios,
        "equalizer_share": shares,
    }
    return rounded(result, 5)


# ------------------------------------------------------------------------------
# Second simulation: the latch load after a near step
# ------------------------------------------------------------------------------

LOAD_STEP_AT_S   = 200e-9
LOAD_STEP_EDGE_S = 1e-9
LOAD_STEP_SPANS  = 4         # run length in predicted crossings, past the check's factor
LOAD_STEP_POINTS = 400       # print steps over the run


def load_step(result, runs_dir, span_s, name="front_load_step"):
    """Simulated diode-node crossing after a step of the collector-current difference.

    The load and the gain-stage gates on its nodes run at the slow cold corner,
    driven by the core's collector currents as sources.
    """
    rows = result["devices"]
    mos, _, _, temp_c = SLOW
    vdd = result["trips_v"]["fall"]
    core = result["core"]["slow"]
    current, step = core["ic_a"], core["delta_ic_a"] / 2

    def line(label, row, pins):
        return (f"X{label} {pins} {row['device']} w={_um(row['w_um'])} l={_um(row['l_um'])} "
                f"ng=1 m=1")

    load = [line(device, rows[device], pins) for device, pins in
            (("MP1", "d1 d1 vdd vdd"), ("MP2", "d2 d2 vdd vdd"),
             ("MP3", "d1 d2 vdd vdd"), ("MP4", "d2 d1 vdd vdd"))]
    gates = []
    for device, node in (("MP5", "d2"), ("MP5R", "d1"), ("MP6", "d1"), ("MP6R", "d2")):
        for index in range(rows[device]["count"]):
            gates.append(line(f"{device}_{index + 1}", rows[device], f"sink {node} vdd vdd"))

    deck = ngspice.render(ngspice.template("front_load_step"), {
        "MOS":        mos,
        "VDD":        ngspice.number(vdd),
        "TEMP":       ngspice.number(temp_c),
        "IC1_BEFORE": ngspice.number(current - step),
        "IC1_AFTER":  ngspice.number(current + step),
        "IC2_BEFORE": ngspice.number(current + step),
        "IC2_AFTER":  ngspice.number(current - step),
        "T_STEP":     ngspice.number(LOAD_STEP_AT_S),
        "T_END_STEP": ngspice.number(LOAD_STEP_AT_S + LOAD_STEP_EDGE_S),
        "T_STOP":     ngspice.number(LOAD_STEP_AT_S + span_s),
        "T_PRINT":    ngspice.number(span_s / LOAD_STEP_POINTS),
        "VSINK":      ngspice.number(vdd / 2),
        "LOAD":       "\n".join(load),
        "GATES":      "\n".join(gates),
    })
    try:
        return ngspice.run(name, deck, runs_dir, ["load_time"])["load_time"]
    except ngspice.SimulationError as error:
        raise FrontendError(f"load step: {error}") from None


def check_load(result, runs_dir):
    """Predicted load line of the delay budget against the load-step run."""
    predicted = result["delay"]["steps_ns"]["rise"]["load"] * 1e-9
    simulated = load_step(result, runs_dir, LOAD_STEP_SPANS * predicted)
    return {"predicted_ns": predicted * 1e9, "simulated_ns": simulated * 1e9,
            "ratio": check_delay(predicted, simulated)}
