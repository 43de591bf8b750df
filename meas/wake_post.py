#==============================================================================
# wake_post.py    Figures of the wake bench
#==============================================================================
"""Figures of the wake benches (benches/wake.sp; with --late, benches/wake_order.sp) from their
wrdata files in $SIGNOFF_DIR, as the architecture, section 6, defines them. A missing or garbled
file or vector, or a record that does not settle, raises MeasureError and prints no figure."""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .settle import final_value, settle_time, settled_peak_ratio, worst
from .wrdata import need, read

I_TARGET = 26.9e-3  # eight cells at 3.36 mA
SUPPLY_GOOD = 0.95
IO_DOWN = 1 / 3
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


def first_crossing(t, v, share, what):
    """Time at which v first reaches share of its final value."""
    level = share * final_value(t, v)
    if level <= 0:
        raise MeasureError(f"{what} never rises")
    above = np.nonzero(v >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"{what} is not rising from zero in the record")
    return float(t[int(above[0])])


def off_peak(t, iarr, until):
    """Largest array current before the time `until` (the bias meant to be off)."""
    keep = t < until
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few samples while the bias is meant to be off")
    return float(np.max(iarr[keep]))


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
    records = {run: run_record(folder, run) for run in ("a", "b", "c")}
    peaks, off = {}, {"main": off_peak(t, iarr, t_en)}
    for run, record in records.items():
        t_r, i_r, ven_r, vcc_r, vio_r, *rest = record
        # over the main run's settled current; the run must itself have settled to it by its end
        peaks[f"peak_{run}"] = settled_peak_ratio(t_r, i_r, t_r[0], iq)
        if run == "b":
            off[run] = off_peak(t_r, i_r, first_crossing(t_r, vio_r, IO_DOWN, "vddio"))
        else:
            off[run] = off_peak(t_r, i_r, rising_edge(t_r, ven_r))
    out.update(peaks)
    out["peak_ratio"] = worst(peaks)[1]
    out.update(late_figures(folder, records))
    out["off_pct"] = worst(off)[1] / I_TARGET * 100
    return out


def run_record(folder, run):
    """time, iarr, ven, vvcc, vvio (and vdvdd but in run a) of wake_RUN.txt."""
    path = Path(folder) / f"wake_{run}.txt"
    names = ("time", "iarr", "ven", "vvcc", "vvio") + (("vdvdd",) if run != "a" else ())
    return need(read(path), *names, path=path)


def late_figures(folder, records=None):
    """late_settle_us and late_err_pct, the worse of runs b and c (records: those already read)."""
    late, error = {}, {}
    for run in ("b", "c"):
        t_r, i_r, _, vcc_r, vio_r, vdv_r = records[run] if records else run_record(folder, run)
        good = max(first_crossing(t_r, v, SUPPLY_GOOD, name)
                   for v, name in ((vcc_r, "vcc"), (vio_r, "vddio"), (vdv_r, "dvdd")))
        late[run] = settle_time(t_r, i_r, good) * 1e6
        end = final_value(t_r, i_r)
        error[run] = abs(end - I_TARGET) / I_TARGET * 100
    return {"late_settle_us": worst(late)[1], "late_err_pct": worst(error)[1]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wake_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    late_only = sys.argv[1:] == ["--late"]
    if sys.argv[1:] and not late_only:
        print(f"wake_post: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        return 2
    try:
        result = late_figures(folder) if late_only else figures(folder)
    except MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
