#==============================================================================
# test_rf.py    Tests of the RF measurements
#==============================================================================
"""Tests of meas.rf and its post scripts: known answers, both orders, missing or garbled input."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, rf, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0, R = 2.45e9, 50.0


def write_wrdata(path, columns):
    """A file as ngspice's wrdata writes it (wr_singlescale, wr_vecnames): complex as two columns."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        data += parts
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{v: .8e}" for v in row) for row in np.array(data).T]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(module, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    out = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def fails(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr


# ---- S-parameters -----------------------------------------------------------------------------

def test_mu_known_two_ports():
    assert rf.mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4.0)          # matched 6 dB pad: 1/|S21|^2
    # series 30 ohm between 50 ohm ports: S11 = S22 = 30/130, S21 = 100/130; mu is exactly 1
    assert rf.mu_factor(30 / 130, 100 / 130, 100 / 130, 30 / 130) == pytest.approx(1.0)
    # by hand: Delta = 0.1 - 0.2 = -0.1; (1 - 0.25) / (|0.2 + 0.05| + 0.2) = 0.75 / 0.45
    assert rf.mu_factor(0.5, 0.1, 2, 0.2) == pytest.approx(0.75 / 0.45)
    # S11 and S22 swapped: (1 - 0.04) / (|0.5 + 0.02| + 0.2) = 0.96 / 0.72
    assert rf.mu_factor(0.2, 0.1, 2, 0.5) == pytest.approx(0.96 / 0.72)
    # S12 and S21 swapped: only their product enters mu
    assert rf.mu_factor(0.5, 2, 0.1, 0.2) == pytest.approx(0.75 / 0.45)
    # conj(S11) matters: S11 = S22 = 0.5j, S12 = S21 = 0.5: Delta = -0.5, |0.5j - 0.25j| = 0.25
    assert rf.mu_factor(0.5j, 0.5, 0.5, 0.5j) == pytest.approx(0.75 / 0.5)


def test_mu_unilateral_is_one_over_s22():
    # S12 = 0: Delta = S11 S22, |S22 - conj(S11) S11 S22| = |S22| (1 - |S11|^2), so mu = 1/|S22|
    assert rf.mu_factor(0.6, 0, 4, 0.5j) == pytest.approx(2.0)
    assert rf.mu_factor(0.3 - 0.4j, 0, 10, 0.8) == pytest.approx(1.25)


def sweep(points):
    freq = np.array([f for f, _ in points])
    s = np.array([m for _, m in points], dtype=complex)
    return {"frequency": freq, "s_1_1": s[:, 0], "s_1_2": s[:, 1], "s_2_1": s[:, 2], "s_2_2": s[:, 3]}


GOOD = (0.2, 0.05, 5.0, 0.3)           # mu = 0.96 / (|0.3 - 0.2 (0.06 - 0.25)| + 0.25) = 0.96/0.588
BAD = (0.9, 0.3, 3.0, 0.8)             # mu = 0.19 / 1.862, below 1


@pytest.mark.parametrize("order", [0, 1])
def test_sp_figures_least_mu_in_both_orders(order):
    points = [(10e6, GOOD), (2.45e9, (0.1, 0.01, 8.0, 0.25)), (20e9, GOOD)]
    points[2 * order] = (points[2 * order][0], BAD)
    got = rf.sp_figures(sweep(points), 2.45e9, 10e6, 20e9)
    assert got["mu_min"] == pytest.approx(0.19 / 1.862)
    assert got["mu_f_ghz"] == pytest.approx([0.01, 20.0][order])
    assert got["gain_db"] == pytest.approx(20 * math.log10(8))
    assert got["s11_db"] == pytest.approx(-20)
    assert got["s22_db"] == pytest.approx(20 * math.log10(0.25))


def test_sp_swaps_change_gain_and_match():
    plain = rf.sp_figures(sweep([(1e9, GOOD), (2.45e9, (0.1, 0.01, 8.0, 0.25))]), 2.45e9)
    ports = rf.sp_figures(sweep([(1e9, GOOD), (2.45e9, (0.1, 8.0, 0.01, 0.25))]), 2.45e9)
    match = rf.sp_figures(sweep([(1e9, GOOD), (2.45e9, (0.25, 0.01, 8.0, 0.1))]), 2.45e9)
    assert ports["gain_db"] == pytest.approx(-40)
    assert match["s11_db"] == pytest.approx(plain["s22_db"])
    assert match["s22_db"] == pytest.approx(plain["s11_db"])


