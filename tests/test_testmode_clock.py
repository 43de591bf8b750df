#==============================================================================
# test_testmode_clock.py    Tests of the testmode decks' digital clock
#==============================================================================
"""clock_events in meas/testmode_run.py: the d_source lines of the sequencer's 10 MHz clock."""

import numpy as np
import pytest

from meas.testmode_run import CLK_PERIOD, T_CLK, clock_events


def edges(text):
    """(times, states) of the event lines, comments and the t = 0 line left out."""
    rows = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert rows[0] == ["0", "0s"]
    return np.array([float(t) for t, _ in rows[1:]]), [state for _, state in rows[1:]]


def test_edges_at_half_periods_rising_first():
    times, states = edges(clock_events(1e-6))
    assert times[0] == pytest.approx(50.5e-9, abs=1e-15)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, 50e-9), abs=1e-15)
    assert states == ["1s", "0s"] * (len(states) // 2) + ["1s"] * (len(states) % 2)


@pytest.mark.parametrize("t_stop", [0.3e-6, 25e-6])
def test_clock_runs_past_the_end_and_no_further(t_stop):
    times, _ = edges(clock_events(t_stop))
    assert times[-1] > t_stop
    assert times[-2] <= t_stop
    # every falling edge a whole period after T_CLK + half a period
    falls = times[1::2]
    k = (falls - T_CLK - CLK_PERIOD / 2) / CLK_PERIOD
    assert k == pytest.approx(np.round(k), abs=1e-6)
