"""Figures of the wake bench (benches/wake.sp), from the wrdata files in $SIGNOFF_DIR.

wake_main.txt: supplies ramped together from 0 V, then en. wake_a.txt: vddio and dvdd first, en
high, then a fast vcc step. wake_b.txt: dvdd and vcc first, en high, then vddio. iarr is the sum of
the eight cells' collector currents.

Prints, as `name = number`:
  settle_us    from en rising (50% of its final level) until iarr stays within 2% of its final value
  iq_ma        final array current (mean of the last 2% of the main record)
  iq_err_pct   |iq - 25.6 mA| / 25.6 mA x 100
  pq_mw        power from vcc, vddio and dvdd (pin voltage x source current), mean of the last
               0.5 us of the main record (settled: at least 2 us after en)
  ipd_ma       the pre-driver's collector current (its CE transistor), end of the main record
  rfout_dc_ua  |DC current into the 50 ohm load|, end of the main record (design review R2)
  peak_a, peak_b, peak_ratio   peak array current of runs a and b over the main run's settled current
               (each run must end within 2 % of it), and the larger
A file or vector that is missing or garbled, or a waveform that does not settle, raises
MeasureError: the script exits non-zero and prints no figure for it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .settle import final_value, settle_time, settled_peak_ratio, worst
from .wrdata import need, read

I_TARGET = 25.6e-3  # eight cells at 3.2 mA
R_LOAD = 50.0
PQ_WINDOW = 0.5e-6
SETTLED_AFTER_EN = 2e-6


def rising_edge(t, v):
    """Time at which v first rises through half its final level, interpolated."""
    level = 0.5 * final_value(t, v)
    if level <= 0:
        raise MeasureError("en never rises")
    above = np.nonzero(v >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("en is high from the start of the record: no rising edge")
    i = int(above[0])
    return float(t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]))


def tail_mean(t, y, window):
    keep = t >= t[-1] - window
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few samples in the averaging window")
    return float(np.mean(y[keep]))


def figures(folder):
    folder = Path(folder)
    out = {}
    path = folder / "wake_main.txt"
    main = read(path)
    t, iarr, ipd, ven, vvcc, vvio, vdvdd, vrfout, ivcc, ivio, idvdd = need(
        main, "time", "iarr", "ipd", "ven", "vvcc", "vvio", "vdvdd", "vrfout", "ivcc", "ivio", "idvdd",
        path=path)
    t_en = rising_edge(t, ven)
    if t[-1] - t_en < SETTLED_AFTER_EN + PQ_WINDOW:
        raise MeasureError(f"{path}: the record ends too soon after en for a settled power figure")
    out["settle_us"] = settle_time(t, iarr, t_en) * 1e6
    iq = final_value(t, iarr)
    out["iq_ma"] = iq * 1e3
    out["iq_err_pct"] = abs(iq - I_TARGET) / I_TARGET * 100
    power = vvcc * ivcc + vvio * ivio + vdvdd * idvdd
    out["pq_mw"] = tail_mean(t, power, PQ_WINDOW) * 1e3
    out["ipd_ma"] = tail_mean(t, ipd, PQ_WINDOW) * 1e3
    out["rfout_dc_ua"] = abs(tail_mean(t, vrfout, PQ_WINDOW)) / R_LOAD * 1e6
    peaks = {}
    for run in ("a", "b"):
        path = folder / f"wake_{run}.txt"
        data = read(path)
        t_r, i_r = need(data, "time", "iarr", path=path)
        # over the main run's settled current; the run must itself have settled to it by its end
        peaks[f"peak_{run}"] = settled_peak_ratio(t_r, i_r, t_r[0], iq)
    out.update(peaks)
    out["peak_ratio"] = worst(peaks)[1]
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wake_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
