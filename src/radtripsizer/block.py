# ------------------------------------------------------------------------------
# block.py    Hysteresis buffer, handover resets and low-supply clamp
# ------------------------------------------------------------------------------
import math

from radtripsizer import tech
from radtripsizer.capacitance import CMIM_AREA_F_UM2, CMIM_EDGE_F_UM
from radtripsizer.frontend import MODEL
from radtripsizer.record import RecordError

# The clamp detector sits on a tap inside RC at this fraction of VDD (PGOOD
# low). The 10/1 detector against the 0.3/50 pull-up then releases at 2.1 to
# 2.5 V at -40 C and 1.7 to 2.3 V at 27 C, after the core current has outgrown
# the displacement current of a 20 us power-up, and below the falling trip.
CLAMP_TAP_RATIO = 0.27

# (name, type, W um, L um, pins d g s b)
ROWS = [
    # MH buffer from PGOOD_B: HB is high while PGOOD is low. The second
    # inverter is long, so that MH and the bias handover switch over tens of ns
    ("MI1P", "pmos", 0.6, 0.45, "HBN PGOOD_B VDD VDD"),
    ("MI1N", "nmos", 0.3, 0.45, "HBN PGOOD_B VSS VSS"),
    ("MI2P", "pmos", 0.3, 10.0, "HB HBN VDD VDD"),
    ("MI2N", "nmos", 0.3, 10.0, "HB HBN VSS VSS"),

    # gain-stage outputs of the branch that is not passed, held high
    ("MR1",  "pmos", 0.3, 2.0,  "GA HB VDD VDD"),
    ("MR2",  "pmos", 0.3, 2.0,  "GB HBN VDD VDD"),

    # clamp detector and buffer: CLR is high while VDD is low
    ("MD1",  "nmos", 10.0, 1.0, "DET TAP VSS VSS"),
    ("MD2",  "pmos", 0.3, 50.0, "DET VSS VDD VDD"),
    ("MD3",  "pmos", 0.3, 10.0, "CLRB DET VDD VDD"),
    ("MD4",  "nmos", 0.3, 10.0, "CLRB DET VSS VSS"),
    ("MD5",  "pmos", 0.6, 0.45, "CLR CLRB VDD VDD"),
    ("MD6",  "nmos", 0.3, 0.45, "CLR CLRB VSS VSS"),

    # clamp devices: both latches to the under-voltage state, GA high
    ("MK1",  "nmos", 1.0, 0.45, "PL CLR VSS VSS"),
    ("MK2",  "pmos", 1.0, 0.45, "PLB CLRB VDD VDD"),
    ("MK3",  "nmos", 1.0, 0.45, "PGOOD CLR VSS VSS"),
    ("MK4",  "pmos", 1.0, 0.45, "PGOOD_B CLRB VDD VDD"),
    ("MK5",  "pmos", 0.3, 0.45, "GA CLRB VDD VDD"),

    # hold bypass: while the clamp is active the held cascode gates follow
    # VCAS, so they are up when the clamp lets go in a 20 us power-up and drop
    # with a dip; a return from a dip within a few us at 125 C outruns them
    # (SR-2 of the uvlo design review cases)
    ("MHS",  "pmos", 1.0, 0.5,  "VCAS CLRB VCASG VDD"),
]


def tap_units(divider, ratio=CLAMP_TAP_RATIO):
    """RC units between VIN and the clamp tap, for a tap at ratio of VDD."""
    total = divider["ra"] + divider["rb"] + divider["rc"]
    units = divider["rc"] - round(ratio * total)
    if not 1 <= units < divider["rc"]:
        raise RecordError(f"clamp tap at {ratio} of VDD falls outside RC "
                          f"({units} of {divider['rc']} units)")
    return units


def size(divider):
    """Device table and clamp tap of the block outside the front end."""
    devices = {name: {"device": MODEL[kind], "w_um": w, "l_um": l, "count": 1, "pins": pins}
               for name, kind, w, l, pins in ROWS}
    units = tap_units(divider)
    total = divider["ra"] + divider["rb"] + divider["rc"]
    return {"devices": devices, "clamp_tap_units": units,
            "clamp_tap_ratio": (divider["rc"] - units) / total}


# ------------------------------------------------------------------------------
# Divider compensation, hysteresis injection and held cascode gates
# ------------------------------------------------------------------------------

COMP_VIN_F    = 3.0e-12     # cmim from VIN to VSS, against the spread of the bases
HOLD_F        = 2.0e-12     # cmim on the held cascode gates
HOLD_UNITS    = 14          # narrow rhigh units from VCAS to VCASG
HOLD_UNIT_UM  = (0.5, 50.0) # W, L of a hold unit, about 143 kohm
CMIM_SIDE_MIN = 7.0         # um, the kit's smallest cmim

