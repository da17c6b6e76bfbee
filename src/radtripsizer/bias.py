# ------------------------------------------------------------------------------
# bias.py    Divider, cascodes, MH and the core's operating points
# ------------------------------------------------------------------------------
import math
from pathlib import Path

from radtripsizer import netlist, ngspice, sizing
from radtripsizer.kit import CORNERS
from radtripsizer.record import significant as _round
from radtripsizer.vbe import tag

TEMPS_C = (-40.0, 27.0, 125.0)

# supply points: lowest falling trip, highest rising trip, top of the supply
VDD_LOW_V    = 2.60
VDD_TOP_V    = 3.00
VDD_MAX_V    = 3.63
VDD_SWITCH_V = 2.80

# bench path in u: MH on up to VDD_TOP, MH off, down to VDD_LOW, up to VDD_MAX;
# 8 points a segment read a trip within well under 1 mV
PATH_STEPS = 8
PATH_VDD   = ((0, VDD_LOW_V), (1, VDD_TOP_V), (2, VDD_TOP_V), (3, VDD_LOW_V), (4, VDD_MAX_V))
PATH_GATE  = ((0, 1), (1, 1), (2, 0), (4, 0))
PATH_ON    = (0, 1)
PATH_DOWN  = (2, 3)
PATH_LOW   = 3
PATH_END   = 4

# MP1 belongs to the latch load, which is sized elsewhere; its VSG is an input
VSG_LOAD_V = 1.1

# limits
VBC_LIMIT_V        = 0.0
VCE_LIMIT_V        = 1.0
SWITCH_RATIO_LIMIT = 1e-3

# Divider: the largest of these units that meets both tolerances. RH is a
# whole number of units near a tenth of RC, so the hysteresis moves in steps
# of some 15 mV and is held within 5 mV of its target, a thirtieth of the
# 100 to 200 mV window.
DIVIDER_UNIT_OHMS       = (12e3, 11e3, 10e3, 9e3, 8e3, 7e3, 6e3, 5e3)
DIVIDER_UNIT_VOLTS      = 0.015
DIVIDER_TOTAL_OHM       = 2.0e6
DIVIDER_TOTAL_SPAN      = 0.10
DIVIDER_ROW_UNITS       = 40
TRIP_TOLERANCE_MV       = 2.0
HYSTERESIS_TOLERANCE_MV = 5.0

# Cascodes: a wide, short device keeps VGS low and its spread over corners
# small. Long devices gain VGS with current but spread further over
# temperature, which costs more VCE at 3.63 V than it saves.
CASCODE_W_UM   = 10.0
CASCODE_L_UM   = 1.0
CASCODE_STEP_V = 0.1
BENCH_PASSES   = 3
TRIM_CORNERS   = ("ss_wcs_wcs", "ss_wcs_bcs", "ss_bcs_wcs", "ss_bcs_bcs")
TRIM_TEMPS_C   = (-40.0,)

# MH: shortest hv channel, width on a 0.5 um step, tried first at 10 um
SWITCH_L_UM    = 0.45
SWITCH_W_START = 10.0
SWITCH_W_STEP  = 0.5
SWITCH_VDS_V   = 1e-3
SWITCH_MARGIN  = 1.2

# figures of each npn13G2 role in the bench
ROLES      = ("q1", "q2", "ql")
CONDUCTING = ("q1", "q2")


class BiasError(Exception):
    """A bias point that cannot be sized, a failed run or a failed check."""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _run(name, deck, runs_dir, names):
    try:
        return ngspice.run(name, deck, runs_dir, names)
    except ngspice.SimulationError as error:
        raise BiasError(str(error)) from None


def _libs(corner):
    mos, hbt, res = CORNERS[corner]
    return "\n".join([f".lib cornerMOShv.lib {mos}", f".lib cornerHBT.lib {hbt}",
                      f".lib cornerRES.lib {res}"])


def _um(value):
    return ngspice.number(value * 1e-6)


def _parallel(first, second):
    if first <= 0 or second <= 0:
        return 0.0
    return first * second / (first + second)


def _pairs(points):
    return ", ".join(f"{ngspice.number(x)}, {ngspice.number(y)}" for x, y in points)


def _index(u):
    return round(u * PATH_STEPS)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def divider_unit(w_um, l_um, runs_dir):
    """rhigh divider unit at res_typ and 27 C, from an ngspice operating point."""
    try:
        value = sizing.unit_resistance(w_um, l_um, runs_dir, DIVIDER_UNIT_VOLTS, name="bias_unit")
    except sizing.SizingError as error:
        raise BiasError(str(error)) from None
    return {"w_um": w_um, "l_um": l_um, "r_ohm": _round(value)}


