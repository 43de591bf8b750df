#==============================================================================
# test_loop.py    Tests of the loop bench's phase margin
#==============================================================================
"""Known loops through Tian's injections, both signs of feedback, missing and garbled records."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, loop
from test_rf import write_wrdata as write

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(3, 9, 6 * 40 + 1)        # ac dec 40 1k 1g
R_OUT, R_IN = 1e3, 10e3                     # OTA side and replica side of the break


def forward(gain, pole1, pole2):
    s = 2j * math.pi * FREQ
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def records(a):
    """What the two .ac runs record for a loop of forward gain a (vbr to vb, inverting, behind
    R_OUT) into R_IN: vb and vbr under a 1 V series injection, i(vinj) under 1 A into vbr."""
    # series injection: vbr = vb + 1, vb = -a vbr - R_OUT vbr / R_IN
    vbr = 1 / (1 + a + R_OUT / R_IN)
    vb = vbr - 1
    # shunt injection: v = 1 / (1/R_IN + (1 + a)/R_OUT); i(vinj) is the current from vbr to vb
    v = 1 / (1 / R_IN + (1 + a) / R_OUT)
    ivinj = (1 + a) * v / R_OUT
    return vb, vbr, ivinj


def two_pole_margin(gain, pole1, pole2):
    """Exact phase margin and unity-gain frequency of gain R_IN/(R_IN + R_OUT) / two poles."""
    k = gain * R_IN / (R_IN + R_OUT)
    a, b = 1 / pole1 ** 2, 1 / pole2 ** 2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - k * k))) / (2 * a * b)
    fu = math.sqrt(x)
    return 180 - math.degrees(math.atan(fu / pole1) + math.atan(fu / pole2)), fu


def write_records(folder, a):
    vb, vbr, ivinj = records(a)
    write(folder / "loop_v.txt", {"frequency": FREQ, "v(vb)": vb, "v(vbr)": vbr})
    write(folder / "loop_i.txt", {"frequency": FREQ, "i(vinj)": ivinj})


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.loop_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def fails(done, word):
    assert done.returncode != 0
    assert done.stdout == ""
    assert word in done.stderr, done.stderr


# ---- known loops ------------------------------------------------------------------------------

def test_tian_gives_the_loop_gain():
    a, r = 7.0 - 2.0j, 0.25
    assert loop.tian(a + r, (1 + a) / r) == pytest.approx(a / (1 + r))
    vb, vbr, ivinj = records(np.array([50.0]))
    tv, ti = loop.injection_ratios(vb, vbr, -ivinj)
    assert loop.tian(tv, ti)[0] == pytest.approx(50 * R_IN / (R_IN + R_OUT))


@pytest.mark.parametrize("pole2", [5e6, 20e6])
def test_two_pole_loop(tmp_path, pole2):
    write_records(tmp_path, forward(1100.0, 10e3, pole2))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    margin, fu = two_pole_margin(1100.0, 10e3, pole2)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures["ugb_mhz"]) == pytest.approx(fu / 1e6, rel=0.01)


def test_known_margins_apart():
    # the two loops above, by hand: 38.8 deg at 6.25 MHz and 65.6 deg at 9.10 MHz
    assert two_pole_margin(1100.0, 10e3, 5e6) == pytest.approx((38.76, 6.248e6), rel=1e-3)
    assert two_pole_margin(1100.0, 10e3, 20e6) == pytest.approx((65.59, 9.102e6), rel=1e-3)


def test_positive_feedback_fails(tmp_path):
    write_records(tmp_path, forward(-1100.0, 10e3, 20e6))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["pm_deg"]) <= 0
    # the same loop with no lag at all still has no margin
    t = -100 * (1e6 / np.maximum(FREQ, 1e6)) ** 2
    assert loop.phase_margin(FREQ, t)["pm_deg"] == pytest.approx(0, abs=1e-9)


def shaped(points):
    """A loop gain through (frequency, |T|, phase in deg) points, linear on log f."""
    logf = [math.log(f) for f, _, _ in points]
    magnitude = np.exp(np.interp(np.log(FREQ), logf, [math.log(m) for _, m, _ in points]))
    phase = np.interp(np.log(FREQ), logf, [p for _, _, p in points])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-100, -150), (-150, -100)])
def test_least_margin_of_several_crossings(first, second):
    t = shaped([(1e3, 100, 0), (1e4, 10, first), (1e5, 0.1, first), (1e6, 10, second),
                (1e7, 0.1, second), (1e9, 1e-3, second)])
    figures = loop.phase_margin(FREQ, t)
    assert figures["pm_deg"] == pytest.approx(30, abs=0.5)
    assert figures["ugb_mhz"] == pytest.approx(0.0316 if first == -150 else 3.16, rel=0.05)


# ---- loops that give no margin ------------------------------------------------------------------

def test_missing_crossing_fails(tmp_path):
    write_records(tmp_path, forward(1e6, 10e3, 1e12))
    fails(post(tmp_path), "no unity-gain crossing")


def test_open_loop_fails():
    with pytest.raises(MeasureError, match="not closed"):
        loop.phase_margin(FREQ, forward(5.0, 10e3, 20e6))


# ---- garbled records --------------------------------------------------------------------------

def test_garbled_record_fails(tmp_path):
    write_records(tmp_path, forward(1100.0, 10e3, 20e6))
    text = (tmp_path / "loop_i.txt").read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "loop_i.txt").write_text("\n".join(text) + "\n")
    fails(post(tmp_path), "not all numbers")


def test_missing_record_fails(tmp_path):
    write_records(tmp_path, forward(1100.0, 10e3, 20e6))
    (tmp_path / "loop_i.txt").unlink()
    fails(post(tmp_path), "no such file")


def test_real_column_and_other_sweep_fail(tmp_path):
    vb, vbr, ivinj = records(forward(1100.0, 10e3, 20e6))
    write(tmp_path / "loop_v.txt", {"frequency": FREQ, "v(vb)": vb.real, "v(vbr)": vbr})
    write(tmp_path / "loop_i.txt", {"frequency": FREQ, "i(vinj)": ivinj})
    fails(post(tmp_path), "not complex")
    write(tmp_path / "loop_v.txt", {"frequency": FREQ, "v(vb)": vb, "v(vbr)": vbr})
    write(tmp_path / "loop_i.txt", {"frequency": FREQ * 1.01, "i(vinj)": ivinj})
    fails(post(tmp_path), "same sweep")


def test_short_or_falling_sweep_fails():
    t = forward(1100.0, 10e3, 20e6)
    with pytest.raises(MeasureError, match="rising"):
        loop.phase_margin(FREQ[::-1], t)
    with pytest.raises(MeasureError, match="three or more"):
        loop.phase_margin(FREQ[:2], t[:2])
