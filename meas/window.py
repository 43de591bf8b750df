#==============================================================================
# window.py    Window comparator margins and rail settling in test mode
#==============================================================================
"""Margins of the window comparators' inputs at each strobe, and how long the sensed rail takes
to settle after each cell's enable, from a testmode transient."""

import numpy as np

from . import MeasureError

CELLS = 8
STROBES_PER_CELL = 2
SETTLE_TOL = 1e-3          # the rail within 1 mV of its value at the cell's last strobe


def series(t, *columns, what="the record"):
    """t and the columns with repeated time points left out (ngspice writes a breakpoint twice)."""
    t = np.asarray(t, dtype=float)
    columns = [np.asarray(x, dtype=float) for x in columns]
    if len(t) < 2 or any(x.shape != t.shape for x in columns) or np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: the record is not a rising time series")
    keep = np.concatenate(([True], np.diff(t) > 0))
    return [t[keep]] + [x[keep] for x in columns]


def rising_edges(t, x, level, what):
    """Times where x rises through level, linearly interpolated."""
    t, x = series(t, x, what=what)
    k = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    return t[k] + (level - x[k]) / (x[k + 1] - x[k]) * (t[k + 1] - t[k])


def margins(t, strobe, vcc_pa, tap_lo, iwin, vdd, defective=None):
    """healthy_margin_mv: the least, over the healthy cells' strobes, of tap_lo - vcc_pa (above
    the low edge) and vcc_pa - iwin (below the high edge); defect_margin_mv: the least, over the
    defective cell's strobes, of vcc_pa - tap_lo (its current under the low edge). Cell k owns
    strobes 2k and 2k + 1 of one sequence."""
    t, strobe, vcc_pa, tap_lo, iwin = series(t, strobe, vcc_pa, tap_lo, iwin)
    edges = rising_edges(t, strobe, vdd / 2, "strobe")
    if len(edges) != CELLS * STROBES_PER_CELL:
        raise MeasureError(f"{len(edges)} strobes; {CELLS * STROBES_PER_CELL} expected in one sequence")
    at = {name: np.interp(edges, t, x) for name, x in (("vcc_pa", vcc_pa), ("tap_lo", tap_lo), ("iwin", iwin))}
    low = at["tap_lo"] - at["vcc_pa"]
    high = at["vcc_pa"] - at["iwin"]
    owner = np.arange(len(edges)) // STROBES_PER_CELL
    healthy = owner != (defective if defective is not None else -1)
    figures = {"healthy_margin_mv": float(np.min(np.minimum(low, high)[healthy]) * 1e3)}
    if defective is not None:
        if not 0 <= defective < CELLS:
            raise MeasureError(f"defective cell {defective} is not one of 0..{CELLS - 1}")
        figures["defect_margin_mv"] = float(np.min(-low[~healthy]) * 1e3)
    return figures


def enable_settling(t, enables, tm, strobe, vcc_pa, vdd):
    """settle_tm_us for cell 0 (from tm's rise) and settle_max_us, the longest over cells 1..7
    (from en_k's rise): the time to the last moment vcc_pa is more than SETTLE_TOL from its value
    at the cell's last strobe; settle_cell: the cell of settle_max_us."""
    t, tm, strobe, vcc_pa, *enables = series(t, tm, strobe, vcc_pa, *enables)
    edges = rising_edges(t, strobe, vdd / 2, "strobe")
    if len(edges) != CELLS * STROBES_PER_CELL:
        raise MeasureError(f"{len(edges)} strobes; {CELLS * STROBES_PER_CELL} expected in one sequence")
    times = []
    for k, enable in enumerate(enables):
        rises = np.concatenate((rising_edges(t, enable, vdd / 2, f"en{k}"), rising_edges(t, tm, vdd / 2, "tm")))
        last = edges[STROBES_PER_CELL * k + STROBES_PER_CELL - 1]
        rises = rises[rises < edges[STROBES_PER_CELL * k]]
        if not len(rises):
            raise MeasureError(f"neither en{k} nor tm rises before cell {k}'s first strobe")
        start = np.max(rises)
        final = np.interp(last, t, vcc_pa)
        inside = (t >= start) & (t <= last)
        away = np.nonzero(np.abs(vcc_pa[inside] - final) > SETTLE_TOL)[0]
        times.append((t[inside][away[-1]] if len(away) else start) - start)
    cell = 1 + int(np.argmax(times[1:]))
    return {"settle_tm_us": times[0] * 1e6, "settle_max_us": times[cell] * 1e6, "settle_cell": float(cell)}