def base_current(record, netlist_path, runs_dir, temp_c=27.0):
    """Base current of Q1 and Q2 at VINREF with VBC = 0, from an ngspice op."""
    vinref = record["equations"]["vinref_v"]
    deck = ngspice.render(ngspice.template("bias_base"), {
        "NETLIST": str(Path(netlist_path).resolve()),
        "CELL":    record["cell"],
        "VINREF":  ngspice.number(vinref),
        "TEMP":    ngspice.number(temp_c),
    })
    figures = _run("bias_base", deck, runs_dir, ["base_current", "ic1", "ic2"])
    base, ic1, ic2 = figures["base_current"], figures["ic1"], figures["ic2"]
    if not (base > 0 and ic1 > 0 and ic2 > 0):
        raise BiasError(f"base current run reads IB = {base} A, IC1 = {ic1} A, IC2 = {ic2} A")
    return {"base_a": _round(base), "ic1_a": _round(ic1), "ic2_a": _round(ic2),
            "beta": _round((ic1 + ic2) / base, 4), "vin_v": vinref, "temp_c": temp_c}


def trips(ra, rb, rc, rh, vinref_v, unit_ohm, base_a=0.0, switch_ohm=0.0):
    """(rising, falling) trip at VDD of a divider in units, with base current and MH."""
    upper = (ra + rb) * unit_ohm
    lower_on = rc * unit_ohm + _parallel(rh * unit_ohm, switch_ohm)
    lower_off = (rc + rh) * unit_ohm
    rise = vinref_v * (upper + lower_on) / lower_on + base_a * upper
    fall = vinref_v * (upper + lower_off) / lower_off + base_a * upper
    return rise, fall


def choose_counts(vinref_v, unit_ohm, trip_v, hysteresis_mv, base_a=0.0, switch_ohm=0.0,
                  total_ohm=DIVIDER_TOTAL_OHM, span=DIVIDER_TOTAL_SPAN,
                  trip_tolerance_mv=TRIP_TOLERANCE_MV,
                  hysteresis_tolerance_mv=HYSTERESIS_TOLERANCE_MV):
    """Upper-leg, RC and RH unit counts nearest the rising trip and the hysteresis."""
    low, high = total_ohm * (1 - span), total_ohm * (1 + span)
    fall_v = trip_v - hysteresis_mv * 1e-3
    candidates = []
    for rc in range(1, math.floor(high / unit_ohm) + 1):
        # upper leg for the rising trip, RH for the falling trip, each rounded both ways
        lower_on = rc * unit_ohm + switch_ohm
        upper = (trip_v - vinref_v) / (vinref_v / lower_on + base_a) / unit_ohm
        for nu in {math.floor(upper), math.ceil(upper)}:
            if nu < 2:
                continue
            margin = fall_v - vinref_v - base_a * nu * unit_ohm
            if margin <= 0:
                continue
            lower = vinref_v * nu / margin
            for rh in {math.floor(lower) - rc, math.ceil(lower) - rc}:
                total = (nu + rc + rh) * unit_ohm
                if rh < 1 or not low <= total <= high:
                    continue
                rise, fall = trips(nu, 0, rc, rh, vinref_v, unit_ohm, base_a, switch_ohm)
                trip_error = (rise - trip_v) * 1e3
                hysteresis_error = (rise - fall) * 1e3 - hysteresis_mv
                candidates.append((abs(trip_error), abs(hysteresis_error),
                                   abs(total - total_ohm), nu, rc, rh, rise, fall))
    if not candidates:
        raise BiasError(f"no divider of {low:.4g} to {high:.4g} ohm in {unit_ohm:.4g} ohm units")

    # both errors inside their tolerances, then the smaller of the two as a
    # share of its tolerance, then the total nearest its target
    inside = [c for c in candidates if c[0] <= trip_tolerance_mv]
    if not inside:
        best = min(candidates)
        raise BiasError(f"best rising trip {best[6]:.4f} V misses {trip_v:.4f} V by "
                        f"{best[0]:.2f} mV (tolerance {trip_tolerance_mv} mV)")
    within = [c for c in inside if c[1] <= hysteresis_tolerance_mv]
    if not within:
        best = min(inside, key=lambda c: c[1])
        raise BiasError(f"best hysteresis {(best[6] - best[7]) * 1e3:.2f} mV misses "
                        f"{hysteresis_mv} mV by {best[1]:.2f} mV "
                        f"(tolerance {hysteresis_tolerance_mv} mV)")
    _, _, _, nu, rc, rh, rise, fall = min(
        within, key=lambda c: (max(c[0] / trip_tolerance_mv, c[1] / hysteresis_tolerance_mv), c[2]))
    return {"upper": nu, "rc": rc, "rh": rh,
            "trip_rise_v": rise, "trip_fall_v": fall,
            "trip_error_mv": (rise - trip_v) * 1e3,
            "hysteresis_mv": (rise - fall) * 1e3,
            "hysteresis_error_mv": (rise - fall) * 1e3 - hysteresis_mv,
            "total_ohm": (nu + rc + rh) * unit_ohm}


