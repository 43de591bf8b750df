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
    assert "set num_threads=1" in text
    assert not any(line.lower().startswith(".param vdd") for line in text.splitlines())
