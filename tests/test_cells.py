#==============================================================================
# test_cells.py      Tests of the cell-current measurements
#==============================================================================
"""Tests of meas.cells and meas.cells_post: known answers, both orders, missing or bad input."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, cells, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_op(path, values, scale="vcc"):
    """An op file as wrdata writes it: the scale (the first vector of the plot), then the vectors."""
    names = [scale] + list(values)
    row = [1.2] + [values[name] for name in values]
    Path(path).write_text(" " + " ".join(f"{n:<15}" for n in names) + "\n"
                          + " " + " ".join(f"{v: .8e}" for v in row) + "\n")


def ops(currents, **more):
    values = {f"ic{k}": value for k, value in enumerate(currents)}
    values.update(more)
    return values


def post(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.cells_post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines())}


def fails(done, word=None):
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    if word:
        assert word in done.stderr


BASE = [1.0, 1.0, 1.0, 1.1, 0.9, 5.0, 0.1, 1.0]        # median of any seven of these is 1.0 mA


@pytest.mark.parametrize("cell", [3, 6])
@pytest.mark.parametrize("hot_ma", [2.0, 0.5])
def test_hot_cell_highest_and_lowest(cell, hot_ma):
    hot = np.array(BASE) * 1e-3
    others = np.delete(hot, cell)
    hot = np.insert(others, cell, hot_ma * 1e-3)
    got = cells.hot_cell(hot, hot, cell, 0.800, 0.785)
    assert got["ic_dev_pct"] == pytest.approx(abs(hot_ma - 1.0) * 100)    # 100% or 50%: not the mean
    assert got["vbe_shift_mv_per_k"] == pytest.approx(-1.5)
    assert cells.hot_cell(hot, hot, cell, 0.785, 0.800)["vbe_shift_mv_per_k"] == pytest.approx(1.5)


def test_nodeset_largest_difference_in_both_orders():
    a = np.full(8, 2e-3)
    b = a.copy()
    b[1], b[6] = 2.2e-3, 3e-3                     # 9.52% and 40% (over the mean of the two)
    assert cells.nodeset_delta(a, b)["iq_delta_pct"] == pytest.approx(1e-3 / 2.5e-3 * 100)
    assert cells.nodeset_delta(b, a)["iq_delta_pct"] == pytest.approx(40.0)
    assert cells.nodeset_delta(a[::-1], b[::-1])["iq_delta_pct"] == pytest.approx(40.0)
    b[6] = 4e-3                                   # a factor of 2: 2 / 3 of the mean
    assert cells.nodeset_delta(a, b)["iq_delta_pct"] == pytest.approx(200 / 3)
    assert cells.nodeset_delta(a, a)["iq_delta_pct"] == 0


def test_mismatch_sample_sigma():
    ic = np.array([1, 1, 1, 1, 1, 1, 1, 3]) * 1e-3
    got = cells.mismatch(ic)
    # mean 1.25 mA; squares 7 x 0.0625 + 3.0625 = 3.5; sigma (n-1) = sqrt(3.5 / 7) = 0.7071 mA
    assert got["ic_mean_ma"] == pytest.approx(1.25)
    assert got["ic_sigma_pct"] == pytest.approx(math.sqrt(0.5) / 1.25 * 100)
    assert cells.mismatch(ic[::-1]) == got
    assert cells.mismatch(2 * ic)["ic_sigma_pct"] == pytest.approx(got["ic_sigma_pct"])


def test_posts_known_answers(tmp_path):
    cold = ops([3.2e-3] * 8, vbe3=0.830)
    hot = ops([3.2e-3] * 3 + [6.4e-3] + [3.2e-3] * 4, vbe3=0.815)
    write_op(tmp_path / "cold.txt", cold)
    write_op(tmp_path / "hot.txt", hot)
    got = figures(post(tmp_path, "hotcell", "--hot", "3"))
    assert got == {"ic_dev_pct": pytest.approx(100.0), "vbe_shift_mv_per_k": pytest.approx(-1.5)}
    assert figures(post(tmp_path, "hotcell"))["ic_dev_pct"] == pytest.approx(100.0)   # default 3
    fails(post(tmp_path, "hotcell", "--hot", "5"), "vbe5")
    assert figures(post(tmp_path, "nodeset")) == {"iq_delta_pct": pytest.approx(200 / 3)}
    write_op(tmp_path / "op.txt", ops(np.array([1, 1, 1, 1, 1, 1, 1, 3]) * 1e-3))
    got = figures(post(tmp_path, "mismatch"))
    assert got["ic_sigma_pct"] == pytest.approx(math.sqrt(0.5) / 1.25 * 100, rel=1e-5)
    assert got["ic_mean_ma"] == pytest.approx(1.25)


def test_posts_on_ngspice_files(tmp_path):
    """meas_cells_*.txt: eight generic npn cells, cell 3 10 K hotter in the second op
    (deck meas_cells.cir)."""
    shutil.copy(CASES / "meas_cells_cold.txt", tmp_path / "cold.txt")
    shutil.copy(CASES / "meas_cells_hot.txt", tmp_path / "hot.txt")
    shutil.copy(CASES / "meas_cells_hot.txt", tmp_path / "op.txt")
    cold, hot = wrdata.read(tmp_path / "cold.txt"), wrdata.read(tmp_path / "hot.txt")
    ic3, ic0 = hot["ic3"][0], hot["ic0"][0]
    assert ic3 > ic0 > 0
    got = figures(post(tmp_path, "hotcell", "--hot", "3", "--dtemp", "10"))
    assert got["ic_dev_pct"] == pytest.approx((ic3 - ic0) / ic0 * 100, rel=1e-5)
    assert got["vbe_shift_mv_per_k"] == pytest.approx((hot["vbe3"][0] - cold["vbe3"][0]) * 100, rel=1e-5)
    assert -2.5 < got["vbe_shift_mv_per_k"] < -0.5
    got = figures(post(tmp_path, "nodeset"))
    assert got["iq_delta_pct"] == pytest.approx((ic3 - ic0) / ((ic3 + ic0) / 2) * 100, rel=1e-5)
    got = figures(post(tmp_path, "mismatch"))
    assert got["ic_mean_ma"] == pytest.approx((7 * ic0 + ic3) / 8 * 1e3, rel=1e-6)


def test_posts_fail_on_missing_or_bad_input(tmp_path):
    fails(post(tmp_path, "mismatch"), "op.txt")                        # no file
    fails(post(tmp_path, "nodeset"), "cold.txt")
    values = ops([1e-3] * 8)
    del values["ic5"]
    write_op(tmp_path / "op.txt", values)
    fails(post(tmp_path, "mismatch"), "ic5")                           # no ic5 column
    write_op(tmp_path / "op.txt", ops([1e-3] * 6 + [0.0, 1e-3]))
    fails(post(tmp_path, "mismatch"), "ic6")                           # a cell with no current
    write_op(tmp_path / "op.txt", ops([1e-3] * 7 + [-1e-3]))
    fails(post(tmp_path, "mismatch"), "ic7")                           # a current of the wrong sign
    write_op(tmp_path / "cold.txt", ops([1e-3] * 8, vbe3=0.8))
    write_op(tmp_path / "hot.txt", ops([1e-3] * 2 + [-1e-3] + [1e-3] * 5, vbe3=0.79))
    fails(post(tmp_path, "hotcell"), "ic2")
    text = (CASES / "meas_cells_hot.txt").read_text()
    (tmp_path / "op.txt").write_text(text + text.splitlines()[1] + "\n")
    fails(post(tmp_path, "mismatch"), "one real value")                # two rows: not an op
    (tmp_path / "op.txt").write_text(text.replace("e-03", "x-03", 1))
    fails(post(tmp_path, "mismatch"))                                  # garbled number
    done = subprocess.run([sys.executable, "-m", "meas.cells_post", "mismatch"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60,
                          env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    fails(done, "SIGNOFF_DIR")


def test_op_value_rejects_a_sweep():
    with pytest.raises(MeasureError, match="one real value"):
        cells.op_value({"ic0": np.array([1e-3, 2e-3])}, "ic0")