def choose_unit(vinref_v, w_um, trip_v, hysteresis_mv, base_a=0.0, switch_ohm=0.0,
                targets=DIVIDER_UNIT_OHMS):
    """Length of the first unit, largest first, whose counts meet both tolerances."""
    misses = []
    for target in targets:
        length = sizing.unit_length_hand(w_um, target)
        unit_ohm = sizing.unit_resistance_hand(w_um, length)
        try:
            choose_counts(vinref_v, unit_ohm, trip_v, hysteresis_mv, base_a, switch_ohm)
        except BiasError as error:
            misses.append(f"{length} um: {error}")
            continue
        return length
    raise BiasError("no divider unit fits: " + "; ".join(misses))


def dummies(units, row_units=DIVIDER_ROW_UNITS):
    """One dummy unit at each end of every row of at most row_units units."""
    return 2 * math.ceil(units / row_units)


def divider(counts, rb, unit, vinref_v, base_a, switch_ohm, trip_v, hysteresis_mv):
    """Divider dict of the sizing record from the counts and the RB share of the upper leg."""
    ra = counts["upper"] - rb
    if not 1 <= rb < counts["upper"]:
        raise BiasError(f"RB of {rb} units does not fit an upper leg of {counts['upper']}")
    rise, fall = trips(ra, rb, counts["rc"], counts["rh"], vinref_v, unit["r_ohm"],
                       base_a, switch_ohm)
    units = ra + rb + counts["rc"] + counts["rh"]
    return {
        "unit":                dict(unit),
        "ra":                  ra,
        "rb":                  rb,
        "rc":                  counts["rc"],
        "rh":                  counts["rh"],
        "dummies":             dummies(units),
        "trip_rise_v":         _round(rise),
        "trip_fall_v":         _round(fall),
        "hysteresis_mv":       _round((rise - fall) * 1e3, 5),
        "trip_error_mv":       _round((rise - trip_v) * 1e3, 4),
        "hysteresis_error_mv": _round((rise - fall) * 1e3 - hysteresis_mv, 4),
        "total_ohm":           _round(units * unit["r_ohm"]),
        "vinref_v":            vinref_v,
        "base_current_a":      base_a,
        "switch_ohm":          _round(switch_ohm, 4),
        "vcas_minus_vin_v":    _round(VDD_LOW_V * rb / units, 4),
    }


def divider_string(divider_dict):
    """Instance lines of RA, RB, RC and RH between their taps."""
    unit = divider_dict["unit"]
    w, l = unit["w_um"], unit["l_um"]
    parts = [("RA", divider_dict["ra"], "vdd", "vcas"), ("RB", divider_dict["rb"], "vcas", "vin"),
             ("RC", divider_dict["rc"], "vin", "x"), ("RH", divider_dict["rh"], "xh", "0")]
    return "\n".join(netlist.rhigh_string(name, units, w, l, start, end, "0")
                     for name, units, start, end in parts)


# ------------------------------------------------------------------------------
# MH on-resistance
# ------------------------------------------------------------------------------

def switch_table(w_um, l_um, unit, runs_dir, vdd_v=VDD_SWITCH_V):
    """MH on-resistance and the divider unit at every corner and temperature."""
    rows = []
    for corner, (mos, _, res) in CORNERS.items():
        points, names = [], []
        for temp in TEMPS_C:
            ron, runit = f"ron_{tag(temp)}", f"runit_{tag(temp)}"
            points += [f"option temp={ngspice.number(temp)}", "op",
                       f"let {ron} = {ngspice.number(SWITCH_VDS_V)} / (-i(Vds))",
                       f"let {runit} = {ngspice.number(DIVIDER_UNIT_VOLTS)} / (-i(Vunit))",
                       f"print {ron}", f"print {runit}"]
            names += [ron, runit]
        deck = ngspice.render(ngspice.template("bias_switch"), {
            "MOS": mos, "RES": res,
            "VGATE":  ngspice.number(vdd_v),
            "VDS":    ngspice.number(SWITCH_VDS_V),
            "W":      _um(w_um),
            "L":      _um(l_um),
            "VUNIT":  ngspice.number(DIVIDER_UNIT_VOLTS),
            "UNIT_W": _um(unit["w_um"]),
            "UNIT_L": _um(unit["l_um"]),
            "POINTS": "\n".join(points),
        })
        figures = _run(f"bias_switch_{corner}", deck, runs_dir, names)
        for temp in TEMPS_C:
            ron, runit = figures[f"ron_{tag(temp)}"], figures[f"runit_{tag(temp)}"]
            if not (ron > 0 and runit > 0):
                raise BiasError(f"switch run at {corner}, {temp:g} C reads MH {ron} ohm, "
                                f"unit {runit} ohm")
            rows.append({"corner": corner, "temp_c": temp, "ron_ohm": ron, "unit_ohm": runit})
    return rows


