# ------------------------------------------------------------------------------
# standin.py    Stand-in sizing record for generator tests
# ------------------------------------------------------------------------------


def sized(n=4, k=1, r1=8, r2=38, layout="tiles", off_units=0):
    """Stand-in sizing record, shaped as record.py requires."""
    return {
        "cell": "uvlo_core", "kit": "ihp-sg13g2", "spec": "specs/uvlo.toml",
        "generator": "tests/standin.py",
        "array":         {"layout": layout, "n": n, "k": k,
                          "nx": n if layout == "devices" else 1, "off_units": off_units,
                          "off_nx": n if layout == "devices" else 1},
        "resistor_unit": {"w_um": 2.0, "l_um": 13.0, "r_ohm": 9000.0},
        "r1":            {"units": r1, "r_ohm": 9000.0 * r1},
        "r2":            {"units": r2, "r_ohm": 9000.0 * r2},
        "bias": {}, "vbe_fit": {}, "equations": {},
    }
