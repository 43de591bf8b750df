#==============================================================================
# test_settle.py    Tests of settle times and wake figures
#==============================================================================
"""Tests of meas.settle: waveforms with known answers, and inputs that must fail."""

import math

import numpy as np
import pytest

from meas import MeasureError
from meas.settle import final_value, peak_ratio, settle_time, settled_peak_ratio, worst

TAU = 100e-9
T_START = 1e-6


def exponential(sign=+1, initial=0.0, final=1.0, points=20001, end=3e-6):
    """A first-order step response starting at T_START: sign +1 rises, -1 falls (initial above)."""
    t = np.linspace(0, end, points)
    y = np.full_like(t, initial)
    after = t >= T_START
    y[after] = final + (initial - final) * np.exp(-(t[after] - T_START) / TAU)
    return t, y


def test_rising_exponential_settles_at_tau_ln50():
    t, y = exponential(initial=0.0, final=25.6e-3)
    got = settle_time(t, y, T_START)
    assert got == pytest.approx(TAU * math.log(50), rel=0.01)


def test_falling_exponential_from_above_settles_at_tau_ln50():
    t, y = exponential(initial=60e-3, final=25.6e-3)
    # from 60 mA to 25.6 mA: the 2% band is reached at tau x ln(34.4 / 0.512)
    got = settle_time(t, y, T_START)
    assert got == pytest.approx(TAU * math.log((60e-3 - 25.6e-3) / (0.02 * 25.6e-3)), rel=0.01)


def test_a_factor_of_two_in_tau_is_seen():
    t, y = exponential()
    t2 = np.linspace(0, 3e-6, 20001)
    y2 = np.where(t2 >= T_START, 1 - np.exp(-(t2 - T_START) / (2 * TAU)), 0.0)
    assert settle_time(t2, y2, T_START) / settle_time(t, y, T_START) == pytest.approx(2, rel=0.02)


def test_start_time_is_subtracted():
    t, y = exponential()
    assert settle_time(t, y, T_START) < 0.5e-6
    assert settle_time(t, y, 0.5e-6) == pytest.approx(0.5e-6 + TAU * math.log(50), rel=0.01)


def test_approach_from_below_and_from_above_with_ringing():
    """An underdamped response overshoots: the settle time is the last exit from the band."""
    t = np.linspace(0, 4e-6, 40001)
    s = np.clip(t - T_START, 0, None)
    wd, alpha = 2 * math.pi * 5e6, 1 / (150e-9)
    below = np.where(t >= T_START, 1 - np.exp(-alpha * s) * np.cos(wd * s), 0.0)
    above = 2 - below
    for wave, final in ((below, 1.0), (above, 1.0)):
        got = settle_time(t, wave, T_START)
        outside = np.abs(wave - final) > 0.02
        last = t[np.nonzero(outside)[0][-1]]
        assert got == pytest.approx(last - T_START, abs=2 * (t[1] - t[0]))
        # the envelope bound: exp(-alpha s) = 0.02 gives the latest possible time
        assert got <= math.log(50) / alpha + 1e-9


def test_peak_ratio_rising_with_overshoot_and_falling():
    t = np.linspace(0, 3e-6, 3001)
    y = np.where(t >= T_START, 1.0, 0.0)
    y[(t > 1.2e-6) & (t < 1.3e-6)] = 1.4
    assert peak_ratio(t, y, T_START) == pytest.approx(1.4, rel=1e-6)
    t, y = exponential(initial=3.0, final=1.0)
    # a falling waveform's peak is its value at the start
    assert peak_ratio(t, y, T_START) == pytest.approx(3.0, rel=1e-3)


def test_final_value_is_the_mean_of_the_tail():
    t = np.linspace(0, 1, 101)
    y = np.where(t >= 0.99, 2.0, 1.0)
    assert final_value(t, y, tail=0.015) == pytest.approx(2.0)


def test_worst_picks_the_largest_in_both_orders():
    assert worst({"a": 1.2, "b": 1.45}) == ("b", 1.45)
    assert worst({"b": 1.45, "a": 1.2}) == ("b", 1.45)
    assert worst({"a": 1.45, "b": 1.2}) == ("a", 1.45)


@pytest.mark.parametrize(
    "t, y",
    [
        ([], []),
        ([0.0, 1.0], [0.0, 1.0]),
        ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 1.0, 1.0]),
        ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ],
)
def test_garbled_input_raises(t, y):
    with pytest.raises(MeasureError):
        settle_time(t, y, 0.5)
    with pytest.raises(MeasureError):
        peak_ratio(t, y, 0.5)


def test_unsettled_record_raises():
    t = np.linspace(0, 1e-6, 1001)
    y = np.where(t > 0.1e-6, 1 - np.exp(-(t - 0.1e-6) / 1e-6), 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, y, 0.1e-6)


def test_start_outside_record_and_zero_final_raise():
    t, y = exponential()
    with pytest.raises(MeasureError):
        settle_time(t, y, 5e-6)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), T_START)
    with pytest.raises(MeasureError):
        peak_ratio(t, -y, T_START)


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": float("nan")})