def switch_ratio(rows, rc_units):
    """Row with the greatest MH on-resistance over RC, and that ratio."""
    if not rows:
        raise BiasError("no MH on-resistance rows")
    ratios = [(row["ron_ohm"] / (rc_units * row["unit_ohm"]), row) for row in rows]
    ratio, row = max(ratios, key=lambda pair: pair[0])
    return ratio, row


def check_switch(ratio, row, limit=SWITCH_RATIO_LIMIT):
    """MH on-resistance against RC; raises past the limit."""
    if not (math.isfinite(ratio) and ratio <= limit):
        raise BiasError(f"MH on-resistance is {ratio:.3g} of RC at {row['corner']}, "
                        f"{row['temp_c']:g} C ({row['ron_ohm']:.4g} ohm, limit {limit:g} of RC)")
    return ratio


def size_switch(rc_units, unit, runs_dir):
    """MH width for an on-resistance of at most RC/1000 over corners, with margin."""
    rows = switch_table(SWITCH_W_START, SWITCH_L_UM, unit, runs_dir)
    ratio, _ = switch_ratio(rows, rc_units)
    steps = math.ceil(SWITCH_W_START * ratio / SWITCH_RATIO_LIMIT * SWITCH_MARGIN / SWITCH_W_STEP)
    width = max(SWITCH_W_STEP, steps * SWITCH_W_STEP)
    rows = switch_table(width, SWITCH_L_UM, unit, runs_dir)
    ratio, row = switch_ratio(rows, rc_units)
    check_switch(ratio, row)
    typical = next(r for r in rows if r["corner"] == "tt" and r["temp_c"] == 27.0)
    return rows, {
        "w_um":          width,
        "l_um":          SWITCH_L_UM,
        "vdd_v":         VDD_SWITCH_V,
        "ron_typ_ohm":   _round(typical["ron_ohm"]),
        "ron_worst_ohm": _round(row["ron_ohm"]),
        "ratio_worst":   _round(ratio, 4),
        "worst_corner":  row["corner"],
        "worst_temp_c":  row["temp_c"],
        "limit":         SWITCH_RATIO_LIMIT,
    }


# ------------------------------------------------------------------------------
# Cascode VGS
# ------------------------------------------------------------------------------

def cascode_table(w_um, l_um, current_a, source_v, runs_dir, gate_step_v=CASCODE_STEP_V):
    """VGS of the cascode with body effect, and its source-follower gain, per MOS corner."""
    gate = source_v + 1.0
    rows = []
    for mos in sorted({libs[0] for libs in CORNERS.values()}):
        points, names = [], []
        for temp in TEMPS_C:
            vgs, follow = f"vgs_{tag(temp)}", f"follow_{tag(temp)}"
            points += [f"option temp={ngspice.number(temp)}", "op",
                       f"let {vgs} = v(g) - v(s)",
                       f"let {follow} = (v(s2) - v(s)) / {ngspice.number(gate_step_v)}",
                       f"print {vgs}", f"print {follow}"]
            names += [vgs, follow]
        deck = ngspice.render(ngspice.template("bias_cascode"), {
            "MOS":     mos,
            "VGATE":   ngspice.number(gate),
            "VGATE2":  ngspice.number(gate + gate_step_v),
            "VDRAIN":  ngspice.number(gate + 0.5),
            "CURRENT": ngspice.number(current_a),
            "W":       _um(w_um),
            "L":       _um(l_um),
            "POINTS":  "\n".join(points),
        })
        figures = _run(f"bias_cascode_{mos}", deck, runs_dir, names)
        for temp in TEMPS_C:
            vgs, follow = figures[f"vgs_{tag(temp)}"], figures[f"follow_{tag(temp)}"]
            if not (0 < vgs < gate and 0 < follow <= 1):
                raise BiasError(f"cascode run at {mos}, {temp:g} C reads VGS = {vgs} V, "
                                f"follower gain {follow}")
            rows.append({"mos": mos, "temp_c": temp, "vgs_v": vgs, "follow": follow})
    return rows