def test_sp_needs_the_point_and_the_span():
    data = sweep([(1e9, GOOD), (2.46e9, GOOD), (20e9, GOOD)])          # 2.46 GHz is 0.4% off
    with pytest.raises(MeasureError, match="0.1%"):
        rf.sp_figures(data, 2.45e9)
    data = sweep([(10e6, GOOD), (2.452e9, GOOD)])                       # 0.08% off: accepted
    assert rf.sp_figures(data, 2.45e9)["gain_db"] == pytest.approx(20 * math.log10(5))
    with pytest.raises(MeasureError, match="ends at"):
        rf.sp_figures(data, 2.45e9, 10e6, 20e9)
    data["s_2_1"] = data["s_2_1"].real                                   # one column, not two
    with pytest.raises(MeasureError, match="not complex"):
        rf.sp_figures(data, 2.45e9)


def abcd_to_s(a, b, c, d, z0=50.0):
    den = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den, 2 / den,
            (-a + b / z0 - c * z0 + d) / den)


def test_sp_post_on_an_ngspice_file(tmp_path):
    """meas_sp_rcr.txt: ngspice .sp of 10 ohm, 1 pF shunt, 20 ohm (deck meas_sp_rcr.cir)."""
    shutil.copy(CASES / "meas_sp_rcr.txt", tmp_path / "sp.txt")
    got = figures(run_post("meas.rf_sp_post", tmp_path, "--fmax", "4.89e9"))
    w = 2 * math.pi * 2.45e9
    y = 1j * w * 1e-12
    s11, s12, s21, s22 = abcd_to_s(1 + 10 * y, 10 + 20 * (1 + 10 * y), y, 1 + 20 * y)
    assert got["gain_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=1e-4)
    assert got["s11_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=1e-4)
    assert got["s22_db"] == pytest.approx(20 * math.log10(abs(s22)), abs=1e-4)
    assert got["mu_min"] == pytest.approx(1.0, abs=1e-3)    # at 10 MHz it is nearly a series 30 ohm
    assert got["mu_f_ghz"] == pytest.approx(0.01)
    fails(run_post("meas.rf_sp_post", tmp_path))          # the default span reaches 20 GHz


def test_sp_post_fails_on_missing_or_garbled(tmp_path):
    fails(run_post("meas.rf_sp_post", tmp_path))
    text = (CASES / "meas_sp_rcr.txt").read_text().replace("6.16694293e-01", "6.1669x293e-01")
    (tmp_path / "sp.txt").write_text(text)
    fails(run_post("meas.rf_sp_post", tmp_path, "--fmax", "4.89e9"))
    (tmp_path / "sp.txt").write_text("\n".join(line.rsplit(None, 2)[0] for line in
                                               (CASES / "meas_sp_rcr.txt").read_text().splitlines()))
    fails(run_post("meas.rf_sp_post", tmp_path, "--fmax", "4.89e9"))   # s_2_2 cut away


# ---- single-bin DFT ---------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    t = np.arange(0, 400) / (16 * F0)
    x = 0.3 * np.cos(2 * np.pi * F0 * t + 0.4) + 0.7 * np.cos(2 * np.pi * 3 * F0 * t) + 0.2
    got = rf.phasor(t, x, F0, t[-1] - 20 / F0, t[-1])
    assert abs(got) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(got) == pytest.approx(0.4, abs=1e-9)
    assert rf.window_mean(t, x, t[-1] - 20 / F0, t[-1]).real == pytest.approx(0.2, rel=1e-9)
    # a window that does not start on a sample: still close
    got = rf.phasor(t, x, F0, t[-1] - 20 / F0 - 0.37 / (16 * F0), t[-1] - 0.37 / (16 * F0))
    assert abs(got) == pytest.approx(0.3, rel=2e-3)


# ---- stepped drive ----------------------------------------------------------------------------

def tanh_b1(x, n=200001):
    """Fundamental amplitude of tanh(x sin theta), by midpoint quadrature over a period."""
    theta = (np.arange(n) + 0.5) * 2 * np.pi / n
    return float(np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta)) * 2)


def solve(fun, target, lo, hi):
    """x in lo..hi with fun(x) = target, fun rising, by bisection."""
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fun(mid) < target else (lo, mid)
    return (lo + hi) / 2