# ---- meas.wake_post on synthetic wrdata files (written into pytest's tmp_path)

from meas import wake_post  # noqa: E402


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def wake_folder(folder, peak_a=1.2, peak_b=1.4, iq=26.9e-3, peak_c=1.1, off_b=0.0, late_c=0.0):
    """Synthetic records: main with en at 2 us; a, b and c each with a bump at 3 us. In b, vddio
    rises at 2.5 us (good at 2.6 us) and off_b flows until then; in c, the supplies are good at
    2.6 us and the current steps to iq late_c seconds later."""
    t = np.linspace(0, 6e-6, 6001)
    t_en = 2e-6
    ven = np.where(t >= t_en, 1.2, 0.0)
    iarr = np.where(t >= t_en, iq * (1 - np.exp(-(t - t_en) / TAU)), 0.0)
    ones = np.ones_like(t)
    write_wrdata(folder / "wake_main.txt", {
        "time": t, "iarr": iarr, "ipd": 6e-3 * ones, "ven": ven, "vvcc": 1.2 * ones,
        "vvio": 3.3 * ones, "vdvdd": 1.2 * ones, "vrfout": 1e-6 * ones, "ivcc": 30e-3 * ones,
        "ivio": 1e-3 * ones, "idvdd": 0 * ones})
    ramp = np.clip((t - 2.5e-6) / 0.1e-6, 0, 1)
    for run, peak in (("a", peak_a), ("b", peak_b), ("c", peak_c)):
        bump = np.where((t > 3e-6) & (t < 3.1e-6), peak * iq, np.where(t < t_en, 0.0, iq))
        columns = {"time": t, "iarr": bump, "ven": ven, "vvcc": 1.2 * ones, "vvio": 3.3 * ones}
        if run == "b":
            columns["iarr"] = np.where(t < 2.6e-6, off_b, bump)
            columns["vvio"] = 3.3 * ramp
        if run == "c":
            columns["iarr"] = np.where(t < 2.6e-6 + late_c, 0.0, bump)
            columns["ven"] = 1.2 * ramp
            columns["vvio"] = 3.3 * np.clip((t - 1e-6) / 1e-6, 0, 1)
        if run != "a":
            columns["vdvdd"] = 1.2 * ramp
            columns["vvcc"] = 1.2 * np.clip((t - 0.1e-6) / 1e-6, 0, 1)
        write_wrdata(folder / f"wake_{run}.txt", columns)


def test_wake_post_figures(tmp_path):
    wake_folder(tmp_path, iq=25.555e-3)
    got = wake_post.figures(tmp_path)
    assert got["settle_us"] == pytest.approx(TAU * math.log(50) * 1e6, rel=0.02)
    assert got["iq_err_pct"] == pytest.approx(5.0, rel=1e-3)
    assert got["pq_mw"] == pytest.approx(1.2 * 30 + 3.3 * 1, rel=1e-6)
    assert got["ipd_ma"] == pytest.approx(6.0)
    assert got["rfout_dc_ua"] == pytest.approx(1e-6 / 50 * 1e6)


def test_wake_post_peak_ratio_is_the_worse_run_in_both_orders(tmp_path):
    (tmp_path / "ab").mkdir()
    (tmp_path / "ba").mkdir()
    wake_folder(tmp_path / "ab", peak_a=1.2, peak_b=1.4)
    wake_folder(tmp_path / "ba", peak_a=1.4, peak_b=1.2)
    assert wake_post.figures(tmp_path / "ab")["peak_ratio"] == pytest.approx(1.4, rel=1e-3)
    assert wake_post.figures(tmp_path / "ba")["peak_ratio"] == pytest.approx(1.4, rel=1e-3)


def test_wake_post_peak_ratio_sees_run_c(tmp_path):
    wake_folder(tmp_path, peak_a=1.1, peak_b=1.2, peak_c=1.45)
    assert wake_post.figures(tmp_path)["peak_ratio"] == pytest.approx(1.45, rel=1e-3)


def test_wake_post_off_current_while_vddio_is_down(tmp_path):
    (tmp_path / "low").mkdir()
    (tmp_path / "high").mkdir()
    wake_folder(tmp_path / "low", off_b=0.1e-3)
    wake_folder(tmp_path / "high", off_b=5.38e-3)
    # 0.1 mA and 5.38 mA over 26.9 mA; main and c carry nothing before en
    assert wake_post.figures(tmp_path / "low")["off_pct"] == pytest.approx(0.1 / 26.9 * 100, rel=1e-3)
    assert wake_post.figures(tmp_path / "high")["off_pct"] == pytest.approx(20.0, rel=1e-3)


