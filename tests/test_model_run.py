#==============================================================================
# test_model_run.py    Tests of the model bench's derivations
#==============================================================================
"""meas.model_run: cell and window parameters, kit thermal terms, coupling, the RF deck's edit."""

import math

import numpy as np
import pytest

from meas import MeasureError, model_run
from meas.testmode_run import BenchError

LIBRARY = """* HBT models
.subckt npn13G2 c b e bn
.param Nx=1 selft=1
+ cth = '1.60E-12*(Nx*0.25)**0.95'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
.ends npn13G2
"""


def operating_point(ib=4.5e-6):
    """An operating point as model_dc.sp writes it, with round numbers."""
    cold = {f"ic{k}": np.array([3.4e-3]) for k in range(8)}
    cold.update({f"ib{k}": np.array([ib]) for k in range(8)})
    cold.update({f"ve{k}": np.array([35.0 * (3.4e-3 + ib)]) for k in range(8)})
    cold.update({f"vbb{k}": np.array([0.96 - 1000.0 * ib]) for k in range(8)})
    cold.update({
        "vb": np.array([0.96]), "vcol": np.array([1.18]), "vvcc": np.array([1.2]),
        "vtaplo": np.array([1.2 - 0.125]), "viwin": np.array([1.2 - 0.21]),
        "rsu": np.array([50.0]),
        "icdc": np.array([1.7e-3]), "icdd": np.array([1.7e-3 * math.e]),
        "vbedc": np.array([0.84]), "vbedd": np.array([0.84 + 0.039]),
        "icda": np.array([1.7e-3]), "icdb": np.array([1.7e-3]),
        "vbeda": np.array([0.845]), "vbedb": np.array([0.835]),
        "vced": np.array([1.07]),
    })
    return cold


def test_cell_parameters_known_answers():
    values, ic, rs = model_run.cell_parameters(operating_point(), "cold.txt")
    assert values["re_ohm"] == pytest.approx(35.0)
    assert values["rb_ohm"] == pytest.approx(1000.0)
    assert values["beta"] == pytest.approx(3.4e-3 / 4.5e-6)
    assert values["nvt_mv"] == pytest.approx(39.0)
    assert values["dvbe_dt_mv_k"] == pytest.approx(-1.0)
    assert values["win_lo_ma"] == pytest.approx(2.5)
    assert values["win_hi_ma"] == pytest.approx(4.2)
    assert rs == pytest.approx(50.0)
    assert np.all(ic == pytest.approx(3.4e-3))


def test_cell_parameters_slope_sign_follows_the_hot_copy():
    cold = operating_point()
    cold["vbeda"], cold["vbedb"] = np.array([0.835]), np.array([0.845])
    values, _, _ = model_run.cell_parameters(cold, "cold.txt")
    assert values["dvbe_dt_mv_k"] == pytest.approx(1.0)


def test_cell_parameters_missing_or_bad_input():
    cold = operating_point()
    del cold["vtaplo"]
    with pytest.raises(MeasureError):
        model_run.cell_parameters(cold, "cold.txt")
    with pytest.raises(MeasureError):
        model_run.cell_parameters(operating_point(ib=-1e-6), "cold.txt")
    cold = operating_point()
    cold["vb"] = np.array([float("nan")])
    with pytest.raises(MeasureError):
        model_run.cell_parameters(cold, "cold.txt")


def test_kit_thermal_evaluates_the_library(tmp_path, monkeypatch):
    path = tmp_path / model_run.HBT_LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rth, cth = model_run.kit_thermal(4)
    assert rth == pytest.approx(3260.0)
    assert cth == pytest.approx(1.6e-12)
    rth8, _ = model_run.kit_thermal(8)
    assert rth8 == pytest.approx(3260.0 * 0.5 ** 0.9)


def test_kit_thermal_missing_or_strange_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError):
        model_run.kit_thermal()
    path = tmp_path / model_run.HBT_LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(LIBRARY.replace("(4/Nx)", "(4/area)"))
    with pytest.raises(BenchError):
        model_run.kit_thermal()
    path.write_text(LIBRARY.replace("+ rth", "+ rthx"))
    with pytest.raises(BenchError):
        model_run.kit_thermal()


