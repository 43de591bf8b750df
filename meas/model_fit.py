#==============================================================================
# model_fit.py    Fits and P1dB for the real-number model
#==============================================================================
"""Rapp and wake-up fits, the model's parameter file, and P1dB of a swept model run."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError
from .rf import first_crossing, lerp

KNEES = np.exp(np.linspace(math.log(0.3), math.log(12.0), 121))
SAT_SPAN = (0.3, 30.0)      # saturation searched from 0.3 to 30 times the largest output
MIN_POINTS = 4


#------------------------------------------------------------------------------
# Nelder-Mead search
#------------------------------------------------------------------------------

def minimize(cost, start, steps, iterations=2000, tol=1e-12):
    """Point near start where cost is least, by the Nelder-Mead simplex."""
    points = [np.array(start, dtype=float)]
    for i, step in enumerate(steps):
        point = np.array(start, dtype=float)
        point[i] += step
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) <= tol * (abs(values[0]) + tol):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = ((expanded, expanded_value) if expanded_value < value
                                      else (reflected, value))
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    return points[int(np.argmin(values))]


#------------------------------------------------------------------------------
# Rapp limiter
#------------------------------------------------------------------------------

def rapp(vin, gain, vsat, knee):
    """Output amplitude of a Rapp limiter: g v / (1 + (g v / vsat)^2p)^(1/2p)."""
    v = gain * np.asarray(vin, dtype=float)
    return v / (1.0 + (v / vsat) ** (2.0 * knee)) ** (1.0 / (2.0 * knee))


def _amplitudes(vin, vout, what):
    try:
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: the amplitudes are not numbers ({error})") from None
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise MeasureError(f"{what}: input and output must be two 1-D arrays of one length")
    if vin.size < MIN_POINTS:
        raise MeasureError(f"{what}: {vin.size} drive levels; at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError(f"{what}: an amplitude is not finite")
    if np.any(vin <= 0) or np.any(vout <= 0):
        raise MeasureError(f"{what}: an amplitude is not positive")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError(f"{what}: the drive levels do not rise")
    return vin, vout


def _rapp_error(vin, vout, gain, vsat, knee):
    return float(np.sum((20.0 * np.log10(rapp(vin, gain, vsat, knee) / vout)) ** 2))


def fit_rapp(vin, vout, what="stage"):
    """(gain, vsat, knee) of a Rapp limiter through the measured amplitudes.

    The gain is the lowest drive's (small-signal) ratio; vsat and knee minimize the squared error
    in dB over every level, by a grid and then a finer local search. The fit fails where the
    output shows no compression (the best saturation at the edge of the search).
    """
    vin, vout = _amplitudes(vin, vout, what)
    gain = float(vout[0] / vin[0])
    top = float(np.max(vout))
    sats = top * np.exp(np.linspace(math.log(SAT_SPAN[0]), math.log(SAT_SPAN[1]), 161))
    best = (math.inf, None, None)
    for knee in KNEES:
        for vsat in sats:
            error = _rapp_error(vin, vout, gain, vsat, knee)
            if error < best[0]:
                best = (error, vsat, knee)
    _, vsat, knee = best
    if vsat >= sats[-2]:
        raise MeasureError(f"{what}: no compression in the drive sweep (saturation beyond "
                           f"{SAT_SPAN[1]:g} times the largest output)")
    found = minimize(lambda x: _rapp_error(vin, vout, gain, math.exp(x[0]), math.exp(x[1])),
                     [math.log(vsat), math.log(knee)], [0.05, 0.05])
    vsat, knee = math.exp(found[0]), math.exp(found[1])
    return gain, float(vsat), float(knee)


def driver_terms(gain, vsat, knee, r=50.0):
    """Rapp of the whole driver (EMF in, output amplitude out) as the model's g0_db, psat_dbm,
    knee: transducer gain 20 log10(2 g), saturation power vsat^2 / 2r."""
    if not (gain > 0 and vsat > 0 and knee > 0):
        raise MeasureError(f"Rapp terms must be positive (gain {gain}, vsat {vsat}, knee {knee})")
    return {"g0_db": 20 * math.log10(2 * gain),
            "psat_dbm": 10 * math.log10(vsat ** 2 / (2 * r) / 1e-3),
            "knee": knee}


#------------------------------------------------------------------------------
# Wake-up, second order after a delay
#------------------------------------------------------------------------------

def step_response(t, delay, fn, zeta):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2) starting at delay (t in s)."""
    tau = np.clip(np.asarray(t, dtype=float) - delay, 0.0, None)
    wn = 2 * math.pi * fn
    if abs(zeta - 1.0) < 1e-6:
        y = 1 - np.exp(-wn * tau) * (1 + wn * tau)
    elif zeta < 1.0:
        wd = wn * math.sqrt(1 - zeta * zeta)
        y = 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta * zeta)
                                            * np.sin(wd * tau))
    else:
        root = math.sqrt(zeta * zeta - 1)
        s1, s2 = -wn * (zeta - root), -wn * (zeta + root)
        y = 1 - (s2 * np.exp(s1 * tau) - s1 * np.exp(s2 * tau)) / (s2 - s1)
    return np.where(tau > 0, y, 0.0)