def test_wake_post_late_settle_from_the_last_supply(tmp_path):
    (tmp_path / "prompt").mkdir()
    (tmp_path / "late").mkdir()
    wake_folder(tmp_path / "prompt", late_c=0.3e-6)
    wake_folder(tmp_path / "late", late_c=1.2e-6)
    # c's supplies reach 95 % at 2.595 us; its bump at 3 to 3.1 us leaves the band in both
    prompt = wake_post.figures(tmp_path / "prompt")["late_settle_us"]
    late = wake_post.figures(tmp_path / "late")["late_settle_us"]
    assert prompt == pytest.approx(3.1 - 2.595, abs=0.01)
    assert late == pytest.approx(2.6 + 1.2 - 2.595, abs=0.01)


def test_wake_post_final_error_against_26_9_ma(tmp_path):
    wake_folder(tmp_path, iq=2 * 26.9e-3)
    assert wake_post.figures(tmp_path)["late_err_pct"] == pytest.approx(100.0, rel=1e-3)


def test_wake_post_missing_run_or_vector_raises(tmp_path):
    wake_folder(tmp_path)
    (tmp_path / "wake_b.txt").unlink()
    with pytest.raises(MeasureError):
        wake_post.figures(tmp_path)
    wake_folder(tmp_path)
    text = (tmp_path / "wake_c.txt").read_text().replace("vdvdd", "vdvxx", 1)
    (tmp_path / "wake_c.txt").write_text(text)
    with pytest.raises(MeasureError):
        wake_post.figures(tmp_path)
    wake_folder(tmp_path)
    text = (tmp_path / "wake_main.txt").read_text().replace("ipd", "ipx", 1)
    (tmp_path / "wake_main.txt").write_text(text)
    with pytest.raises(MeasureError):
        wake_post.figures(tmp_path)


def test_wake_post_late_figures_from_runs_b_and_c_alone(tmp_path):
    (tmp_path / "all").mkdir()
    (tmp_path / "bc").mkdir()
    wake_folder(tmp_path / "all", late_c=1.2e-6, iq=2 * 26.9e-3)
    wake_folder(tmp_path / "bc", late_c=1.2e-6, iq=2 * 26.9e-3)
    for run in ("main", "a"):
        (tmp_path / "bc" / f"wake_{run}.txt").unlink()
    every = wake_post.figures(tmp_path / "all")
    late = wake_post.late_figures(tmp_path / "bc")
    assert set(late) == {"late_settle_us", "late_err_pct"}
    assert late["late_settle_us"] == pytest.approx(every["late_settle_us"], rel=1e-12)
    assert late["late_settle_us"] == pytest.approx(2.6 + 1.2 - 2.595, abs=0.01)
    assert late["late_err_pct"] == pytest.approx(100.0, rel=1e-3)
    # the full figures need the main run
    with pytest.raises(MeasureError):
        wake_post.figures(tmp_path / "bc")


def test_wake_post_late_worst_in_both_orders(tmp_path):
    (tmp_path / "c_late").mkdir()
    (tmp_path / "b_late").mkdir()
    wake_folder(tmp_path / "c_late", late_c=1.2e-6)
    wake_folder(tmp_path / "b_late", late_c=0.0)
    # b: the current steps to iq 1.2 us after its supplies are good, c at once
    text = (tmp_path / "c_late" / "wake_c.txt").read_text()
    (tmp_path / "b_late" / "wake_b.txt").write_text(text)
    c_late = wake_post.late_figures(tmp_path / "c_late")["late_settle_us"]
    b_late = wake_post.late_figures(tmp_path / "b_late")["late_settle_us"]
    assert c_late == pytest.approx(b_late, rel=1e-12)
    assert c_late == pytest.approx(2.6 + 1.2 - 2.595, abs=0.01)


def test_wake_post_late_missing_run_raises(tmp_path):
    wake_folder(tmp_path)
    (tmp_path / "wake_c.txt").unlink()
    with pytest.raises(MeasureError):
        wake_post.late_figures(tmp_path)


def test_settled_peak_ratio_against_another_records_final():
    t = np.linspace(0, 10e-6, 10001)
    y = 26e-3 * (1 - np.exp(-t / 0.5e-6)) + 13e-3 * np.exp(-((t - 1e-6) / 0.1e-6) ** 2)
    # peak about 1.43 x 26 mA near 1 us; the record ends settled at 26 mA
    expected = float(np.max(y)) / 26e-3
    assert settled_peak_ratio(t, y, 0.0, 26e-3) == pytest.approx(expected, rel=1e-9)
    # a factor of 2 in the reference shows
    assert settled_peak_ratio(t, y, 0.0, 26e-3) > 1.3


def test_settled_peak_ratio_refuses_a_record_still_moving():
    t = np.linspace(0, 7e-6, 7001)
    y = 26e-3 * np.clip((t - 5e-6) / 3e-6, 0, 1)   # a slow wake cut off at 14 of 26 mA
    with pytest.raises(MeasureError):
        settled_peak_ratio(t, y, 0.0, 26e-3)
    with pytest.raises(MeasureError):
        settled_peak_ratio(t, y, 0.0, 0.0)
