# ------------------------------------------------------------------------------
# __init__.py    radtripsizer package
# ------------------------------------------------------------------------------
"""Sizes a bandgap-comparator UVLO on IHP SG13G2 from its trip specification."""

__version__ = "0.1.0"