def split_estimate(vgs_v, follow, upper, rc, rh):
    """RB units that put VCAS - VIN above vgs_v at VDD_LOW with MH off."""
    step = VDD_LOW_V / (upper + rc + rh)
    return max(1, math.ceil(vgs_v / step)), step * follow


# ------------------------------------------------------------------------------
# Operating points over corners
# ------------------------------------------------------------------------------

def _emitters():
    return {role: netlist.PINS[role].split()[2].lower() for role in ("q1", "q2")}


def _bench_points(has_off_units):
    """Control lines and figure names of one corner: the whole path at each temperature."""
    emitter = _emitters()
    vbc = {"q1": "v(vin) - v(c1)", "q2": "v(vin) - v(c2)", "ql": "-v(c1)"}
    vce = {"q1": f"v(c1) - v(xcore.{emitter['q1']})", "q2": f"v(c2) - v(xcore.{emitter['q2']})",
           "ql": "v(c1)"}
    roles = ROLES if has_off_units else ROLES[:2]
    on = f"{_index(PATH_ON[0])},{_index(PATH_ON[1])}"
    down = f"{_index(PATH_DOWN[0])},{_index(PATH_DOWN[1])}"
    low_on, low_off, end = _index(PATH_ON[0]), _index(PATH_LOW), _index(PATH_END)
    switch_u = PATH_ON[0] + (VDD_SWITCH_V - VDD_LOW_V) / (VDD_TOP_V - VDD_LOW_V)
    lines, names = [], []

    def figure(name, expression):
        lines.extend([f"let {name} = {expression}", f"print {name}"])
        names.append(name)

    def at(name, expression, where):
        lines.extend([f"let m_{name} = {expression}", f"meas dc n_{name} find m_{name} {where}"])
        figure(name, f"n_{name}")

    # each trip is read on its own segment: rising with MH on, falling on the way down
    rise = f"when imbalance=0 from={PATH_ON[0]} to={PATH_ON[1]}"
    fall = f"when imbalance=0 from={PATH_DOWN[0]} to={PATH_DOWN[1]}"
    for temp in TEMPS_C:
        t = tag(temp)
        lines += [f"option temp={ngspice.number(temp)}",
                  f"dc Vpath 0 {PATH_END} {ngspice.number(1 / PATH_STEPS)}",
                  "let imbalance = i(Vld1) - i(Vld2)"]
        at(f"trip_rise_{t}", "v(vdd)", rise)
        at(f"trip_fall_{t}", "v(vdd)", fall)
        figure(f"vdd_end_{t}", f"v(vdd)[{end}]")
        for role in roles:
            figure(f"vbc_{role}_on_{t}", f"vecmax(({vbc[role]})[{on}])")
            figure(f"vbc_{role}_off_{t}", f"vecmax(({vbc[role]})[{down}])")
            figure(f"vce_{role}_{t}", f"({vce[role]})[{end}]")
            at(f"vbc_{role}_rise_{t}", vbc[role], rise)
            at(f"vce_{role}_rise_{t}", vce[role], rise)
            at(f"vbc_{role}_fall_{t}", vbc[role], fall)
            at(f"vce_{role}_fall_{t}", vce[role], fall)

        # headroom at VDD_LOW in both MH states, MH and RC at the switch point
        for state, index in (("on", low_on), ("off", low_off)):
            figure(f"vc1_low_{state}_{t}", f"v(c1)[{index}]")
            figure(f"vc2_low_{state}_{t}", f"v(c2)[{index}]")
            figure(f"vdsat1_low_{state}_{t}", f"(@n.xmc1.nsg13_hv_nmos[vdss])[{index}]")
            figure(f"vdsat2_low_{state}_{t}", f"(@n.xmc2.nsg13_hv_nmos[vdss])[{index}]")
        figure(f"vgs_low_{t}", f"v(vcas)[{low_off}] - v(c1)[{low_off}]")
        at(f"ron_{t}", "v(x) / i(Vmh)", f"at={ngspice.number(switch_u)}")
        at(f"rc_{t}", "(v(vin) - v(x)) / (i(Vmh) + i(Vrh))", f"at={ngspice.number(switch_u)}")
    return "\n".join(lines), names, roles


def _low_points():
    """Control lines and figure names of the VBC operating points at VDD_LOW with MH off."""
    lines, names = [f"alter Vpath dc={PATH_LOW}"], []
    for temp in TRIM_TEMPS_C:
        lines += [f"option temp={ngspice.number(temp)}", "op"]
        for role, node in (("q1", "c1"), ("q2", "c2")):
            name = f"vbc_{role}_{tag(temp)}"
            lines += [f"let {name} = v(vin) - v({node})", f"print {name}"]
            names.append(name)
    return "\n".join(lines), names


