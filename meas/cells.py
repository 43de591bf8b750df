#==============================================================================
# cells.py           Cell currents from operating points
#==============================================================================
"""Cell-current measurements from operating points: hot-cell deviation, nodeset agreement, mismatch.

Each op file is what ngspice's wrdata writes after an op: one row, vectors ic0..ic7 (A, collector
current of each cell, positive into the collector) and where needed vbe<k> (V).
"""

import numpy as np

from . import MeasureError
from .wrdata import finite, need

CELLS = 8


def op_value(columns, name, path="the op file"):
    """The single value of vector name in an op file."""
    (values,) = need(columns, name, path=path)
    values = np.atleast_1d(values)
    if len(values) != 1 or np.iscomplexobj(values):
        raise MeasureError(f"{path}: {name} has {len(values)} values; an op has one real value")
    return finite(values[0], f"{path}: {name}")


def cell_currents(columns, path="the op file"):
    """ic0..ic7 as an array (A); each must be positive."""
    ic = np.array([op_value(columns, f"ic{k}", path) for k in range(CELLS)])
    for k, value in enumerate(ic):
        if not value > 0:
            raise MeasureError(f"{path}: ic{k} = {value:.6g} A is not positive (cell off, or probe sign)")
    return ic


def hot_cell(cold, hot, cell, vbe_cold, vbe_hot, dtemp=10.0):
    """ic_dev_pct: |Ic(hot cell) - median(others)| / median(others) x 100 in the hot run;
    vbe_shift_mv_per_k: (Vbe of the hot cell, hot run - cold run) / dtemp in mV/K, signed."""
    hot = np.asarray(hot, dtype=float)
    if not 0 <= cell < len(hot):
        raise MeasureError(f"hot cell {cell} is not one of 0..{len(hot) - 1}")
    if not dtemp > 0:
        raise MeasureError(f"temperature offset {dtemp} K is not positive")
    others = np.median(np.delete(hot, cell))
    return {
        "ic_dev_pct": abs(hot[cell] - others) / others * 100,
        "vbe_shift_mv_per_k": (vbe_hot - vbe_cold) / dtemp * 1e3,
    }


def nodeset_delta(a, b):
    """iq_delta_pct: max over cells |a_k - b_k| / mean(a_k, b_k) x 100."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if a.shape != b.shape:
        raise MeasureError(f"{len(a)} and {len(b)} cell currents")
    return {"iq_delta_pct": float(np.max(np.abs(a - b) / ((a + b) / 2)) * 100)}


def mismatch(ic):
    """ic_sigma_pct: sample standard deviation (n - 1) of the cell currents over their mean x 100;
    ic_mean_ma: their mean in mA."""
    ic = np.asarray(ic, dtype=float)
    if len(ic) < 2:
        raise MeasureError("fewer than two cell currents")
    mean = np.mean(ic)
    return {"ic_sigma_pct": float(np.std(ic, ddof=1) / mean * 100), "ic_mean_ma": float(mean * 1e3)}