def fit_wake(t, y, start):
    """(delay_s, fn_hz, zeta) of a delayed second-order step through y(t) after start.

    y is normalized by its final value (mean of the last 2 % of the record). The fit minimizes
    the squared error on a 1 ns grid by a coarse grid, then a finer local search.
    """
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"wake: the waveform is not numbers ({error})") from None
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise MeasureError("wake: time and current must be 1-D arrays of one length, 10 or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or np.any(np.diff(t) <= 0):
        raise MeasureError("wake: the waveform is not finite or its time does not rise")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"wake: the start {start:g} s lies outside the record")
    keep = t >= t[-1] - 0.02 * (t[-1] - start)
    final = float(np.mean(y[keep]))
    if not final > 0:
        raise MeasureError("wake: the final current is not positive")
    grid = np.arange(start, t[-1], 1e-9)
    norm = np.interp(grid, t, y) / final
    rel = grid - start

    def error(delay, fn, zeta):
        return float(np.sum((step_response(rel, delay, fn, zeta) - norm) ** 2))

    span = rel[-1]
    best = (math.inf, 0.0, 1.0, 1.0)
    for delay in np.linspace(0, 0.5 * span, 26):
        for fn in np.exp(np.linspace(math.log(0.2 / span), math.log(200 / span), 41)):
            for zeta in (0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.3, 1.8, 2.5):
                e = error(delay, fn, zeta)
                if e < best[0]:
                    best = (e, delay, fn, zeta)
    _, delay, fn, zeta = best
    found = minimize(lambda x: error(x[0] * span, math.exp(x[1]), math.exp(x[2])),
                     [delay / span, math.log(fn), math.log(zeta)], [0.02, 0.1, 0.1])
    delay, fn, zeta = found[0] * span, math.exp(found[1]), math.exp(found[2])
    return float(delay), float(fn), float(zeta)


#------------------------------------------------------------------------------
# P1dB of a swept model run
#------------------------------------------------------------------------------

def p1db(pin_dbm, pout_dbm):
    """Output power where the gain first falls 1 dB below the lowest drive's gain."""
    try:
        pin = np.asarray(pin_dbm, dtype=float)
        pout = np.asarray(pout_dbm, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"P1dB: the sweep is not numbers ({error})") from None
    if pin.ndim != 1 or pin.shape != pout.shape or pin.size < 3:
        raise MeasureError("P1dB: the sweep needs three or more points of input and output power")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasureError("P1dB: a power of the sweep is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("P1dB: the input power does not rise")
    gain = pout - pin
    k, frac = first_crossing(gain[0] - gain, 1.0, "model gain drop in dB (no 1 dB compression point)")
    return float(lerp(pout[k - 1], pout[k], frac))


def read_sweep(path):
    """(pin_dbm, pout_dbm) columns of the sweep driver's table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the model run?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            rows.append([float(w) for w in words[:2]])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {line}") from None
        if len(words) < 2:
            raise MeasureError(f"{path} line {number} has fewer than two columns")
    if not rows:
        raise MeasureError(f"{path}: no sweep rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

def write_params(path, values, heading):
    """name value lines, aligned, under '#' heading lines; every value must be finite."""
    lines = [f"# {line}" for line in heading]
    for name, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name:<15} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} of a parameter file; a garbled line or a name given twice fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path} line {number} garbled: {line}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a number: {line}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number} is not finite")
        if words[0] in values:
            raise MeasureError(f"{path} gives {words[0]} twice")
        values[words[0]] = value
    return values