K, VSAT = 2.0, 1.5                      # small-signal vout = K vs: transducer gain 4 K^2 = 12.04 dB
IB = np.array([5, 7, 2, 9, 6, 8, 4, 3]) * 1e-6
IC = np.array([3.2, 3.0, 3.1, 3.3, 3.2, 3.4, 2.9, 3.1]) * 1e-3
VCE = np.array([1.10, 1.12, 1.11, 1.09, 1.13, 1.10, 1.16, 1.12])      # cell 6 highest


def drive(levels, out=lambda vs: VSAT * np.tanh(K * vs / VSAT), periods=24, spp=16, ib=IB, ic=IC,
          ib_slope=-0.5, ic_slope=0.8, vcc=1.2, vce=VCE):
    """Columns of a stepped drive: plateaus of `periods` at each level, one-period ramps between;
    ib_k = ib[k] (1 + ib_slope amp), ic_k = ic[k] (1 + ic_slope amp), each with a 2 f0 ripple;
    vce_k = vce[k] + v(rfout)."""
    step = 1 / (spp * F0)
    amp = []
    for i, level in enumerate(levels):
        if i:
            amp += list(np.linspace(levels[i - 1], level, spp + 1)[1:-1])
        amp += [level] * (periods * spp)
    amp = np.array(amp)
    t = np.arange(len(amp)) * step
    src = amp * np.sin(2 * np.pi * F0 * t)
    ripple = np.sin(4 * np.pi * F0 * t)
    columns = {"time": t, "v(amp)": amp, "v(src)": src, "v(rfout)": out(src),
               "v(vcc)": vcc + 0.01 * ripple}
    for k in range(8):
        columns[f"ib{k}"] = ib[k] * (1 + ib_slope * amp) + 1e-6 * ripple
        columns[f"ic{k}"] = ic[k] * (1 + ic_slope * amp) + 1e-4 * ripple
        columns[f"vce{k}"] = vce[k] + columns["v(rfout)"]
    return columns


def pout_dbm(x):
    """Output power (dBm) of the tanh amplifier at normalised drive x = K |Vs| / VSAT."""
    return 10 * math.log10((VSAT * tanh_b1(x)) ** 2 / (2 * R) / 1e-3)


LEVELS = [0.01, 0.03, 0.1] + list(0.15 * 10 ** (np.arange(37) * 0.5 / 20))   # then 0.5 dB steps to 1.19 V


def test_linear_amplifier_gain_and_no_p1db():
    steps = rf.drive_steps(drive([0.1, 0.3, 0.9], out=lambda vs: K * vs), F0, R, ("ib", "ic"), True)
    assert steps["gain_db"] == pytest.approx([20 * math.log10(2 * K)] * 3, abs=1e-9)
    assert steps["pavail_dbm"][0] == pytest.approx(10 * math.log10(0.01 / (8 * R) / 1e-3), abs=1e-9)
    assert steps["vcc"] == pytest.approx([1.2] * 3, rel=1e-9)
    assert steps["ib"][2] == pytest.approx(IB * (1 - 0.5 * 0.9), rel=1e-9)
    got = rf.at_6dbm(rf.drive_steps(drive([0.25, 0.4], out=lambda vs: K * vs), F0, R, ("ib",)))
    assert got["gain_drop_db"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError, match="no 1 dB compression"):
        rf.at_p1db(steps)


def test_tanh_amplifier_p1db_and_efficiency():
    steps = rf.drive_steps(drive(LEVELS), F0, R, ("ic",), True)
    x0 = K * LEVELS[0] / VSAT                                    # G_ss is the lowest plateau's gain
    x1 = solve(lambda x: -tanh_b1(x) / x, -tanh_b1(x0) / x0 * 10 ** (-1 / 20), 0.01, 3)
    expect = pout_dbm(x1)
    got = rf.at_p1db(steps)
    assert got["gain_ss_db"] == pytest.approx(20 * math.log10(2 * K), abs=0.01)
    assert got["p1db_dbm"] == pytest.approx(expect, abs=0.02)
    amp = x1 * VSAT / K
    pdc = 1.2 * np.sum(IC * (1 + 0.8 * amp))
    assert got["eff_pct"] == pytest.approx(1e-3 * 10 ** (expect / 10) / pdc * 100, rel=0.01)
    assert "vce_peak_v" not in got


SETTLE_LEVELS = [0.01, 0.5, 0.6, 0.7]      # tanh amplifier: 1 dB drop between 0.5 and 0.6 V
LEVELS_6DBM = [0.01, 0.3, 0.36, 0.45]      # and 6 dBm out between 0.3 and 0.36 V
TAU = 30 / F0