def _values(record, netlist_path, divider_dict, cascode, switch, vsg_v, points):
    return {
        "NETLIST":   str(Path(netlist_path).resolve()),
        "CELL":      record["cell"],
        "VDD_PATH":  _pairs(PATH_VDD),
        "GATE_PATH": _pairs(PATH_GATE),
        "VSG":       ngspice.number(vsg_v),
        "MC_W":      _um(cascode["w_um"]),
        "MC_L":      _um(cascode["l_um"]),
        "MH_W":      _um(switch["w_um"]),
        "MH_L":      _um(switch["l_um"]),
        "DIVIDER":   divider_string(divider_dict),
        "POINTS":    points,
    }


def vbc_low(record, netlist_path, divider_dict, cascode, switch, runs_dir, corners,
            vsg_v=VSG_LOAD_V):
    """Greatest VBC of Q1 and Q2 at VDD_LOW with MH off over the given corners."""
    points, names = _low_points()
    values = _values(record, netlist_path, divider_dict, cascode, switch, vsg_v, points)
    found = []
    for corner in corners:
        deck = ngspice.render(ngspice.template("bias_bench"), dict(values, LIBS=_libs(corner)))
        figures = _run(f"bias_low_{corner}", deck, runs_dir, names)
        found += [(figures[name], corner, name) for name in names]
    return max(found)


def bench(record, netlist_path, divider_dict, cascode, switch, runs_dir, vsg_v=VSG_LOAD_V):
    """Operating points of core, cascodes, divider and MH at every corner and temperature."""
    has_off_units = record["array"]["off_units"] > 0
    points, names, roles = _bench_points(has_off_units)
    values = _values(record, netlist_path, divider_dict, cascode, switch, vsg_v, points)
    rows = []
    for corner in CORNERS:
        deck = ngspice.render(ngspice.template("bias_bench"), dict(values, LIBS=_libs(corner)))
        figures = _run(f"bias_bench_{corner}", deck, runs_dir, names)
        rows += bench_rows(corner, figures, roles, vsg_v)
    return rows


def read_bench(text, corner, has_off_units, vsg_v=VSG_LOAD_V):
    """Table rows of one corner from the text of its bench log."""
    _, names, roles = _bench_points(has_off_units)
    try:
        figures = ngspice.parse(text, names)
    except ngspice.SimulationError as error:
        raise BiasError(f"bench at {corner}: {error}") from None
    return bench_rows(corner, figures, roles, vsg_v)


def bench_rows(corner, figures, roles, vsg_v=VSG_LOAD_V):
    """Table rows of one corner from its printed figures."""
    rows = []
    for temp in TEMPS_C:
        t = tag(temp)
        end = figures[f"vdd_end_{t}"]
        if abs(end - VDD_MAX_V) > 1e-6:
            raise BiasError(f"bench at {corner}, {temp:g} C ends its sweep at {end} V, "
                            f"not {VDD_MAX_V} V")
        row = {"corner": corner, "temp_c": temp}
        for role in roles:
            row[f"vbc_{role}"] = max(figures[f"vbc_{role}_on_{t}"], figures[f"vbc_{role}_off_{t}"])
            row[f"vce_{role}"] = figures[f"vce_{role}_{t}"]
            for trip in ("rise", "fall"):
                row[f"vbc_{role}_{trip}"] = figures[f"vbc_{role}_{trip}_{t}"]
                row[f"vce_{role}_{trip}"] = figures[f"vce_{role}_{trip}_{t}"]

        # headroom at the lowest falling trip: VSG(MP1) + VDSAT(MC) + VC
        headroom = max(vsg_v + figures[f"vdsat{side}_low_{state}_{t}"]
                       + figures[f"vc{side}_low_{state}_{t}"]
                       for side in (1, 2) for state in ("on", "off"))
        ron, rc = figures[f"ron_{t}"], figures[f"rc_{t}"]
        if not (ron > 0 and rc > 0):
            raise BiasError(f"bench at {corner}, {temp:g} C reads MH {ron} ohm and RC {rc} ohm")
        rise, fall = figures[f"trip_rise_{t}"], figures[f"trip_fall_{t}"]
        if not fall < rise:
            raise BiasError(f"bench at {corner}, {temp:g} C reads a falling trip of {fall} V "
                            f"against a rising trip of {rise} V")
        row.update({"vgs_mc_low": figures[f"vgs_low_{t}"], "headroom_v": headroom,
                    "ron_ohm": ron, "rc_ohm": rc, "switch_ratio": ron / rc,
                    "trip_rise_v": rise, "trip_fall_v": fall})
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Worst cases and checks
# ------------------------------------------------------------------------------

