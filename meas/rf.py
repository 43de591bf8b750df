#==============================================================================
# rf.py    S-parameters, mu, compression and intercept
#==============================================================================
"""RF measurements: S-parameter figures, single-bin DFT, stepped-drive compression, two-tone OIP3.

Powers are in dBm, gains in dB, voltages as amplitudes (peak). Every function raises MeasureError
where the data cannot give the figure; none returns a default in its place.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .wrdata import finite, need

CELLS = 8                   # cells in the array: ib0..ib7, ic0..ic7
PLATEAU_TOL = 1e-3          # a plateau stays within 0.1% of its level
PLATEAU_PERIODS = 20        # shorter plateaus are ramps or starts, not drive steps
SAMPLES_PER_CYCLE = 8       # least samples per cycle of the highest frequency measured
FREQ_TOL = 1e-3             # a sweep point or an integer cycle count within 0.1%
SRC_TOL = 0.01              # the EMF's measured amplitude within 1% of the plateau's v(amp)
WINDOW_PERIODS = 20         # figures from the last half of a plateau, at most its last 20 periods
SETTLE_WINDOWS = 3          # a plateau has settled where its last three windows agree:
SETTLE_DB = 0.003           #   gain within 0.003 dB
SETTLE_CURRENT = 0.001      #   each cell's mean current within 0.1% of the cells' mean


# ---- small helpers ----------------------------------------------------------------------------

def dbm(watts, what="a power"):
    """Watts to dBm; a power that is not positive has no dBm figure."""
    watts = float(watts)
    if not watts > 0 or not math.isfinite(watts):
        raise MeasureError(f"{what} is {watts} W: no dBm figure")
    return 10 * math.log10(watts / 1e-3)


def db20(magnitude, what="a magnitude"):
    """20 log10 of a magnitude that must be positive and finite."""
    magnitude = float(magnitude)
    if not magnitude > 0 or not math.isfinite(magnitude):
        raise MeasureError(f"{what} is {magnitude}: no dB figure")
    return 20 * math.log10(magnitude)


def uniform_step(t, what="time"):
    """The step of a uniform, rising time column (as ngspice's linearize writes it)."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise MeasureError(f"{what} has fewer than three points")
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-2 * step:
        raise MeasureError(f"{what} is not uniform (was linearize run before wrdata, or are rows missing?)")
    return step


def lerp(a, b, frac):
    """a + frac (b - a), on scalars or arrays."""
    return a + frac * (b - a)


# ---- single-bin DFT ---------------------------------------------------------------------------

def window_mean(t, x, t0, t1, freq=0.0):
    """(1/T) * integral over [t0, t1] of x(t) exp(-j 2 pi freq t) dt: trapezoids on the samples,
    the ends linearly interpolated. On a uniform grid whose window spans an integer number of
    cycles and starts on a sample, this is the plain DFT bin (exact below the sample rate).
    freq 0 gives the time average."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not (t[0] - 1e-9 * (t1 - t0) <= t0 < t1 <= t[-1] + 1e-9 * (t1 - t0)):
        raise MeasureError(f"window {t0:.6g}..{t1:.6g} s lies outside the data {t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    if len(tt) < 3:
        raise MeasureError(f"window {t0:.6g}..{t1:.6g} s holds no sample")
    y = xx * np.exp(-2j * math.pi * freq * tt) if freq else xx
    return np.sum((y[1:] + y[:-1]) * np.diff(tt)) / 2 / (t1 - t0)


def phasor(t, x, freq, t0, t1):
    """Complex amplitude (peak) of the component of x at freq over [t0, t1]."""
    if not freq > 0:
        raise MeasureError(f"frequency {freq} is not positive")
    return 2 * window_mean(t, x, t0, t1, freq)


def check_sampling(step, freq, what):
    if step * freq > 1 / SAMPLES_PER_CYCLE:
        raise MeasureError(f"{what}: time step {step:.4g} s gives fewer than {SAMPLES_PER_CYCLE} "
                           f"samples per cycle of {freq:.6g} Hz")


# ---- S-parameters -----------------------------------------------------------------------------

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|), Delta = det S.
    mu > 1 at a frequency means unconditionally stable there."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / denominator


def point_at(freq, f0, what="the sweep"):
    """Index of the sweep point at f0 (within 0.1%)."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[index] - f0) > FREQ_TOL * f0:
        raise MeasureError(f"{what} has no point within 0.1% of {f0:.6g} Hz "
                           f"(nearest {freq[index]:.6g} Hz)")
    return index


def sp_figures(columns, f0=2.45e9, fmin=None, fmax=None, path="sp.txt"):
    """gain_db, s11_db, s22_db at f0; mu_min and mu_f_ghz over the sweep, from wrdata columns
    frequency, s_1_1, s_1_2, s_2_1, s_2_2 (complex). fmin/fmax: the sweep must reach them."""
    freq, s11, s12, s21, s22 = need(columns, "frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2", path=path)
    for name, s in (("s_1_1", s11), ("s_1_2", s12), ("s_2_1", s21), ("s_2_2", s22)):
        if not np.iscomplexobj(s):
            raise MeasureError(f"{path}: {name} is not complex (one column where two are needed)")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{path}: the frequencies are not a rising sweep above 0 Hz")
    if fmin is not None and freq[0] > fmin * (1 + FREQ_TOL):
        raise MeasureError(f"{path}: the sweep starts at {freq[0]:.6g} Hz, above {fmin:.6g} Hz")
    if fmax is not None and freq[-1] < fmax * (1 - FREQ_TOL):
        raise MeasureError(f"{path}: the sweep ends at {freq[-1]:.6g} Hz, below {fmax:.6g} Hz")
    k = point_at(freq, f0, path)
    mu = mu_factor(s11, s12, s21, s22)
    if not np.all(np.isfinite(mu)):
        bad = freq[~np.isfinite(mu)][0]
        raise MeasureError(f"{path}: mu is not finite at {bad:.6g} Hz")
    least = int(np.argmin(mu))
    return {
        "gain_db": db20(abs(s21[k]), f"|S21| at {freq[k]:.6g} Hz"),
        "mu_min": float(mu[least]),
        "mu_f_ghz": float(freq[least] / 1e9),
        "s11_db": db20(abs(s11[k]), f"|S11| at {freq[k]:.6g} Hz"),
        "s22_db": db20(abs(s22[k]), f"|S22| at {freq[k]:.6g} Hz"),
    }


# ---- stepped drive ----------------------------------------------------------------------------

def plateaus(t, level, f0, tol=PLATEAU_TOL, min_periods=PLATEAU_PERIODS):
    """[(i0, i1, level)] for each run of samples i0..i1 where level stays within tol of a constant
    (relative), lasting at least min_periods periods of f0 and at a positive level. Raises where
    the data ends inside a run too short to be a plateau but longer than a period (a cut run)."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    found, start, n = [], 0, len(level)
    while start < n:
        ref = level[start]
        away = np.abs(level[start:] - ref) > tol * abs(ref)
        end = start + int(np.argmax(away)) - 1 if np.any(away) else n - 1
        duration = t[end] - t[start]
        if duration >= min_periods / f0 and ref > 0:
            found.append((start, end, float(np.median(level[start:end + 1]))))
        elif end == n - 1 and 1 / f0 <= duration and ref > 0:
            raise MeasureError(f"the data ends {duration:.4g} s into a plateau at {ref:.6g} V: "
                               f"cut short (fewer than {min_periods} periods)")
        start = end + 1
    return found


def measure_window(t, src, out, currents, f0, t0, t1):
    """|EMF| and |output| at f0 and each current's mean over [t0, t1]."""
    return (abs(phasor(t, src, f0, t0, t1)), abs(phasor(t, out, f0, t0, t1)),
            [window_mean(t, x, t0, t1).real for x in currents])


def drive_steps(columns, f0=2.45e9, r=50.0, currents=(), rail=False, plateau_count=None,
                path="tran.txt", vce=False):
    """Per plateau of v(amp), measured over its last half, at most WINDOW_PERIODS periods (ending
    one sample before the plateau's last), cut to whole periods of f0:
    {"pavail_dbm", "pout_dbm", "gain_db", "vsrc" (v(amp)), "vout"} as arrays over the plateaus, plus a
    (plateaus x 8) array for each current name in currents ("ib", "ic"), "vcc" if rail,
    "vce_peak" (the highest of vce0..vce7 in the window) if vce, "periods" (each plateau's
    length in periods of f0), and the settling of each plateau over its last SETTLE_WINDOWS
    windows of WINDOW_PERIODS: "settle_db" (spread of the gain) and "settle_current" (largest
    spread of a cell's mean current over the cells' mean magnitude), nan where the plateau is
    too short to hold them."""
    t, amp, src, out = need(columns, "time", "v(amp)", "v(src)", "v(rfout)", path=path)
    names = [f"{kind}{k}" for kind in currents for k in range(CELLS)]
    extra = need(columns, *names, *(["v(vcc)"] if rail else []), path=path)
    vces = need(columns, *(f"vce{k}" for k in range(CELLS)), path=path) if vce else []
    if not r > 0:
        raise MeasureError(f"resistance {r} is not positive")
    step = uniform_step(t, f"{path}: time")
    check_sampling(step, f0, path)
    found = plateaus(t, amp, f0)
    if len(found) < 2:
        raise MeasureError(f"{path}: {len(found)} plateau(s) of v(amp) lasting {PLATEAU_PERIODS} "
                           "periods; at least two are needed")
    if plateau_count is not None and len(found) != plateau_count:
        raise MeasureError(f"{path}: {len(found)} plateaus of v(amp), {plateau_count} expected")
    levels = np.array([lev for _, _, lev in found])
    if np.any(np.diff(levels) <= 0):
        raise MeasureError(f"{path}: the plateaus of v(amp) do not rise ({levels})")
    cell_currents = extra[:len(names)]
    rows, settle = [], []
    for i0, i1, lev in found:
        t_end = t[i1 - 1]     # not the last sample: linearize may place one past the run's end
        span = t_end - t[i0]
        periods = min(math.floor(span / 2 * f0 + 1e-6), WINDOW_PERIODS)
        t0 = t_end - periods / f0
        vs, vo, means = measure_window(t, src, out, extra, f0, t0, t_end)
        if abs(vs - lev) > SRC_TOL * lev:
            raise MeasureError(f"{path}: at the plateau v(amp) = {lev:.6g} V the EMF v(src) has "
                               f"{vs:.6g} V at {f0:.6g} Hz (is v(src) the source's EMF?)")
        # Linearize interpolates between timepoints that lie off its grid, which loses 0.2 to
        # 0.5 % of the fundamental; the loss is the same on every node, so the output is scaled
        # by the EMF's known amplitude (v(amp)) over its measured one.
        vo *= lev / vs
        pavail = dbm(lev ** 2 / (8 * r), f"available power at v(amp) = {lev:.6g} V")
        pout = dbm(vo ** 2 / (2 * r), f"{path}: output power at v(amp) = {lev:.6g} V")
        inside = (t >= t0) & (t <= t_end)
        peak = max(float(np.max(x[inside])) for x in vces) if vces else None
        rows.append((pavail, pout, pout - pavail, lev, vo, means, peak))

        # settling: the last SETTLE_WINDOWS whole windows of WINDOW_PERIODS
        spread_db = spread_current = math.nan
        if span * f0 >= SETTLE_WINDOWS * WINDOW_PERIODS - 1e-6:
            gains, cells = [], []
            for j in range(SETTLE_WINDOWS):
                t1 = t_end - j * WINDOW_PERIODS / f0
                vs_j, vo_j, means_j = measure_window(t, src, out, cell_currents, f0,
                                                      t1 - WINDOW_PERIODS / f0, t1)
                gains.append(db20(vo_j / vs_j, f"{path}: gain at v(amp) = {lev:.6g} V"))
                cells.append(means_j)
            spread_db = float(np.ptp(gains))
            if cell_currents:
                cells = np.array(cells)
                scale = np.mean(np.abs(cells))
                spread_current = float(np.max(np.ptp(cells, axis=0)) / scale) if scale > 0 else math.nan
        settle.append((spread_db, spread_current))
    steps = {
        "pavail_dbm": np.array([row[0] for row in rows]),
        "pout_dbm": np.array([row[1] for row in rows]),
        "gain_db": np.array([row[2] for row in rows]),
        "vsrc": np.array([row[3] for row in rows]),
        "vout": np.array([row[4] for row in rows]),
        "periods": np.array([(t[i1] - t[i0]) * f0 for i0, i1, _ in found]),
        "settle_db": np.array([row[0] for row in settle]),
        "settle_current": np.array([row[1] for row in settle]),
    }
    means = np.array([row[5] for row in rows]).reshape(len(rows), -1)
    if vce:
        steps["vce_peak"] = np.array([row[6] for row in rows])
    for j, kind in enumerate(currents):
        steps[kind] = means[:, j * CELLS:(j + 1) * CELLS]
    if rail:
        steps["vcc"] = means[:, -1]
    return steps


def check_settled(steps, indices, what):
    """Raise where a plateau in indices is too short to show settling, or where its gain or a
    cell's current moved more than SETTLE_DB or SETTLE_CURRENT over its last SETTLE_WINDOWS windows."""
    need_periods = SETTLE_WINDOWS * WINDOW_PERIODS
    for j in indices:
        spread_db, spread_current = steps["settle_db"][j], steps["settle_current"][j]
        if steps["periods"][j] < need_periods:
            raise MeasureError(f"{what} lies on plateau {j}, which lasts {steps['periods'][j]:.4g} periods: "
                               f"too short to show settling ({need_periods} needed)")
        if not spread_db <= SETTLE_DB:
            raise MeasureError(f"plateau {j} around {what} has not settled: its gain moves {spread_db:.3g} dB "
                               f"over its last {need_periods} periods (at most {SETTLE_DB:g})")
        if not spread_current <= SETTLE_CURRENT:
            raise MeasureError(f"plateau {j} around {what} has not settled: a cell's current moves "
                               f"{spread_current * 100:.3g} % over its last {need_periods} periods "
                               f"(at most {SETTLE_CURRENT * 100:g} %)")


def first_crossing(values, target, what):
    """(k, frac): the first k >= 1 with values[k-1] <= target <= values[k]; frac places target
    between them (0 at k-1, 1 at k)."""
    values = np.asarray(values, dtype=float)
    for k in range(1, len(values)):
        low, high = values[k - 1], values[k]
        if low <= target <= high:
            return k, (target - low) / (high - low) if high != low else 0.0
    raise MeasureError(f"{what}: {target:g} is not bracketed by two plateaus "
                       f"(values {np.array2string(values, precision=3)})")


def at_6dbm(steps, target=6.0, settled=False):
    """gain_drop_db (small-signal gain, from the lowest plateau, less the gain at Pout = target),
    ib_min_ua (least of the eight cells' mean base currents there) and pout_max_dbm. With settled,
    the two plateaus around the target must have settled (check_settled)."""
    pout, gain = steps["pout_dbm"], steps["gain_db"]
    k, frac = first_crossing(pout, target, "Pout in dBm")
    if settled:
        check_settled(steps, (k - 1, k), f"Pout = {target:g} dBm")
    ib = lerp(steps["ib"][k - 1], steps["ib"][k], frac)
    return {
        "gain_drop_db": finite(gain[0] - lerp(gain[k - 1], gain[k], frac), "gain drop"),
        "ib_min_ua": finite(np.min(ib) * 1e6, "least base current"),
        "pout_max_dbm": float(np.max(pout)),
    }


def at_p1db(steps, settled=False):
    """p1db_dbm (Pout where the gain first falls 1 dB below the lowest plateau's), gain_ss_db,
    eff_pct = Pout / (v(vcc) x sum of mean ic) x 100 at that point, and vce_peak_v (the highest
    collector-emitter voltage of any cell) where steps hold it, each interpolated. With settled,
    the two plateaus around P1dB must have settled (check_settled)."""
    pout, gain = steps["pout_dbm"], steps["gain_db"]
    drop = gain[0] - gain
    k, frac = first_crossing(drop, 1.0, "gain drop in dB (no 1 dB compression point)")
    if settled:
        check_settled(steps, (k - 1, k), "P1dB")
    eff = []
    for j in (k - 1, k):
        pdc = steps["vcc"][j] * np.sum(steps["ic"][j])
        if not pdc > 0:
            raise MeasureError(f"collector DC power {pdc:.6g} W is not positive "
                               f"(v(vcc) {steps['vcc'][j]:.6g} V, sum ic {np.sum(steps['ic'][j]):.6g} A)")
        eff.append(1e-3 * 10 ** (pout[j] / 10) / pdc * 100)
    figures = {
        "p1db_dbm": finite(lerp(pout[k - 1], pout[k], frac), "P1dB"),
        "gain_ss_db": float(gain[0]),
        "eff_pct": finite(lerp(eff[0], eff[1], frac), "efficiency at P1dB"),
    }
    if "vce_peak" in steps:
        peak = steps["vce_peak"]
        figures["vce_peak_v"] = finite(lerp(peak[k - 1], peak[k], frac), "peak collector-emitter voltage at P1dB")
    return figures


# ---- two tones --------------------------------------------------------------------------------

def oip3(p_tone_dbm, p_im3_dbm):
    """Output third-order intercept from one tone's and one IM3 product's output power."""
    return p_tone_dbm + (p_tone_dbm - p_im3_dbm) / 2


def two_tone(columns, f1=2.44e9, f2=2.46e9, window=50e-9, r=50.0, path="tt.txt"):
    """oip3_dbm, p_tone_dbm (the weaker tone), p_im3_dbm (the stronger IM3 product) from
    v(rfout) over the last `window` seconds, which must hold whole cycles of every frequency."""
    t, out = need(columns, "time", "v(rfout)", path=path)
    if not (0 < f1 < f2) or not window > 0 or not r > 0:
        raise MeasureError(f"need 0 < f1 < f2, window > 0, r > 0 (f1 {f1}, f2 {f2}, "
                           f"window {window}, r {r})")
    freqs = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    if freqs["2f1-f2"] <= 0:
        raise MeasureError(f"2f1-f2 = {freqs['2f1-f2']:.6g} Hz is not positive")
    for name, freq in freqs.items():
        cycles = freq * window
        if abs(cycles - round(cycles)) > FREQ_TOL:
            raise MeasureError(f"window {window:.6g} s holds {cycles:.6g} cycles of {name} "
                               f"({freq:.6g} Hz), not a whole number")
    step = uniform_step(t, f"{path}: time")
    check_sampling(step, max(freqs.values()), path)
    t_end = t[-1]
    if t_end - window < t[0] - 1e-3 * step:
        raise MeasureError(f"{path}: {t_end - t[0]:.6g} s of data, shorter than the window {window:.6g} s")
    power = {name: dbm(abs(phasor(t, out, freq, t_end - window, t_end)) ** 2 / (2 * r),
                       f"{path}: output at {name}")
             for name, freq in freqs.items()}
    tone = min(power["f1"], power["f2"])
    im3 = max(power["2f1-f2"], power["2f2-f1"])
    return {"oip3_dbm": oip3(tone, im3), "p_tone_dbm": tone, "p_im3_dbm": im3}


# ---- post scripts -----------------------------------------------------------------------------

def run_folder():
    """The bench's run folder from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set (the bench's run folder)")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def post(name, measure):
    """Run measure() -> {figure: value}, print `figure = value` lines, or end with a one-line
    message on stderr and exit status 1 where it can't measure."""
    try:
        figures = measure()
        lines = [f"{key} = {finite(value, key):.6g}" for key, value in figures.items()]
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
