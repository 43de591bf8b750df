#==============================================================================
# test_model_fit.py    Tests of the model's fits and P1dB
#==============================================================================
"""Tests of meas.model_fit: known answers, missing or garbled input."""

import math

import numpy as np
import pytest

from meas import MeasureError, model_fit

ROOT_CASES = "tests/cases"


def rapp_p1db_dbm(gain, vsat, knee):
    """Output P1dB of one Rapp limiter into 50 ohm, by its closed form."""
    x = (10 ** (knee / 10) - 1) ** (1 / (2 * knee))
    vout = vsat * x * 10 ** (-1 / 20)
    return 10 * math.log10(vout ** 2 / 100 / 1e-3)


#------------------------------------------------------------------------------
# Rapp fit
#------------------------------------------------------------------------------

def test_fit_rapp_recovers_known_limiter():
    vin = 0.01 * 10 ** (np.arange(14) * 1.5 / 20)
    vout = model_fit.rapp(vin, 3.0, 0.8, 2.0)
    gain, vsat, knee = model_fit.fit_rapp(vin, vout)
    assert gain == pytest.approx(3.0, rel=1e-6)
    assert vsat == pytest.approx(0.8, rel=0.01)
    assert knee == pytest.approx(2.0, rel=0.02)


def test_fit_rapp_soft_and_hard_knees_differ():
    vin = 1e-4 * 10 ** (np.arange(20) * 3 / 20)
    soft = model_fit.fit_rapp(vin, model_fit.rapp(vin, 2.0, 0.1, 0.8))
    hard = model_fit.fit_rapp(vin, model_fit.rapp(vin, 2.0, 0.1, 4.0))
    assert soft[2] == pytest.approx(0.8, rel=0.02)
    assert hard[2] == pytest.approx(4.0, rel=0.05)


def test_fit_rapp_fails_without_compression():
    vin = 0.01 * 10 ** (np.arange(8) * 1.5 / 20)
    with pytest.raises(MeasureError, match="no compression"):
        model_fit.fit_rapp(vin, 5.0 * vin)


@pytest.mark.parametrize("vin, vout", [
    ([0.1, 0.2, 0.3], [0.3, 0.6, 0.8]),                       # too few levels
    ([0.1, 0.3, 0.2, 0.4], [0.3, 0.8, 0.6, 0.9]),             # not rising
    ([0.1, 0.2, 0.3, 0.4], [0.3, -0.6, 0.8, 0.9]),            # negative output
    ([0.1, 0.2, 0.3, 0.4], [0.3, float("nan"), 0.8, 0.9]),    # not finite
    ([0.1, 0.2, 0.3, 0.4], [0.3, 0.6, 0.8]),                  # lengths differ
    (["a", 0.2, 0.3, 0.4], [0.3, 0.6, 0.8, 0.9]),             # not numbers
])
def test_fit_rapp_rejects_garbled_input(vin, vout):
    with pytest.raises(MeasureError):
        model_fit.fit_rapp(vin, vout)


def test_driver_terms_known_answer():
    terms = model_fit.driver_terms(5.0, 1.0, 1.5)
    assert terms["g0_db"] == pytest.approx(20.0)
    assert terms["psat_dbm"] == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        model_fit.driver_terms(5.0, -1.0, 1.5)


#------------------------------------------------------------------------------
# P1dB
#------------------------------------------------------------------------------

def test_p1db_of_a_rapp_sweep_matches_its_closed_form():
    pin = np.arange(-36.0, -2.0, 0.1)
    vin = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    vout = model_fit.rapp(vin, 6.0, 0.9, 1.5)
    pout = 10 * np.log10(vout ** 2 / 100 / 1e-3)
    assert model_fit.p1db(pin, pout) == pytest.approx(rapp_p1db_dbm(6.0, 0.9, 1.5), abs=0.02)


def test_p1db_follows_saturation():
    pin = np.arange(-36.0, -2.0, 0.1)
    vin = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    low = model_fit.p1db(pin, 10 * np.log10(model_fit.rapp(vin, 6.0, 0.45, 1.5) ** 2 / 0.1))
    high = model_fit.p1db(pin, 10 * np.log10(model_fit.rapp(vin, 6.0, 0.9, 1.5) ** 2 / 0.1))
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_p1db_fails_without_compression_or_on_garbled_sweep():
    pin = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasureError):
        model_fit.p1db(pin, pin + 20.0)
    with pytest.raises(MeasureError):
        model_fit.p1db(pin[::-1], pin + 20.0)
    with pytest.raises(MeasureError):
        model_fit.p1db([1.0, 2.0], [3.0, 4.0])


def test_read_sweep_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_sweep(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("# pin pout\n-30 -10\n-29 x\n")
    with pytest.raises(MeasureError):
        model_fit.read_sweep(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# pin pout\n")
    with pytest.raises(MeasureError):
        model_fit.read_sweep(empty)


#------------------------------------------------------------------------------
# Wake-up fit
#------------------------------------------------------------------------------

def test_fit_wake_recovers_known_step():
    t = np.arange(0, 3e-6, 2e-9)
    start = 0.5e-6
    y = 27e-3 * model_fit.step_response(t - start, 0.3e-6, 3e6, 0.7)
    found = model_fit.fit_wake(t, y, start)
    assert found[0] == pytest.approx(0.3e-6, abs=10e-9)
    assert found[1] == pytest.approx(3e6, rel=0.05)
    assert found[2] == pytest.approx(0.7, rel=0.05)


def test_fit_wake_follows_an_overdamped_step():
    t = np.arange(0, 3e-6, 2e-9)
    start = 0.5e-6
    y = model_fit.step_response(t - start, 0.1e-6, 6e6, 2.0)
    found = model_fit.fit_wake(t, y, start)
    assert np.max(np.abs(model_fit.step_response(t - start, *found) - y)) < 0.01
    slow = model_fit.fit_wake(t, model_fit.step_response(t - start, 0.1e-6, 3e6, 2.0), start)
    assert slow[1] / slow[2] == pytest.approx(found[1] / found[2] / 2, rel=0.1)


def test_fit_wake_rejects_garbled_input():
    t = np.arange(0, 3e-6, 2e-9)
    with pytest.raises(MeasureError):
        model_fit.fit_wake(t, np.zeros_like(t), 0.5e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_wake(t, np.ones_like(t), 5e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_wake(t[::-1], np.ones_like(t), 0.5e-6)


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

def test_params_round_trip_and_garbled(tmp_path):
    path = tmp_path / "p.txt"
    model_fit.write_params(path, {"pd_gain": 3.25, "wake_zeta": 0.8}, ["heading"])
    assert model_fit.read_params(path) == {"pd_gain": 3.25, "wake_zeta": 0.8}
    with pytest.raises(MeasureError):
        model_fit.write_params(path, {"pd_gain": float("nan")}, [])
    for text in ("pd_gain 3 4\n", "pd_gain x\n", "pd_gain 1\npd_gain 2\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            model_fit.read_params(path)
    with pytest.raises(MeasureError):
        model_fit.read_params(tmp_path / "none.txt")