def drifting(columns, plateau, gain_step=0.0, current_step=0.0, cell=None):
    """columns with the output (and each cell's ic and ib, or one cell's) on one plateau scaled by
    1 + step exp(-(t - t0) / TAU), t0 the plateau's start: a settling tail."""
    t = columns["time"]
    start = rf.plateaus(t, columns["v(amp)"], F0)[plateau][0]
    end = rf.plateaus(t, columns["v(amp)"], F0)[plateau][1]
    tail = np.zeros_like(t)
    tail[start:end + 1] = np.exp(-(t[start:end + 1] - t[start]) / TAU)
    out = dict(columns)
    out["v(rfout)"] = columns["v(rfout)"] * (1 + gain_step * tail)
    for k in range(8) if cell is None else [cell]:
        for kind in ("ib", "ic"):
            out[f"{kind}{k}"] = columns[f"{kind}{k}"] * (1 + current_step * tail)
    return out


def window_mean_tail(step, t_end, periods):
    """Mean of the tail 1 + step exp(-t / TAU) over the window [t_end - periods, t_end] (t from the
    plateau's start, in periods of F0): what a window's phasor or mean reads of it."""
    a, b = (t_end - periods) / F0, t_end / F0
    return 1 + step * TAU * (math.exp(-a / TAU) - math.exp(-b / TAU)) / (b - a)


def window_gain_db(step, t_end, periods):
    return 20 * math.log10(window_mean_tail(step, t_end, periods))


END = 96 - 1 / 16                        # a 96-period plateau's windows end one sample early


def tail_for(spread, cell=None):
    """Tail step whose last three 20-period windows spread by spread (dB of gain, or with cell,
    that cell's current over the cells' mean current)."""
    unit = 1e-3
    if cell is None:
        per_unit = window_gain_db(unit, END - 40, 20) - window_gain_db(unit, END, 20)
    else:
        per_unit = (window_mean_tail(unit, END - 40, 20) - window_mean_tail(unit, END, 20)) * IC[cell] / np.mean(IC)
    return unit * spread / per_unit


def test_output_power_immune_to_interpolation_loss():
    # every node read halfway between its samples, as linearize reads timepoints off its grid:
    # the fundamental loses cos(pi / 32), 0.042 dB, which the EMF's known amplitude takes out
    clean = drive([0.01, 0.3, 0.36], spp=32)
    lossy = dict(clean)
    for name in ("v(src)", "v(rfout)"):
        x = clean[name]
        lossy[name] = np.concatenate([(x[:-1] + x[1:]) / 2, x[-1:]])
    t = clean["time"]
    window = (t[-2] - 10 / F0, t[-2])
    loss = 20 * math.log10(abs(rf.phasor(t, lossy["v(rfout)"], F0, *window))
                           / abs(rf.phasor(t, clean["v(rfout)"], F0, *window)))
    assert loss == pytest.approx(20 * math.log10(math.cos(math.pi / 32)), abs=1e-4)
    a = rf.drive_steps(clean, F0, R)
    b = rf.drive_steps(lossy, F0, R)
    assert b["pout_dbm"] == pytest.approx(a["pout_dbm"], abs=2e-4)
    assert b["gain_db"] == pytest.approx(a["gain_db"], abs=2e-4)
    assert b["vsrc"] == pytest.approx([0.01, 0.3, 0.36], rel=1e-9)


def test_settled_plateaus_measured_over_their_last_20_periods():
    # a 0.5 % tail on plateau 2 (tau 30 periods, 96 periods long): measured over periods 76..96,
    # not over the last half, which reads it 1.7 times higher
    base = rf.drive_steps(drive(SETTLE_LEVELS, periods=96), F0, R, ("ic",), True)
    steps = rf.drive_steps(drifting(drive(SETTLE_LEVELS, periods=96), 2, gain_step=0.005), F0, R, ("ic",), True)
    expect = window_gain_db(0.005, END, 20)
    assert steps["gain_db"][2] - base["gain_db"][2] == pytest.approx(expect, rel=0.02)
    assert window_gain_db(0.005, END, END / 2) > 1.5 * expect
    assert steps["gain_db"][1] == pytest.approx(base["gain_db"][1], abs=1e-9)


