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


def strobe_inputs(t, strobe, vcc_pa, tap_lo, iwin, vdd):
    """The two comparators' differential inputs at the strobes of one sequence, arrays of
    (CELLS, STROBES_PER_CELL) in volts, cell k owning strobes 2k and 2k + 1: low = tap_lo - vcc_pa
    (win_lo's comparator, 1 when positive) and high = iwin - vcc_pa (win_hi's, 1 when positive)."""
    t, strobe, vcc_pa, tap_lo, iwin = series(t, strobe, vcc_pa, tap_lo, iwin)
    edges = rising_edges(t, strobe, vdd / 2, "strobe")
    if len(edges) != CELLS * STROBES_PER_CELL:
        raise MeasureError(f"{len(edges)} strobes; {CELLS * STROBES_PER_CELL} expected in one sequence")
    at = {name: np.interp(edges, t, x) for name, x in (("vcc_pa", vcc_pa), ("tap_lo", tap_lo), ("iwin", iwin))}
    low = (at["tap_lo"] - at["vcc_pa"]).reshape(CELLS, STROBES_PER_CELL)
    high = (at["iwin"] - at["vcc_pa"]).reshape(CELLS, STROBES_PER_CELL)
    return low, high


def margins(t, strobe, vcc_pa, tap_lo, iwin, vdd, defective=None):
    """healthy_margin_mv: the least, over the healthy cells' strobes, of tap_lo - vcc_pa (above
    the low edge) and vcc_pa - iwin (below the high edge); defect_margin_mv: the least, over the
    defective cell's strobes, of vcc_pa - tap_lo (its current under the low edge). Comparator
    inputs only, with no offset."""
    low, high = strobe_inputs(t, strobe, vcc_pa, tap_lo, iwin, vdd)
    healthy = np.arange(CELLS) != (defective if defective is not None else -1)
    figures = {"healthy_margin_mv": float(np.min(np.minimum(low, -high)[healthy]) * 1e3)}
    if defective is not None:
        if not 0 <= defective < CELLS:
            raise MeasureError(f"defective cell {defective} is not one of 0..{CELLS - 1}")
        figures["defect_margin_mv"] = float(np.min(-low[~healthy]) * 1e3)
    return figures


# ---- margins the latched comparators see --------------------------------------------------

TRIPS = ("lo_rise", "lo_fall", "hi_rise", "hi_fall")


def cell_margins(kind, low, high, trips):
    """Each cell's least margin over its strobes (volts, positive when the latched comparators
    decide as they should), from strobe_inputs and the comparators' trip points (TRIPS, volts:
    the input at which a comparator that is low goes high, and one that is high goes low, within
    the time the sequencer allows). Each decision is charged with the trip point that makes it
    switch, so the hysteresis counts against the margin whatever state the comparator was in.
    healthy: win_lo 1 and win_hi 0; short: win_hi 1; double: win_lo 0."""
    missing = [name for name in TRIPS if name not in trips]
    if missing:
        raise MeasureError(f"trip points {', '.join(missing)} missing")
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (CELLS, STROBES_PER_CELL) or high.shape != low.shape:
        raise MeasureError(f"inputs of shape {low.shape} and {high.shape}; ({CELLS}, {STROBES_PER_CELL}) expected")
    if kind == "healthy":
        each = np.minimum(low - trips["lo_rise"], trips["hi_fall"] - high)
    elif kind == "short":
        each = high - trips["hi_rise"]
    elif kind == "double":
        each = trips["lo_fall"] - low
    else:
        raise MeasureError(f"unknown case {kind}")
    return each.min(axis=1)


def levels_read(t, d, times, vdd):
    """d at each of times: 1 at or above 0.7 vdd, 0 at or below 0.3 vdd, None between."""
    t, d = series(t, d, what="the comparator's output")
    times = np.asarray(times, dtype=float)
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a read time lies outside the record")
    values = np.interp(times, t, d)
    return [1 if v >= 0.7 * vdd else 0 if v <= 0.3 * vdd else None for v in values]


def switched(states, direction):
    """Whether each read (levels_read) shows the comparator switched: high after a rise test, low
    after a fall test. A read between the thresholds had not switched in the time allowed."""
    want = {"rise": 1, "fall": 0}[direction]
    return [state == want for state in states]


class TripSearch:
    """A search for one trip point by rounds of test levels. direction "rise": the comparator is
    set low and stepped to each level; "fall": set high. A level switches it when it reads high
    (rise) or low (fall) after the wait. The first round takes `first` levels spanning the
    bracket, ends included, and the ends must fall on either side of the trip; later rounds take
    `points` levels inside the bracket left."""

    def __init__(self, direction, low, high, first=5, points=3):
        if direction not in ("rise", "fall"):
            raise ValueError(f"direction {direction}")
        if not low < high or first < 2 or points < 1:
            raise ValueError("an empty bracket or too few levels")
        self.direction, self.low, self.high = direction, float(low), float(high)
        self.first, self.points, self.rounds = first, points, 0

    def levels(self):
        if self.rounds == 0:
            return list(np.linspace(self.low, self.high, self.first))
        return list(np.linspace(self.low, self.high, self.points + 2)[1:-1])

    def update(self, levels, switched):
        """Narrow the bracket from the levels of levels() and whether each switched (bools)."""
        if len(levels) != len(switched):
            raise MeasureError(f"{len(levels)} levels but {len(switched)} results")
        if any(s is None for s in switched):
            raise MeasureError(f"a {self.direction} test ended between the levels: undecided")
        order = np.argsort(levels)
        levels = [float(levels[i]) for i in order]
        switched = [bool(switched[i]) for i in order]
        # rise: a low comparator goes high above the trip; fall: a high one goes low below it
        above = switched if self.direction == "rise" else [not s for s in switched]
        if above != sorted(above):
            raise MeasureError(f"{self.direction} results are not monotonic in the level: "
                               + ", ".join(f"{v * 1e3:.3f} mV {s}" for v, s in zip(levels, switched)))
        if self.rounds == 0 and (above[0] or not above[-1]):
            raise MeasureError(f"the {self.direction} trip lies outside {self.low * 1e3:.3g} to {self.high * 1e3:.3g} mV")
        bounds = [self.low] + levels + [self.high]
        k = above.index(True) if True in above else len(above)
        if self.rounds == 0:
            self.low, self.high = levels[k - 1], levels[k]
        else:
            self.low, self.high = bounds[k], bounds[k + 1]
        self.rounds += 1

    def trip(self):
        """(middle of the bracket, its half-width), volts."""
        if self.rounds == 0:
            raise MeasureError("no round of the trip search has run")
        return (self.low + self.high) / 2, (self.high - self.low) / 2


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