def test_coupling_known_answer():
    resistance, tau = model_run.coupling(26.85, 72.0)
    assert resistance == pytest.approx(1 / (2 * math.pi * 148.0 * 72e-6), rel=1e-3)
    assert tau == pytest.approx((72e-6) ** 2 / (4 * 8.8e-5), rel=1e-3)
    hot, _ = model_run.coupling(85.0, 72.0)
    assert hot > resistance
    near, _ = model_run.coupling(26.85, 36.0)
    assert near == pytest.approx(2 * resistance, rel=1e-6)


def test_rf_bench_text_writes_the_array_input():
    text = model_run.rf_bench_text()
    assert "v(xdut.drv)" in text.split("wrdata tran.txt", 1)[1].splitlines()[0]
    assert "v(xdut.drv)" in text.split("wrdata coarse.txt", 1)[1].splitlines()[0]
    assert "set num_threads=1" in text
    assert not any(line.lower().startswith(".param vdd") for line in text.splitlines())


def test_sweep_points_keep_the_settled_pair_and_the_first_pass_outside_it():
    coarse = {"vsrc": np.array([0.01, 0.08, 0.1, 0.126, 0.158]), "vout": np.array([0.1, 0.7, 0.8, 0.9, 1.0]),
              "ic": np.ones((5, 8)) * np.array([[1], [2], [3], [4], [5]])}
    settled = {"vsrc": np.array([0.01, 0.095, 0.112]), "vout": np.array([0.1, 0.79, 0.85]),
               "ic": np.ones((3, 8)) * np.array([[1], [30], [40]])}
    vsrc, vout, idc = model_run.sweep_points(coarse, settled)
    assert list(vsrc) == [0.01, 0.08, 0.095, 0.112, 0.126, 0.158]      # 0.1 lies inside the pair
    assert list(vout) == [0.1, 0.7, 0.79, 0.85, 0.9, 1.0]
    assert list(idc) == [8, 16, 240, 320, 32, 40]
    low = dict(settled, vsrc=np.array([0.001, 0.005, 0.009]))
    with pytest.raises(MeasureError, match="not the lowest"):
        model_run.sweep_points(coarse, low)


def rapp_drive(levels, periods, gain=8.0, vsat=1.5, knee=2.0):
    """Stepped-drive columns (tests/test_rf.py's drive) whose output amplitude on each plateau is
    a Rapp limiter's of the EMF, the array's input written at half the output."""
    from test_rf import drive
    columns = drive(levels, out=lambda vs: vs, periods=periods)
    amp = columns["v(amp)"]
    columns["v(rfout)"] = columns["v(src)"] * gain / (1 + (gain * amp / vsat) ** (2 * knee)) ** (1 / (2 * knee))
    columns["v(xdut.drv)"] = columns["v(rfout)"] / 2
    return columns


def test_rf_parameters_on_both_passes():
    # a Rapp limiter, sampled at the first pass's 2 dB steps and at a settled pair around P1dB
    coarse = rapp_drive([0.01] + list(0.0998 * 10 ** (np.arange(7) / 10)), 24)
    settled = rapp_drive([0.01, 0.155, 0.175], 96)       # 1 dB at 0.164 V
    values, transistor, steps = model_run.rf_parameters(coarse, settled, ("coarse.txt", "tran.txt"))
    from meas import rf
    assert transistor == rf.at_p1db(rf.drive_steps(settled, currents=("ic",), rail=True))["p1db_dbm"]
    assert values["g0_db"] == pytest.approx(20 * math.log10(2 * 8.0), abs=0.01)
    assert values["knee"] == pytest.approx(2.0, rel=0.02)
    assert values["psat_dbm"] == pytest.approx(10 * math.log10(1.5 ** 2 / 100 / 1e-3), abs=0.05)
    with pytest.raises(MeasureError, match=r"8 plateaus of v\(amp\), 3 expected"):
        model_run.rf_parameters(coarse, coarse, ("coarse.txt", "tran.txt"))
    with pytest.raises(MeasureError, match="too short to show settling"):
        model_run.rf_parameters(coarse, rapp_drive([0.01, 0.155, 0.175], 40), ("coarse.txt", "tran.txt"))