def test_settle_spread_known_answer():
    # tail of 2 %: the last three 20-period windows of a 96-period plateau span the envelope's
    # means over periods 35..55 and 75..95
    steps = rf.drive_steps(drifting(drive(SETTLE_LEVELS, periods=96), 1, gain_step=0.02, current_step=0.02),
                           F0, R, ("ic",), True)
    expect = window_gain_db(0.02, END - 40, 20) - window_gain_db(0.02, END, 20)
    assert steps["settle_db"][1] == pytest.approx(expect, rel=0.02)
    spread = (window_mean_tail(0.02, END - 40, 20) - window_mean_tail(0.02, END, 20)) * np.max(IC) / np.mean(IC)
    assert steps["settle_current"][1] == pytest.approx(spread / window_mean_tail(0.02, END - 20, 60), rel=0.02)
    assert steps["settle_db"][2] == pytest.approx(0, abs=1e-6)
    assert math.isnan(steps["settle_db"][0]) is False          # 96 periods hold three windows
    short = rf.drive_steps(drive(SETTLE_LEVELS, periods=40), F0, R, ("ic",), True)
    assert np.all(np.isnan(short["settle_db"]))


@pytest.mark.parametrize("plateau", [1, 2])
def test_p1db_fails_on_either_unsettled_plateau(plateau):
    columns = drive(SETTLE_LEVELS, periods=96)
    settled = rf.at_p1db(rf.drive_steps(columns, F0, R, ("ic",), True), settled=True)
    assert settled == rf.at_p1db(rf.drive_steps(columns, F0, R, ("ic",), True))
    # a tail that moves the gain 0.8 of the limit over the last 60 periods passes; twice as much fails
    steps = rf.drive_steps(drifting(columns, plateau, gain_step=tail_for(0.8 * rf.SETTLE_DB)), F0, R, ("ic",), True)
    assert steps["settle_db"][plateau] == pytest.approx(0.8 * rf.SETTLE_DB, rel=0.02)
    rf.at_p1db(steps, settled=True)
    steps = rf.drive_steps(drifting(columns, plateau, gain_step=tail_for(1.6 * rf.SETTLE_DB)), F0, R, ("ic",), True)
    with pytest.raises(MeasureError, match=f"plateau {plateau} around P1dB has not settled: its gain"):
        rf.at_p1db(steps, settled=True)
    rf.at_p1db(steps)                                              # without the check it reads on


@pytest.mark.parametrize("cell", [0, 6])
def test_one_cells_unsettled_current_fails_in_either_place(cell):
    columns = drive(SETTLE_LEVELS, periods=96)
    small, large = tail_for(0.8 * rf.SETTLE_CURRENT, cell), tail_for(1.6 * rf.SETTLE_CURRENT, cell)
    steps = rf.drive_steps(drifting(columns, 2, current_step=small, cell=cell), F0, R, ("ic",), True)
    assert steps["settle_current"][2] == pytest.approx(0.8 * rf.SETTLE_CURRENT, rel=0.03)
    rf.at_p1db(steps, settled=True)
    steps = rf.drive_steps(drifting(columns, 2, current_step=large, cell=cell), F0, R, ("ic",), True)
    with pytest.raises(MeasureError, match="a cell's current moves"):
        rf.at_p1db(steps, settled=True)
    columns = drive(LEVELS_6DBM, periods=96)
    rf.at_6dbm(rf.drive_steps(drifting(columns, 1, current_step=small, cell=cell), F0, R, ("ib",)), settled=True)
    steps = rf.drive_steps(drifting(columns, 1, current_step=large, cell=cell), F0, R, ("ib",))
    with pytest.raises(MeasureError, match="around Pout = 6 dBm has not settled"):
        rf.at_6dbm(steps, settled=True)


def test_settle_needs_long_plateaus_and_numbers():
    steps = rf.drive_steps(drive(SETTLE_LEVELS, periods=59), F0, R, ("ic",), True)
    with pytest.raises(MeasureError, match="too short to show settling"):
        rf.at_p1db(steps, settled=True)
    rf.at_p1db(steps)
    columns = drive(SETTLE_LEVELS, periods=96)
    columns["ic3"] = columns["ic3"].copy()
    columns["ic3"][int(80 * 16 + 96 * 16 * 2)] = np.nan                    # inside plateau 2's windows
    steps = rf.drive_steps(columns, F0, R, ("ic",), True)
    with pytest.raises(MeasureError, match="current moves nan"):
        rf.check_settled(steps, (2,), "P1dB")