def worst(rows, key):
    """Row with the greatest value of key; a missing or unreadable value raises."""
    if not rows:
        raise BiasError(f"no rows to pick the worst {key} from")
    best = None
    for row in rows:
        value = row.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BiasError(f"{key} at {row.get('corner')}, {row.get('temp_c')} C "
                            f"is {value!r}")
        if best is None or value > best[key]:
            best = row
    return best


def extremes(rows, roles):
    """Worst VBC, VCE at 3.63 V, headroom and MH ratio, each with corner and temperature."""
    keys = [f"vbc_{role}" for role in roles] + [f"vce_{role}" for role in roles]
    found = {}
    for key in keys + ["headroom_v", "switch_ratio"]:
        row = worst(rows, key)
        found[key] = {"value":  _round(row[key], 6),
                      "corner": row["corner"],
                      "temp_c": row["temp_c"]}
    return found


def check_operating_point(rows, roles=ROLES, vbc_limit=VBC_LIMIT_V, vce_limit=VCE_LIMIT_V):
    """Every VBC at most vbc_limit, every VCE at 3.63 V at most vce_limit; raises on a miss.

    QL holds its base on its emitter, so its collector is rated by the
    collector-base breakdown (vbc_max 5.1 V in the kit model) and its VCE is
    printed but not held to the VCE line of the conducting units.
    """
    misses = []
    for role in roles:
        limits = [(f"vbc_{role}", vbc_limit)]
        if role in CONDUCTING:
            limits.append((f"vce_{role}", vce_limit))
        for key, limit in limits:
            row = worst(rows, key)
            if row[key] > limit:
                misses.append(f"{key.upper().replace('_', ' of ')} {row[key]:.4f} V at "
                              f"{row['corner']}, {row['temp_c']:g} C (limit {limit:g} V)")
    if misses:
        raise BiasError("operating point fails: " + "; ".join(misses))
    return True


