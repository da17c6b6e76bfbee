# ------------------------------------------------------------------------------
# block.py    Hysteresis buffer, handover resets and low-supply clamp
# ------------------------------------------------------------------------------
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