@pytest.mark.parametrize("vce", [VCE, VCE[::-1]])
def test_tanh_amplifier_peak_collector_voltage(vce):
    # the highest cell's offset plus the output's peak, VSAT tanh(x) at P1dB (about 2.1 V)
    steps = rf.drive_steps(drive(LEVELS, vce=vce), F0, R, ("ic",), True, vce=True)
    x0 = K * LEVELS[0] / VSAT
    x1 = solve(lambda x: -tanh_b1(x) / x, -tanh_b1(x0) / x0 * 10 ** (-1 / 20), 0.01, 3)
    got = rf.at_p1db(steps)
    assert got["vce_peak_v"] == pytest.approx(1.16 + VSAT * math.tanh(x1), rel=3e-3)
    assert steps["vce_peak"][0] == pytest.approx(1.16 + VSAT * math.tanh(x0), rel=1e-6)


def test_tanh_amplifier_at_6dbm_and_least_base_current():
    x6 = solve(pout_dbm, 6.0, 0.01, 3)
    amp = x6 * VSAT / K
    for ib in (IB, IB[::-1]):
        got = rf.at_6dbm(rf.drive_steps(drive(LEVELS, ib=ib), F0, R, ("ib",)))
        x0 = K * LEVELS[0] / VSAT
        drop = 20 * math.log10(tanh_b1(x0) / x0 * x6 / tanh_b1(x6))
        assert drop > 0.2
        assert got["gain_drop_db"] == pytest.approx(drop, abs=0.01)
        assert got["ib_min_ua"] == pytest.approx(2.0 * (1 - 0.5 * amp), rel=2e-3)
        assert got["pout_max_dbm"] == pytest.approx(pout_dbm(K * LEVELS[-1] / VSAT), abs=1e-3)


def test_base_current_out_of_the_base_is_negative():
    ib = IB.copy()
    ib[5] = -3e-6
    got = rf.at_6dbm(rf.drive_steps(drive(LEVELS, ib=ib, ib_slope=0), F0, R, ("ib",)))
    assert got["ib_min_ua"] == pytest.approx(-3.0, rel=1e-6)


def test_6dbm_not_bracketed():
    with pytest.raises(MeasureError, match="not bracketed"):
        rf.at_6dbm(rf.drive_steps(drive(LEVELS[:8]), F0, R, ("ib",)))    # Pout stays below 6 dBm
    with pytest.raises(MeasureError, match="not bracketed"):
        rf.at_6dbm(rf.drive_steps(drive(LEVELS[25:]), F0, R, ("ib",)))   # and here above it


def test_plateaus_short_missing_cut_or_not_rising():
    columns = drive([0.1, 0.2, 0.3], periods=24)
    assert len(rf.plateaus(columns["time"], columns["v(amp)"], F0)) == 3
    short = drive([0.1, 0.2, 0.3], periods=19)
    short["v(amp)"][-1] = 0.31                                         # the next ramp starts
    with pytest.raises(MeasureError, match="at least two"):
        rf.drive_steps(short, F0, R)
    gap = {name: np.delete(values, np.arange(500, 540)) for name, values in columns.items()}
    with pytest.raises(MeasureError, match="not uniform"):
        rf.drive_steps(gap, F0, R)                                     # rows of plateau 1 missing
    cut = {name: values[:-12 * 16] for name, values in columns.items()}
    with pytest.raises(MeasureError, match="cut short"):
        rf.drive_steps(cut, F0, R)                                     # the run ended mid-plateau
    dead = dict(columns)
    dead["v(rfout)"] = np.where(columns["time"] > 30 / F0, columns["v(rfout)"], 0.0)
    with pytest.raises(MeasureError, match="output power"):
        rf.drive_steps(dead, F0, R)                                    # no output on plateau 0
    falling = drive([0.3, 0.2, 0.1])
    with pytest.raises(MeasureError, match="do not rise"):
        rf.drive_steps(falling, F0, R)
    with pytest.raises(MeasureError, match="3 expected"):
        rf.drive_steps(drive([0.1, 0.2]), F0, R, plateau_count=3)
    wrong = dict(columns)
    wrong["v(src)"] = columns["v(src)"] / 2                            # a node behind the source R
    with pytest.raises(MeasureError, match="EMF"):
        rf.drive_steps(wrong, F0, R)