# cmim from VDD to the clamp detector's output DET. At 0.9 V, ss and -40 C
# the 0.3/50 pull-up MD2 carries about 3.4 nA, no more than DET's 18 fF of
# drain and gate need to follow a power-up to 3.63 V in 20 us, and less below
# (scratch DC and AC runs of the detector alone, run D2 of The uvlo block
# netlist). DET then lagged near 0.25 V, CLR stayed low and PGOOD crossed
# VDD/2 between about 0.92 and 1.02 V (SR-3). The smallest kit cmim, about
# 75 fF, carries DET up with about four fifths of a power-up, and MD1
# discharges it once it turns on; the static release point is unchanged.
CLAMP_KICK_F  = 70.0e-15


def cmim_side(farad):
    """Side of a square cmim of the given capacitance, in um on the grid."""
    if not (isinstance(farad, (int, float)) and math.isfinite(farad) and farad > 0):
        raise RecordError(f"cmim needs a positive capacitance, not {farad}")
    edge = 4 * CMIM_EDGE_F_UM
    side = (-edge + math.sqrt(edge * edge + 4 * CMIM_AREA_F_UM2 * farad)) / (2 * CMIM_AREA_F_UM2)
    return max(CMIM_SIDE_MIN, tech.snap(side))


def ratios(divider):
    """VCAS and VIN as fractions of VDD with PGOOD low and with PGOOD high."""
    ra, rb, rc, rh = (divider[key] for key in ("ra", "rb", "rc", "rh"))
    low, high = ra + rb + rc, ra + rb + rc + rh
    return {"vcas_low": (rb + rc) / low, "vin_low": rc / low,
            "vcas_high": (rb + rc + rh) / high, "vin_high": (rc + rh) / high}


def compensation(divider, vin_f, c1_f, c2_f, kick_f, strings):
    """cmim values of the compensated divider, the injection, the kick balance
    and the held gates.

    A cmim from VIN to VSS swamps the spread of the bases, and the caps across
    RA and RB are sized so that both taps take their resistive ratio at once
    after a supply step with PGOOD low. vin_f is the capacitance of the bases
    as a step sees it, with the emitters following; strings holds the share of
    the strings' own capacitance at VIN and at VCAS. With PGOOD high HBN sits
    at VDD, so the injection cap moves to the upper side and sets the higher
    ratio of that state. The kick cap from VIN to C1 matches the
    base-collector coupling of Q2 less Q1, so a step at VIN puts equal charge
    through both cascodes. The caps also carry the clamp's kick cap CD from VDD
    to DET, which does not depend on the divider.
    """
    for name, value in (("base", vin_f), ("C1", c1_f), ("C2", c2_f), ("kick", kick_f),
                        ("VIN string", strings.get("vin")), ("VCAS string", strings.get("vcas"))):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise RecordError(f"compensation needs a positive {name} capacitance, not {value}")
    r = ratios(divider)
    step = r["vin_high"] - r["vin_low"]
    at_vin = COMP_VIN_F + vin_f + kick_f + strings["vin"]
    gate = strings["vcas"]

    # the injection is a share of the capacitance at VIN, which includes it
    inject = 0.0
    for _ in range(20):
        lower = at_vin + inject
        upper_b = lower * r["vin_low"] / (r["vcas_low"] - r["vin_low"])
        upper_a = (lower * r["vin_low"] + gate * r["vcas_low"]) / (1 - r["vcas_low"])
        series = upper_a * upper_b / (upper_a + upper_b + gate)
        inject = step * (at_vin + series)

    # collector nodes to an AC ground, the kick cap counted on C1
    c1_total, c2_total = c1_f + kick_f, c2_f
    values = {"CA": upper_a, "CB": upper_b, "CC": COMP_VIN_F, "CINJ": inject, "CK": kick_f,
              "CV": HOLD_F, "CD": CLAMP_KICK_F}
    if c2_total > c1_total:
        values["CM1"] = c2_total - c1_total
    elif c1_total > c2_total:
        values["CM2"] = c1_total - c2_total
    pins = {"CA": "VDD VCAS", "CB": "VCAS VIN", "CC": "VIN VSS", "CINJ": "HBN VIN",
            "CK": "VIN C1", "CV": "VCASG VSS", "CD": "VDD DET", "CM1": "C1 VSS",
            "CM2": "C2 VSS"}
    caps = {}
    for name, farad in values.items():
        side = cmim_side(farad)
        caps[name] = {"pins": pins[name], "c_f": farad, "w_um": side, "l_um": side}
    return {"base_f": vin_f, "c1_f": c1_total, "c2_f": c2_total, "kick_f": kick_f,
            "strings_f": dict(strings), "step_ratio": step, "vin_f": at_vin + series,
            "caps": caps,
            "hold": {"units": HOLD_UNITS, "w_um": HOLD_UNIT_UM[0], "l_um": HOLD_UNIT_UM[1]}}
