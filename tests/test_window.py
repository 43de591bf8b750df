#==============================================================================
# test_window.py    Tests of the window margins and enable settling
#==============================================================================
"""Known margins and settling times on made-up test-mode records, both orders, bad input."""

import numpy as np
import pytest

from meas import MeasureError, window

VDD = 1.2
CLOCK = 100e-9
T = np.arange(0, 30e-6, 2e-9)


def sequence(drops, settle=0.3e-6, defective=None):
    """A test sequence: tm rises at 1 us, cell k enabled at 1 + 2.2 k us (en0 high throughout),
    strobed 1.2 and 1.4 us later; vcc_pa = 1.2 V less the cell's drop, reached exponentially
    with time constant settle / 7 (within 1 mV of a 1 V step after settle)."""
    tm = np.where(T >= 1e-6, VDD, 0.0)
    strobe = np.zeros_like(T)
    enables = [np.full_like(T, VDD)] + [np.zeros_like(T) for _ in range(7)]
    vcc_pa = np.full_like(T, VDD)
    for k in range(8):
        start = 1e-6 + 2.2e-6 * k
        if k:
            enables[k] = np.where((T >= start) & (T < start + 2.2e-6), VDD, 0.0)
        for delay in (1.2e-6, 1.4e-6):
            strobe[(T >= start + delay) & (T < start + delay + CLOCK)] = VDD
        previous = VDD - drops[k - 1] if k else VDD
        inside = (T >= start) & (T < start + 2.2e-6)
        tau = settle / np.log(1.0 / 1e-3)
        vcc_pa[inside] = VDD - drops[k] + (previous - VDD + drops[k]) * np.exp(-(T[inside] - start) / tau)
    vcc_pa[T >= 1e-6 + 2.2e-6 * 8] = VDD
    return tm, strobe, enables, vcc_pa


DROPS = np.array([0.160, 0.158, 0.162, 0.165, 0.155, 0.160, 0.161, 0.159])
TAP_LO, IWIN = VDD - 0.150, VDD - 0.175          # the low edge 10 mV above 160 mV, high 15 below


def test_margins_known():
    tm, strobe, _, vcc_pa = sequence(DROPS)
    got = window.margins(T, strobe, vcc_pa, np.full_like(T, TAP_LO), np.full_like(T, IWIN), VDD)
    # least: cell 4 at 155 mV is 5 mV over the low edge; cell 3 at 165 mV is 10 mV under the high
    assert got == {"healthy_margin_mv": pytest.approx(5.0, abs=0.05)}


@pytest.mark.parametrize("drops", [DROPS, DROPS[::-1]])
def test_defective_cell_left_out_of_healthy(drops):
    drops = drops.copy()
    bad = 5
    drops[bad] = 0.120                                 # doubled R_E: 30 mV under the low edge
    tm, strobe, _, vcc_pa = sequence(drops)
    got = window.margins(T, strobe, vcc_pa, np.full_like(T, TAP_LO), np.full_like(T, IWIN), VDD, defective=bad)
    assert got["healthy_margin_mv"] == pytest.approx(5.0, abs=0.05)
    assert got["defect_margin_mv"] == pytest.approx(30.0, abs=0.05)


def test_settling_known():
    tm, strobe, enables, vcc_pa = sequence(DROPS, settle=0.5e-6)
    got = window.enable_settling(T, enables, tm, strobe, vcc_pa, VDD)
    # cell 0 steps 160 mV from tm's rise; cell 4 steps 10 mV from cell 3, the most of the others
    assert got["settle_tm_us"] == pytest.approx(0.5 * np.log(160) / np.log(1000), rel=0.03)
    assert got["settle_cell"] == 4
    assert got["settle_max_us"] == pytest.approx(0.5 * np.log(10) / np.log(1000), rel=0.03)
    reverse = sequence(DROPS[::-1], settle=0.5e-6)
    got = window.enable_settling(T, reverse[2], reverse[0], reverse[1], reverse[3], VDD)
    assert got["settle_cell"] == 4 and got["settle_max_us"] == pytest.approx(0.5 * np.log(10) / np.log(1000), rel=0.03)


def test_repeated_time_points_are_read_once():
    tm, strobe, enables, vcc_pa = sequence(DROPS)
    k = np.arange(len(T))
    twice = np.sort(np.concatenate((k, k[::97])))
    got = window.margins(T[twice], strobe[twice], vcc_pa[twice], np.full(len(twice), TAP_LO),
                         np.full(len(twice), IWIN), VDD)
    assert got == {"healthy_margin_mv": pytest.approx(5.0, abs=0.05)}
    got = window.enable_settling(T[twice], [e[twice] for e in enables], tm[twice], strobe[twice], vcc_pa[twice], VDD)
    assert got["settle_cell"] == 4


def test_wrong_strobe_count_fails():
    tm, strobe, enables, vcc_pa = sequence(DROPS)
    strobe[T > 15e-6] = 0
    with pytest.raises(MeasureError, match="strobes"):
        window.margins(T, strobe, vcc_pa, np.full_like(T, TAP_LO), np.full_like(T, IWIN), VDD)
    with pytest.raises(MeasureError, match="strobes"):
        window.enable_settling(T, enables, tm, strobe, vcc_pa, VDD)
    with pytest.raises(MeasureError, match="not a rising time series"):
        window.rising_edges(T[::-1], strobe, 0.6, "strobe")