def test_drive_posts_on_files(tmp_path):
    write_wrdata(tmp_path / "tran.txt", drive(LEVELS))
    got = figures(run_post("meas.rf_p1db_post", tmp_path, "--f0", "2.45e9", "--r", "50"))
    assert set(got) == {"p1db_dbm", "gain_ss_db", "eff_pct", "vce_peak_v"}
    got6 = figures(run_post("meas.rf_6dbm_post", tmp_path))
    assert set(got6) == {"gain_drop_db", "ib_min_ua", "pout_max_dbm"}
    fails(run_post("meas.rf_6dbm_post", tmp_path, "--plateaus", "39"))
    half = figures(run_post("meas.rf_p1db_post", tmp_path, "--r", "100"))
    assert half["p1db_dbm"] == pytest.approx(got["p1db_dbm"] - 10 * math.log10(2), abs=1e-4)
    assert half["gain_ss_db"] == pytest.approx(got["gain_ss_db"], abs=1e-4)
    columns = drive(LEVELS)
    del columns["ic6"]
    write_wrdata(tmp_path / "tran.txt", columns)
    done = run_post("meas.rf_p1db_post", tmp_path)
    fails(done)
    assert "ic6" in done.stderr
    columns = drive(LEVELS)
    del columns["vce3"]
    write_wrdata(tmp_path / "tran.txt", columns)
    done = run_post("meas.rf_p1db_post", tmp_path)
    fails(done)
    assert "vce3" in done.stderr
    figures(run_post("meas.rf_6dbm_post", tmp_path))                # ib columns all there
    (tmp_path / "tran.txt").write_text("time v(amp)\n0 nan\n")
    fails(run_post("meas.rf_6dbm_post", tmp_path))
    (tmp_path / "tran.txt").unlink()
    fails(run_post("meas.rf_6dbm_post", tmp_path))


def test_drive_posts_check_settling_when_asked(tmp_path):
    columns = drive([0.01, 0.5, 0.6], periods=96)
    write_wrdata(tmp_path / "tran.txt", columns)
    got = figures(run_post("meas.rf_p1db_post", tmp_path, "--plateaus", "3", "--settled"))
    assert got == figures(run_post("meas.rf_p1db_post", tmp_path, "--plateaus", "3"))
    write_wrdata(tmp_path / "tran.txt", drifting(columns, 2, gain_step=tail_for(1.6 * rf.SETTLE_DB)))
    figures(run_post("meas.rf_p1db_post", tmp_path, "--plateaus", "3"))
    done = run_post("meas.rf_p1db_post", tmp_path, "--plateaus", "3", "--settled")
    fails(done)
    assert "plateau 2 around P1dB has not settled" in done.stderr
    columns = drive([0.01, 0.3, 0.36, 0.9], periods=96)
    write_wrdata(tmp_path / "tran.txt", columns)
    figures(run_post("meas.rf_6dbm_post", tmp_path, "--plateaus", "4", "--settled"))
    write_wrdata(tmp_path / "tran.txt", drifting(columns, 1, current_step=tail_for(1.6 * rf.SETTLE_CURRENT, 0), cell=0))
    done = run_post("meas.rf_6dbm_post", tmp_path, "--plateaus", "4", "--settled")
    fails(done)
    assert "around Pout = 6 dBm has not settled" in done.stderr


def test_drive_posts_on_an_ngspice_file(tmp_path):
    """meas_tran_divider.txt: EMF 1.0 then 1.6 V through 50 ohm into 50 ohm: G = 0 dB exactly;
    ib_k = 1.2 V / (200 + 10 k) kohm, ic_k = 700 ib_k (deck meas_tran_divider.cir)."""
    shutil.copy(CASES / "meas_tran_divider.txt", tmp_path / "tran.txt")
    got = figures(run_post("meas.rf_6dbm_post", tmp_path, "--plateaus", "2"))
    assert got["gain_drop_db"] == pytest.approx(0, abs=1e-3)
    assert got["ib_min_ua"] == pytest.approx(1.2 / 270e3 * 1e6, rel=1e-6)
    assert got["pout_max_dbm"] == pytest.approx(10 * math.log10(0.8 ** 2 / 100 / 1e-3), abs=2e-3)
    steps = rf.drive_steps(wrdata.read(tmp_path / "tran.txt"), F0, R, ("ic",), True)
    assert steps["gain_db"] == pytest.approx([0, 0], abs=1e-3)
    fails(run_post("meas.rf_p1db_post", tmp_path))                  # linear: no 1 dB point


# ---- two tones --------------------------------------------------------------------------------

F1, F2, WINDOW = 2.44e9, 2.46e9, 50e-9


def tones(amplitudes, n=4000, extra=0.0):
    """Columns of sum of cosines at f1, f2, 2f1-f2, 2f2-f1 with the given amplitudes; `extra`
    seconds of data before the window; 2 f0-ish sampling of 80 GHz."""
    step = WINDOW / n
    t = np.arange(-round(extra / step), n + 1) * step
    freqs = (F1, F2, 2 * F1 - F2, 2 * F2 - F1)
    y = sum(a * np.cos(2 * np.pi * f * t + 0.3 * i) for i, (a, f) in enumerate(zip(amplitudes, freqs)))
    return {"time": t, "v(rfout)": y}