def check_headroom(rows, vdd_v=VDD_LOW_V):
    """VSG(MP1) + VDSAT(MC) + VC within the lowest falling trip at every corner; raises."""
    row = worst(rows, "headroom_v")
    if row["headroom_v"] > vdd_v:
        raise BiasError(f"headroom {row['headroom_v']:.4f} V exceeds {vdd_v} V at "
                        f"{row['corner']}, {row['temp_c']:g} C")
    return vdd_v - row["headroom_v"]


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def size(record, netlist_path, runs_dir, trip_v=2.90, hysteresis_mv=150.0, vsg_v=VSG_LOAD_V):
    """Divider, cascodes and MH for a sized core, with the bench table; check() holds the limits."""
    vinref = record["equations"]["vinref_v"]
    width = record["resistor_unit"]["w_um"]
    base = base_current(record, netlist_path, runs_dir)

    # Unit and counts without MH, MH against that RC, then the counts again
    # with MH. Its on-resistance moves the trips by about a millivolt, so a
    # unit at the edge of a tolerance can miss after it; the next unit is tried.
    misses = []
    for target in DIVIDER_UNIT_OHMS:
        try:
            length = choose_unit(vinref, width, trip_v, hysteresis_mv, base["base_a"],
                                 targets=(target,))
        except BiasError as error:
            misses.append(str(error))
            continue
        unit = divider_unit(width, length, runs_dir)
        try:
            counts = choose_counts(vinref, unit["r_ohm"], trip_v, hysteresis_mv, base["base_a"])
            switch_rows, switch = size_switch(counts["rc"], unit, runs_dir)
            counts = choose_counts(vinref, unit["r_ohm"], trip_v, hysteresis_mv, base["base_a"],
                                   switch["ron_typ_ohm"])
        except BiasError as error:
            misses.append(f"{length} um with MH: {error}")
            continue
        break
    else:
        raise BiasError("no divider unit fits: " + "; ".join(misses))
    ratio, row = switch_ratio(switch_rows, counts["rc"])
    check_switch(ratio, row)
    switch.update({"ratio_worst": _round(ratio, 4), "worst_corner": row["corner"],
                   "worst_temp_c": row["temp_c"]})

    # RB from the highest cascode VGS, then trimmed on the bench until VBC <= 0
    # with the least VCAS - VIN, so that VCE at 3.63 V stays as low as it can
    cascode = {"w_um": CASCODE_W_UM, "l_um": CASCODE_L_UM}
    current = 2 * record["bias"]["current_27c_a"]
    source = vinref * VDD_LOW_V / trip_v
    table = cascode_table(CASCODE_W_UM, CASCODE_L_UM, current, source, runs_dir)
    highest = max(table, key=lambda row: row["vgs_v"])
    follow = min(row["follow"] for row in table)
    rb, step = split_estimate(highest["vgs_v"], follow, counts["upper"], counts["rc"], counts["rh"])
    cascode.update({"vgs_max_v": _round(highest["vgs_v"], 6), "vgs_max_mos": highest["mos"],
                    "vgs_max_temp_c": highest["temp_c"], "vgs_current_a": current,
                    "follower_gain_min": _round(follow, 4)})

    # Quick passes at VDD_LOW with MH off, where VBC peaks, on the slow MOS
    # corners; then the whole bench, which moves RB up again if any VBC is above 0.
    def build(units):
        return divider(counts, units, unit, vinref, base["base_a"], switch["ron_typ_ohm"],
                       trip_v, hysteresis_mv)

    passes, tried = [], set()
    for _ in range(BENCH_PASSES):
        vbc, corner, name = vbc_low(record, netlist_path, build(rb), cascode, switch,
                                    runs_dir, TRIM_CORNERS, vsg_v)
        passes.append({"rb": rb, "bench": "low", "vbc_max_v": _round(vbc, 6),
                       "corner": corner, "figure": name})
        tried.add(rb)
        change = math.ceil(vbc / step) if vbc > VBC_LIMIT_V else -math.floor(-vbc / step)
        if change == 0 or rb + change in tried:
            rb += 1 if vbc > VBC_LIMIT_V else 0
            break
        rb += change

    for _ in range(BENCH_PASSES):
        chosen = build(rb)
        rows = bench(record, netlist_path, chosen, cascode, switch, runs_dir, vsg_v)
        vbc = max(worst(rows, f"vbc_{role}")[f"vbc_{role}"] for role in ("q1", "q2"))
        passes.append({"rb": rb, "bench": "full", "vbc_max_v": _round(vbc, 6)})
        if vbc <= VBC_LIMIT_V:
            break
        rb += max(1, math.ceil(vbc / step))
    else:
        raise BiasError(f"no RB holds every VBC at or below {VBC_LIMIT_V} V after "
                        f"{BENCH_PASSES} bench passes: {passes}")

    roles = ROLES if record["array"]["off_units"] > 0 else ROLES[:2]
    return {"divider": chosen, "cascode": cascode, "switch": switch, "base": base,
            "passes": passes, "rows": rows, "roles": list(roles),
            "extremes": extremes(rows, roles), "vsg_load_v": vsg_v,
            "vdd_low_v": VDD_LOW_V, "vdd_top_v": VDD_TOP_V, "vdd_max_v": VDD_MAX_V}


def check(result):
    """Every check of a sized bias: VBC and VCE, headroom and MH; raises on the first miss."""
    check_operating_point(result["rows"], result["roles"])
    check_headroom(result["rows"])
    row = worst(result["rows"], "switch_ratio")
    check_switch(row["switch_ratio"], row)
    return True


def summary(result):
    """Printable lines of a sized bias: divider, trips with their errors, devices, extremes."""
    divider_dict, switch, cascode = result["divider"], result["switch"], result["cascode"]
    unit = divider_dict["unit"]
    lines = [
        f"divider      RA {divider_dict['ra']}, RB {divider_dict['rb']}, RC {divider_dict['rc']}, "
        f"RH {divider_dict['rh']} units of rhigh {unit['w_um']:g} x {unit['l_um']:g} um "
        f"({unit['r_ohm'] / 1e3:.3f} kohm), {divider_dict['dummies']} dummies, "
        f"{divider_dict['total_ohm'] / 1e6:.4f} Mohm",
        f"trip_rise    {divider_dict['trip_rise_v']:.4f} V "
        f"(error {divider_dict['trip_error_mv']:+.2f} mV)",
        f"hysteresis   {divider_dict['hysteresis_mv']:.2f} mV "
        f"(error {divider_dict['hysteresis_error_mv']:+.2f} mV)",
        f"cascodes     sg13_hv_nmos {cascode['w_um']:g}/{cascode['l_um']:g} um, "
        f"VCAS - VIN {divider_dict['vcas_minus_vin_v']:.4f} V at {result['vdd_low_v']:g} V",
        f"MH           sg13_hv_nmos {switch['w_um']:g}/{switch['l_um']:g} um, "
        f"{switch['ron_typ_ohm']:.1f} ohm typical",
    ]
    for key, worst_case in result["extremes"].items():
        lines.append(f"{key:<12} {worst_case['value']:.6g} at {worst_case['corner']}, "
                     f"{worst_case['temp_c']:g} C")
    return lines
