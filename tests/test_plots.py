#==============================================================================
# test_plots.py    Tests of the plots' model-sweep reader
#==============================================================================
"""The model's pin_dbm and pout_dbm columns and rf_p1db's two passes; a missing or garbled file fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from meas import MeasureError  # noqa: E402
from plots import compression_records, read_model  # noqa: E402
from test_rf import drive, write_wrdata  # noqa: E402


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


def test_compression_records_read_both_passes(tmp_path):
    write_wrdata(tmp_path / "coarse.txt", drive([0.01, 0.1, 0.2, 0.4, 0.8]))
    write_wrdata(tmp_path / "tran.txt", drive([0.01, 0.45, 0.5], periods=64))
    coarse, settled = compression_records(tmp_path)
    assert list(coarse["vsrc"]) == pytest.approx([0.01, 0.1, 0.2, 0.4, 0.8])
    assert list(settled["vsrc"]) == pytest.approx([0.01, 0.45, 0.5])
    assert coarse["gain_db"][0] == pytest.approx(settled["gain_db"][0], abs=1e-9)


@pytest.mark.parametrize("name", ["coarse.txt", "tran.txt"])
def test_compression_records_missing_or_garbled_pass_fails(tmp_path, name):
    write_wrdata(tmp_path / "coarse.txt", drive([0.01, 0.1, 0.2]))
    write_wrdata(tmp_path / "tran.txt", drive([0.01, 0.45, 0.5], periods=64))
    (tmp_path / name).write_text("time v(amp)\n0 1\n")
    with pytest.raises(MeasureError):
        compression_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        compression_records(tmp_path)
