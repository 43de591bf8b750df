#==============================================================================
# __init__.py        Leybal's own measurements
#==============================================================================
"""Leybal's own measurements: the figures that the benches print, computed from what ngspice wrote.

Each module is product code with short tests in tests/. A measurement that cannot be made raises
MeasureError; a post script lets it end the run with a non-zero exit, never with a made-up figure.
"""


class MeasureError(Exception):
    """The input is missing, garbled, or does not hold what the measurement needs."""
