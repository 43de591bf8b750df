#==============================================================================
# test_model.py    Tests of the real-number model in Icarus
#==============================================================================
"""The model's sweep and cell currents against their equations solved here; bad parameter files."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "model_params_hand.txt"
SOURCES = [ROOT / "model" / "leybal_model.sv", ROOT / "model" / "model_sweep.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def sweep_vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], check=True)
    return vvp


def run(vvp, params, folder):
    sweep, cells = folder / "sweep.txt", folder / "cells.txt"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+out={sweep}",
                           f"+cells={cells}"], capture_output=True, text=True, timeout=300)
    return done, sweep, cells


def cell_current(p, re, rise):
    """Ballast equation of one cell solved by bisection (A), rise in K above the ambient."""
    i0, nvt, slope = p["ic0_ma"] * 1e-3, p["nvt_mv"] * 1e-3, p["dvbe_dt_mv_k"] * 1e-3
    tj0 = p["rth_k_w"] * i0 * p["vce0_v"]

    def f(i):
        return (p["vbe0_v"] + nvt * math.log(i / 2 / i0) + slope * (rise - tj0)
                + i * (1 + 1 / p["beta"]) * re + i * p["rb_ohm"] / p["beta"] - p["vb_v"])

    low, high = 1e-7, 1.0
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if f(mid) < 0 else (low, mid)
    return low


def resting_currents(p, dtemp):
    """Eight cells at rest: each heated by itself and its neighbours, by fixed-point iteration."""
    rise = np.zeros(8)
    for _ in range(200):
        ic = np.array([cell_current(p, p["re_ohm"], dtemp[k] + rise[k]) for k in range(8)])
        power = ic * (p["vcol_v"] - ic * (1 + 1 / p["beta"]) * p["re_ohm"])
        left = np.concatenate(([0.0], power[:-1]))
        right = np.concatenate((power[1:], [0.0]))
        rise = power / 2 * p["rth_k_w"] + p["couple_k_w"] * (left + right)
    return ic


def test_cell_currents_solve_the_ballast_equation(sweep_vvp, tmp_path):
    done, _, cells = run(sweep_vvp, HAND, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = {line.split()[0]: np.array([float(w) for w in line.split()[1:]])
            for line in cells.read_text().splitlines()}
    p = model_fit.read_params(HAND)
    cold = resting_currents(p, np.zeros(8)) * 1e3
    hot = resting_currents(p, np.array([0, 0, 0, 10.0, 0, 0, 0, 0])) * 1e3
    assert rows["cold"] == pytest.approx(cold, rel=2e-3)
    assert rows["hot"] == pytest.approx(hot, rel=2e-3)
    assert rows["hot"][3] > rows["cold"][3]


def test_sweep_p1db_is_its_rapp_limiter(sweep_vvp, tmp_path):
    done, sweep, _ = run(sweep_vvp, HAND, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    pin, pout = model_fit.read_sweep(sweep)
    p = model_fit.read_params(HAND)
    vemf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    vsat = math.sqrt(100 * 1e-3 * 10 ** (p["psat_dbm"] / 10))
    vout = model_fit.rapp(vemf, 10 ** (p["g0_db"] / 20) / 2, vsat, p["knee"])
    expected = model_fit.p1db(pin, 10 * np.log10(vout ** 2 / 100 / 1e-3))
    assert model_fit.p1db(pin, pout) == pytest.approx(expected, abs=0.02)
    assert pout[0] - pin[0] == pytest.approx(p["g0_db"], abs=0.02)
    assert np.max(pout) == pytest.approx(p["psat_dbm"], abs=0.3)


@pytest.mark.parametrize("edit", ["missing_file", "missing_name", "garbled_value", "unknown_name"])
def test_bad_parameter_file_ends_the_run(sweep_vvp, tmp_path, edit):
    lines = HAND.read_text().splitlines()
    params = tmp_path / "params.txt"
    if edit == "missing_name":
        params.write_text("\n".join(l for l in lines if not l.startswith("beta")) + "\n")
    elif edit == "garbled_value":
        params.write_text("\n".join(l.replace("1060", "10x60") for l in lines) + "\n")
    elif edit == "unknown_name":
        params.write_text("\n".join(lines + ["r_e_ohm 35"]) + "\n")
    done, sweep, _ = run(sweep_vvp, params, tmp_path)
    assert done.returncode != 0
    assert "leybal_model" in done.stdout + done.stderr
