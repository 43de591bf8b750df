#==============================================================================
# settle.py          Settle time and peak-to-final ratio
#==============================================================================
"""Settle time and peak-to-final ratio of a sampled waveform (for the wake bench).

settle_time: from a given start time, the first time after which the waveform stays within
+-tol of its final value (tol relative to |final|, 2% by default). The final value is the mean of
the last `tail` share of the record (default 2%). A record must end settled: the waveform must stay
in the band for at least `hold` (a share of the record after the start, default 25%), or else a
slow drift that has not ended would pass as settled. The crossing into the band is interpolated
linearly between the two samples around it.
peak_ratio: the largest value after the start over the final value.
worst: the largest of named figures, with its name.
"""

import math

import numpy as np

from . import MeasureError

MIN_SAMPLES = 3


def _window(t, y, start):
    """t and y as float arrays from the sample at or before start; checked."""
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the waveform is not numbers ({error})") from None
    if t.ndim != 1 or y.ndim != 1 or t.size != y.size:
        raise MeasureError("time and value must be two 1-D arrays of one length")
    if t.size < MIN_SAMPLES:
        raise MeasureError(f"the waveform has {t.size} samples; at least {MIN_SAMPLES} are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise strictly")
    start = float(start)
    if not math.isfinite(start):
        raise MeasureError("the start time is not finite")
    if start < t[0] or start >= t[-1]:
        raise MeasureError(f"the start time {start:g} lies outside the record ({t[0]:g} to {t[-1]:g})")
    first = int(np.searchsorted(t, start, side="right")) - 1
    if t.size - first < MIN_SAMPLES:
        raise MeasureError("too few samples after the start time")
    return t[first:], y[first:], start


def final_value(t, y, tail=0.02):
    """Mean of the last `tail` share of the record's duration (at least the last sample)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not 0 < tail < 1:
        raise MeasureError("tail must be a share between 0 and 1")
    keep = t >= t[-1] - tail * (t[-1] - t[0])
    return float(np.mean(y[keep]))


def settle_time(t, y, start, tol=0.02, final=None, tail=0.02, hold=0.25):
    """Time from start until y stays within +-tol x |final| of final (same unit as t).

    Raises MeasureError for a record that is empty, too short, not finite, that has a final value
    of zero, or that stays in the band for less than `hold` of the record after start (not settled).
    """
    t, y, start = _window(t, y, start)
    if not 0 < tol < 1:
        raise MeasureError("tol must be a share between 0 and 1")
    if final is None:
        final = final_value(t, y, tail)
    final = float(final)
    if not math.isfinite(final) or final == 0:
        raise MeasureError("the final value is zero or not finite: no relative band")
    band = tol * abs(final)
    outside = np.abs(y - final) > band
    if not outside.any():
        return 0.0
    last_out = int(np.nonzero(outside)[0][-1])
    if t[last_out] > t[-1] - hold * (t[-1] - start):
        raise MeasureError("the waveform does not settle before the record ends")
    # the band's edge on the side where the last outside sample lies; interpolate the crossing
    edge = final + band if y[last_out] > final else final - band
    y0, y1 = y[last_out], y[last_out + 1]
    t0, t1 = t[last_out], t[last_out + 1]
    crossing = t0 + (edge - y0) / (y1 - y0) * (t1 - t0) if y1 != y0 else t1
    return max(float(crossing), start) - start


def peak_ratio(t, y, start, final=None, tail=0.02):
    """Largest value of y from start on, over the final value (a positive final is required)."""
    t, y, start = _window(t, y, start)
    if final is None:
        final = final_value(t, y, tail)
    final = float(final)
    if not math.isfinite(final) or final <= 0:
        raise MeasureError("the final value is not positive: no peak ratio")
    return float(np.max(y[t >= start])) / final


def settled_peak_ratio(t, y, start, final, tol=0.02, tail=0.02):
    """Largest value of y from start on, over final, the settled value that another record gave.

    The record must itself end within tol of that final value; a record that is still moving at its
    end (a run too short for its order of supplies) raises, rather than dividing by a passing value.
    """
    final = float(final)
    if not math.isfinite(final) or final <= 0:
        raise MeasureError("the settled final value is not positive: no peak ratio")
    end = final_value(t, y, tail)
    if abs(end - final) > tol * final:
        raise MeasureError(f"the record ends at {end:.6g}, not within {tol:.0%} of the settled {final:.6g}: "
                           "it is too short for a peak ratio")
    return peak_ratio(t, y, start, final)


def worst(named):
    """(name, value) of the largest value of a {name: value} map; every value must be finite."""
    if not named:
        raise MeasureError("no values to pick the worst from")
    for name, value in named.items():
        if not math.isfinite(float(value)):
            raise MeasureError(f"{name} is not finite")
    name = max(named, key=lambda key: float(named[key]))
    return name, float(named[name])