def p(v):
    return 10 * math.log10(v * v / (2 * R) / 1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_two_tone_weaker_tone_and_stronger_im3(order):
    amplitudes = [0.2, 0.1, 1e-3, 3e-3] if order == 0 else [0.1, 0.2, 3e-3, 1e-3]
    got = rf.two_tone(tones(amplitudes, extra=3e-9), F1, F2, WINDOW, R)
    assert got["p_tone_dbm"] == pytest.approx(p(0.1), abs=1e-6)
    assert got["p_im3_dbm"] == pytest.approx(p(3e-3), abs=1e-6)
    assert got["oip3_dbm"] == pytest.approx(p(0.1) + (p(0.1) - p(3e-3)) / 2, abs=1e-6)


def test_two_tone_cubic_known_oip3():
    # y = a1 x - a3 x^3, x = A (cos w1 t + cos w2 t): tone a1 A - 9/4 a3 A^3, IM3 3/4 a3 A^3;
    # intercept where a1 A = 3/4 a3 A^3: OIP3 = (a1 A)^2 / 2R = 2 a1^3 / (3 a3 R) W
    a1, a3, big_a = 4.0, 8.0, 0.01
    t = np.arange(0, 4001) * WINDOW / 4000
    x = big_a * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 1.0))
    got = rf.two_tone({"time": t, "v(rfout)": a1 * x - a3 * x ** 3}, F1, F2, WINDOW, R)
    tone, im3 = a1 * big_a - 9 / 4 * a3 * big_a ** 3, 3 / 4 * a3 * big_a ** 3
    assert got["p_tone_dbm"] == pytest.approx(p(tone), abs=1e-6)
    assert got["p_im3_dbm"] == pytest.approx(p(im3), abs=1e-6)
    assert got["oip3_dbm"] == pytest.approx(p(tone) + (p(tone) - p(im3)) / 2, abs=1e-6)
    assert got["oip3_dbm"] == pytest.approx(10 * math.log10(2 * a1 ** 3 / (3 * a3 * R) / 1e-3), abs=0.01)


def test_two_tone_bad_window_or_data():
    data = tones([0.1, 0.1, 1e-3, 1e-3], extra=3e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        rf.two_tone(data, F1, F2, 50.5e-9, R)
    with pytest.raises(MeasureError, match="shorter than the window"):
        rf.two_tone(data, F1, F2, 100e-9, R)
    with pytest.raises(MeasureError, match="samples per cycle"):
        rf.two_tone(tones([0.1, 0.1, 1e-3, 1e-3], n=800), F1, F2, WINDOW, R)
    with pytest.raises(MeasureError, match="lacks v\\(rfout\\)"):
        rf.two_tone({"time": data["time"], "v(out)": data["v(rfout)"]}, F1, F2, WINDOW, R)


def test_twotone_post_on_an_ngspice_file(tmp_path):
    """meas_tt_cubic.txt: y = 4 x - 8 x^3, tones of 0.05 V (deck meas_tt_cubic.cir)."""
    shutil.copy(CASES / "meas_tt_cubic.txt", tmp_path / "tt.txt")
    got = figures(run_post("meas.twotone_post", tmp_path, "--f1", "2.44e9", "--f2", "2.46e9",
                           "--window", "50e-9"))
    tone, im3 = 4 * 0.05 - 9 / 4 * 8 * 0.05 ** 3, 3 / 4 * 8 * 0.05 ** 3
    assert got["p_tone_dbm"] == pytest.approx(p(tone), abs=0.02)
    assert got["p_im3_dbm"] == pytest.approx(p(im3), abs=0.1)
    assert got["oip3_dbm"] == pytest.approx(p(tone) + (p(tone) - p(im3)) / 2, abs=0.1)
    fails(run_post("meas.twotone_post", tmp_path, "--window", "50.5e-9"))
    (tmp_path / "tt.txt").unlink()
    fails(run_post("meas.twotone_post", tmp_path))
    env_less = subprocess.run([sys.executable, "-m", "meas.twotone_post"], cwd=ROOT, text=True,
                              capture_output=True, env={k: v for k, v in os.environ.items()
                                                        if k != "SIGNOFF_DIR"})
    fails(env_less)
