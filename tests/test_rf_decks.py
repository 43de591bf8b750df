#==============================================================================
# test_rf_decks.py    The RF decks' own placement, on a tanh stand-in
#==============================================================================
"""rf_p1db's first pass and rf_6dbm's AC estimate place the levels of the settled plateaus; here
the decks' control blocks run in ngspice around a tanh amplifier with a known answer."""

import math
import re
import shutil
import subprocess

import pytest

from meas import rf, wrdata
from test_rf import ROOT, solve, tanh_b1

K, VSAT = 20.0, 1.5                 # stand-in: vout = VSAT tanh(K v(rfin) / VSAT), rfin = EMF / 2
STAND_IN = f"""* tanh stand-in for the driver, 50 ohm in
RIN  rfin 0 50
BTOY rfout 0 v={VSAT}*tanh({K}*v(rfin)/{VSAT})
VCC  vcc 0 1.2
"""
NGSPICE = shutil.which("ngspice")


def deck(name, stand_in=STAND_IN):
    """The bench with the stand-in for mission.inc, and without the array's probes."""
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include mission.inc", stand_in)
    text = re.sub(r"(?m)^\.save .*\n(\+.*\n)*", "", text)
    text = re.sub(r"(?m)^\s*let (ic|ib|vce)\d=.*\n", "", text)
    text = re.sub(r"(?m)^(\s*wrdata \S+) .*$", r"\1 v(amp) v(src) v(rfout)", text)
    return text.replace(".option klu", "")


def run(tmp_path, text):
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def emf_at_drop(drop_db):
    """EMF (V) where the stand-in's gain has fallen drop_db below its small-signal gain."""
    x = solve(lambda x: -tanh_b1(x) / x, -10 ** (-drop_db / 20), 0.01, 5)
    return 2 * x * VSAT / K


@pytest.mark.skipif(NGSPICE is None, reason="needs ngspice")
def test_p1db_first_pass_places_the_second(tmp_path):
    log = run(tmp_path, deck("rf_p1db.sp"))
    found = re.search(r"places P1dB at (\S+) V of EMF; second pass at (\S+) and (\S+) V", log)
    assert found, log[-2000:]
    place, lo, hi = (float(x) for x in found.groups())
    assert 20 * math.log10(place / emf_at_drop(1.0)) == pytest.approx(0, abs=0.15)
    assert 20 * math.log10(place / lo) == pytest.approx(0.4, abs=1e-4)
    assert 20 * math.log10(hi / place) == pytest.approx(0.4, abs=1e-4)
    steps = rf.drive_steps(wrdata.read(tmp_path / "tran.txt"), plateau_count=3)
    assert steps["vsrc"][1:] == pytest.approx([lo, hi], rel=1e-4)
    assert steps["periods"] == pytest.approx([24, 400, 100], abs=1.01)
    coarse = rf.drive_steps(wrdata.read(tmp_path / "coarse.txt"), plateau_count=8)
    assert coarse["vsrc"][1] == pytest.approx(0.0998, rel=1e-6)
    # P1dB between the settled pair, against the stand-in's own (gain from the 0.01 V plateau)
    x0 = K * 0.005 / VSAT
    x1 = solve(lambda x: -tanh_b1(x) / x, -tanh_b1(x0) / x0 * 10 ** (-1 / 20), 0.01, 5)
    expect = 10 * math.log10((VSAT * tanh_b1(x1)) ** 2 / 100 / 1e-3)
    k, frac = rf.first_crossing(steps["gain_db"][0] - steps["gain_db"], 1.0, "drop")
    assert k == 2
    assert rf.lerp(steps["pout_dbm"][1], steps["pout_dbm"][2], frac) == pytest.approx(expect, abs=0.02)


@pytest.mark.skipif(NGSPICE is None, reason="needs ngspice")
def test_p1db_without_compression_runs_no_second_pass(tmp_path):
    linear = STAND_IN.replace(f"v={VSAT}*tanh({K}*v(rfin)/{VSAT})", f"v={K}*v(rfin)")
    log = run(tmp_path, deck("rf_p1db.sp", linear))
    assert "rf_p1db: no 1 dB compression in the first pass" in log
    assert (tmp_path / "coarse.txt").is_file() and not (tmp_path / "tran.txt").exists()


@pytest.mark.skipif(NGSPICE is None, reason="needs ngspice")
def test_6dbm_levels_from_the_small_signal_gain(tmp_path):
    log = run(tmp_path, deck("rf_6dbm.sp"))
    found = re.search(r"6 dBm at the small-signal gain at (\S+) V of EMF; plateaus at (\S+) and (\S+) V", log)
    assert found, log[-2000:]
    lin, lo, hi = (float(x) for x in found.groups())
    # small-signal: vout = K EMF / 2, so 6 dBm (vout = sqrt(2 x 50 x 4 mW)) at EMF 2 vout / K
    assert lin == pytest.approx(2 * math.sqrt(100 * 10 ** 0.6 * 1e-3) / K, rel=1e-4)
    assert (lo, 20 * math.log10(hi / lo)) == pytest.approx((lin, 1.2), rel=1e-4)
    steps = rf.drive_steps(wrdata.read(tmp_path / "tran.txt"), plateau_count=4)
    assert steps["vsrc"] == pytest.approx([0.01, lo, hi, 0.3155], rel=1e-4)
    assert steps["pout_dbm"][1] < 6 < steps["pout_dbm"][2]
