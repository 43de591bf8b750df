#==============================================================================
# loop.py    Phase margin of a loop broken by double injection
#==============================================================================
"""Loop gain from Tian's two injections, and its phase margin and unity-gain frequency."""

import math

import numpy as np

from . import MeasureError
from .wrdata import need

LOW_GAIN_MIN = 10.0        # |T| at the sweep's first point: a closed loop


def tian(tv, ti):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current injection ratios."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero: the injections do not describe one loop")
    return (tv * ti - 1) / denominator


def injection_ratios(vb, vbr, iy):
    """(Tv, Ti) from v(vb) and v(vbr) under a 1 V series injection, and iy = -i(vinj) under a
    1 A shunt injection into vbr: Tv = -vb/vbr, Ti = -iy/(iy + 1)."""
    vb, vbr, iy = (np.asarray(x, dtype=complex) for x in (vb, vbr, iy))
    if np.any(vbr == 0) or np.any(iy + 1 == 0):
        raise MeasureError("a zero where the injection ratios divide")
    return -vb / vbr, -iy / (iy + 1)


def phase_margin(freq, t, low_gain_min=LOW_GAIN_MIN):
    """pm_deg and ugb_mhz of loop gain t over a rising sweep freq (Hz).

    A loop that feeds back negatively starts with its phase within 90 deg of 0, and its margin
    at a unity-gain crossing is 180 deg plus the phase, followed continuously from the start.
    One that starts near 180 deg feeds back positively and has a right half-plane pole whatever
    its phase later, so its margin is minus its phase distance from 180 deg, never above zero.
    Where |T| crosses 1 more than once the least margin is taken.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 3:
        raise MeasureError("the sweep needs three or more points, one loop gain each")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(t)):
        raise MeasureError("the sweep holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies are not a rising sweep above 0 Hz")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at a point")
    if magnitude[0] < low_gain_min:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at {freq[0]:.4g} Hz, under {low_gain_min:g}: "
                           "the loop is not closed")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is {magnitude[-1]:.4g} at the sweep's end ({freq[-1]:.4g} Hz): "
                           "no unity-gain crossing inside the sweep")

    phase = np.degrees(np.unwrap(np.angle(t)))
    start = phase[0]
    negative = abs(start) < 90
    level = np.log(magnitude)
    margins = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        frac = level[k] / (level[k] - level[k + 1])
        crossing = math.exp(math.log(freq[k]) + frac * math.log(freq[k + 1] / freq[k]))
        angle = phase[k] + frac * (phase[k + 1] - phase[k])
        if negative:
            margin = 180 + angle
        else:
            margin = -abs(angle % 360 - 180)
        margins.append((margin, crossing))
    if not margins:
        raise MeasureError("|T| never crosses 1")
    margin, crossing = min(margins)
    return {"pm_deg": float(margin), "ugb_mhz": crossing / 1e6}


def loop_figures(voltage, current, path_v="loop_v.txt", path_i="loop_i.txt"):
    """pm_deg and ugb_mhz from the two .ac runs' wrdata columns: voltage holds frequency, v(vb)
    and v(vbr); current holds frequency and i(vinj), on the same sweep."""
    freq_v, vb, vbr = need(voltage, "frequency", "v(vb)", "v(vbr)", path=path_v)
    freq_i, ivinj = need(current, "frequency", "i(vinj)", path=path_i)
    for name, values, path in (("v(vb)", vb, path_v), ("v(vbr)", vbr, path_v), ("i(vinj)", ivinj, path_i)):
        if not np.iscomplexobj(values):
            raise MeasureError(f"{path}: {name} is not complex (one column where two are needed)")
    if freq_v.shape != freq_i.shape or np.any(np.abs(freq_v - freq_i) > 1e-6 * freq_v):
        raise MeasureError(f"{path_v} and {path_i} are not on the same sweep")
    tv, ti = injection_ratios(vb, vbr, -ivinj)
    return phase_margin(np.real(freq_v), tian(tv, ti))
