#==============================================================================
# test_plots.py    Tests of the plots' model-sweep reader
#==============================================================================
"""The model's pin_dbm and pout_dbm columns; a missing or garbled file fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from meas import MeasureError  # noqa: E402
from plots import read_model  # noqa: E402


def test_columns_read_in_order(tmp_path):
    sweep = tmp_path / "model.txt"
    sweep.write_text("# model sweep at tt\npin_dbm pout_dbm\n-20 3.0\n-10 12.5\n")
    pin, pout = read_model(sweep)
    assert list(pin) == [-20.0, -10.0] and list(pout) == [3.0, 12.5]


def test_model_bench_sweep_read(tmp_path):
    sweep = tmp_path / "model_sweep.txt"
    sweep.write_text("# pin_dbm pout_dbm iq_ma\n-36.0 -12.99 27.0\n-35.9 -12.89 27.1\n")
    pin, pout = read_model(sweep)
    assert list(pin) == [-36.0, -35.9] and list(pout) == [-12.99, -12.89]


@pytest.mark.parametrize("text", ["-20 3.0\n-10\n", "-20 3.0 27\n-10 12.5\n", "-20 3.0\n-10 x\n", "-10 3.0\n-20 12.5\n", "-20 3.0\n", ""])
def test_garbled_sweep_fails(tmp_path, text):
    sweep = tmp_path / "model.txt"
    sweep.write_text(text)
    with pytest.raises(MeasureError):
        read_model(sweep)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_model(tmp_path / "none.txt")
