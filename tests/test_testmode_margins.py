#==============================================================================
# test_testmode_margins.py    Tests of the margins over mismatch
#==============================================================================
"""The netlist edits, probe schedule and checks of meas/testmode_run.py's margins run, and the
margins and trip search of meas/window.py, on made-up inputs with known answers."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, window
from meas.testmode_run import (BenchError, FAULT_BYPASS, RESET_V, T_DECIDE, T_RESET, T_TEST,
                               check_word, fault_netlist, fault_tail, instance_nodes,
                               logical_lines, probe_netlist, probe_schedule, same_draws,
                               split_subckt)

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "testmode_edit_schematic.spice").read_text()
EXTRACTED = (CASES / "testmode_edit_extracted.spice").read_text()
BLOCK = (CASES / "testmode_probe_block.spice").read_text()
ERRORS = (BenchError, MeasureError)
VDD = 1.2
MV = 1e-3


# ---- netlist edits -------------------------------------------------------------------------

def devices(text, name="pa_array"):
    return [line.split()[0] for line in split_subckt(text, name)[2]]


@pytest.mark.parametrize("text, emitter", [(SCHEMATIC, "e{}"), (EXTRACTED, "net2{}")])
def test_fault_netlist_renames_nodes_only(text, emitter):
    out, params = fault_netlist(text)
    # the same devices in the same order: every device keeps its draw
    assert devices(out) == devices(text)
    before, after = split_subckt(text, "pa_array")[2], split_subckt(out, "pa_array")[2]
    for k in range(8):
        old = emitter.format(k)
        assert not any(old in line.split() for line in after)
        touched = [b for a, b in zip(before, after) if old in a.split()]
        assert touched and all(f"fault_e{k}" in line.split() for line in touched)
        (re_line,) = [line for line in after if instance_nodes(line, "rsil")
                      and f"fault_r{k}" in line.split()]
        name, nodes, rest = instance_nodes(re_line, "rsil")
        assert set(nodes[:2]) == {f"fault_e{k}", f"fault_r{k}"}
        assert sorted(params[k]) == ["l=8.7%du" % k, "w=2u"]
    # the ports keep their names, and every line outside pa_array is untouched
    old_parts, new_parts = split_subckt(text, "pa_array"), split_subckt(out, "pa_array")
    assert new_parts[1] == old_parts[1]
    assert new_parts[0] == old_parts[0] and new_parts[3] == old_parts[3]


def test_fault_netlist_refuses():
    re2 = "XRE2 e2 g2 gnd rsil w=2u l=8.72u"
    with pytest.raises(ERRORS):
        fault_netlist(SCHEMATIC.replace(re2, re2 + "\nXRE2p e2 g2 gnd rsil w=2u l=8.72u"))
    with pytest.raises(ERRORS):
        fault_netlist(SCHEMATIC.replace(re2, "XRE2 b2 g2 gnd rsil w=2u l=8.72u"))
    with pytest.raises(ERRORS):
        fault_netlist(SCHEMATIC.replace(".subckt pa_array", ".subckt pa_old"))


PARAMS = {k: [f"w=2u", f"l=8.7{k}u"] for k in range(8)}


def tail_lines(*args):
    return [line.split() for line in fault_tail(PARAMS, *args).splitlines() if not line.startswith("*")]


@pytest.mark.parametrize("kind, cells, shorts, open_", [
    ("healthy", range(8), [], []),
    ("short", range(8), list(range(8)), []),
    ("short", [2], [2], []),
    ("double", range(8), [], list(range(8))),
    ("double", [5], [], [5]),
])
def test_fault_tail(kind, cells, shorts, open_):
    lines = tail_lines(kind, cells)
    extras = [w for w in lines if w[0].startswith("Xfault_extra")]
    assert [w[1:5] for w in extras] == [[f"fault_r{k}", "0", "0", "rsil"] for k in range(8)]
    assert [w[5:] for w in extras] == [PARAMS[k] for k in range(8)]
    bypass = {int(w[0][-1]) for w in lines if w[0].startswith("Rfault_bypass")}
    assert bypass == set(range(8)) - set(open_)
    short = {int(w[0][-1]) for w in lines if w[0].startswith("Rfault_short")}
    assert short == set(shorts)
    for w in lines:
        if w[0].startswith("R"):
            assert float(w[3]) == FAULT_BYPASS <= 1e-3
        if w[0].startswith("Rfault_short"):
            assert w[1:3] == [f"fault_e{w[0][-1]}", f"fault_r{w[0][-1]}"]
    with pytest.raises(ERRORS):
        fault_tail(PARAMS, "open")


def test_probe_netlist():
    pwl = {"lo": [(0, 0.04), (1e-6, -0.002)], "hi": [(0, -0.04), (2e-6, 0.003)]}
    out = probe_netlist(BLOCK, pwl)
    body = split_subckt(out, "test_block")[2]
    (clo,) = [line for line in body if line.startswith("XCLO")]
    (chi,) = [line for line in body if line.startswith("XCHI")]
    assert clo.split()[1:3] == ["tap_lo", "probe_lo_n"]
    assert chi.split()[1:3] == ["iwin", "probe_hi_n"]
    assert clo.split()[3:] == "pb tmb_h strobe tm win_lo vddio dvdd gnd test_block_cmp".split()
    assert "Vprobe_lo tap_lo probe_lo_n pwl(0 0.04 1e-06 -0.002)" in body
    assert "Vprobe_hi iwin probe_hi_n pwl(0 -0.04 2e-06 0.003)" in body
    # the level shifter's own XCLO is left alone, and nothing but plain sources is added
    assert "XCLO outb in gnd gnd sg13_hv_nmos w=4u l=0.45u" in out.splitlines()
    assert [d for d in devices(out, "test_block") if not d.startswith("V")] == devices(BLOCK, "test_block")
    with pytest.raises(ERRORS):
        probe_netlist(BLOCK.replace("XCHI", "XCHX"), pwl)


def value_at(pwl, t):
    times, values = zip(*pwl)
    assert all(b > a for a, b in zip(times, times[1:]))
    return np.interp(t, times, values)


def test_undecided_reads_move_the_trip_outward():
    # a rise test that reads mid-rail at 2 mV (trip 1.9 mV) counts as not switched
    search = window.TripSearch("rise", -16 * MV, 16 * MV)
    for _ in range(4):
        levels = search.levels()
        reads = [1 if v > 2.2 * MV else None if v > 1.9 * MV else 0 for v in levels]
        search.update(levels, window.switched(reads, "rise"))
    middle, half = search.trip()
    assert abs(middle - 2.2 * MV) <= half


def test_probe_schedule():
    tests = [("rise", -2 * MV, 5 * MV), ("fall", 1 * MV, -3 * MV), ("rise", 4 * MV, -1 * MV)]
    pwl, reads = probe_schedule(tests)
    assert len(reads) == 3
    for i, ((direction, lo, hi), (far, decide)) in enumerate(zip(tests, reads)):
        start = T_TEST + i * (T_RESET + T_DECIDE)
        assert start < far < start + T_RESET < decide < start + T_RESET + T_DECIDE
        assert decide == pytest.approx(start + T_RESET + T_DECIDE, abs=5e-9)
        sign = -1 if direction == "rise" else 1
        for side, level in (("lo", lo), ("hi", hi)):
            assert value_at(pwl[side], far) == pytest.approx(sign * RESET_V)
            assert value_at(pwl[side], decide) == pytest.approx(level)
            assert value_at(pwl[side], start + T_RESET + 0.1e-6) == pytest.approx(level)


# ---- margins -------------------------------------------------------------------------------

TRIPS = {"lo_rise": 2.0 * MV, "lo_fall": -3.0 * MV, "hi_rise": 1.0 * MV, "hi_fall": -4.0 * MV}


def inputs(low_cells, high_cells):
    low = np.repeat(np.array(low_cells, dtype=float)[:, None], 2, axis=1)
    high = np.repeat(np.array(high_cells, dtype=float)[:, None], 2, axis=1)
    return low, high


@pytest.mark.parametrize("flip", [False, True])
def test_cell_margins_known(flip):
    low_cells = np.array([40, 38, 41, 39, 30, 40, 40, 40]) * MV
    high_cells = -np.array([40, 41, 20, 39, 40, 40, 42, 40]) * MV
    if flip:
        low_cells, high_cells = low_cells[::-1], high_cells[::-1]
    low, high = inputs(low_cells, high_cells)
    low[3, 1] -= 1 * MV                      # the second strobe of cell 3 lower
    got = window.cell_margins("healthy", low, high, TRIPS)
    # low edge: input - 2 mV (rise); high edge: -4 mV (fall) - input
    want = np.minimum(low.min(axis=1) - 2 * MV, -4 * MV - high.max(axis=1))
    assert got == pytest.approx(want, abs=1e-12)
    cell = 5 if flip else 2
    assert got.argmin() == cell and got.min() == pytest.approx(16 * MV)


def test_fault_margins_use_the_switching_trip():
    low, high = inputs(np.full(8, -20 * MV), np.full(8, 500 * MV))
    low[6] = -2.5 * MV
    high[1] = 30 * MV
    double = window.cell_margins("double", low, high, TRIPS)
    short = window.cell_margins("short", low, high, TRIPS)
    # double: -3 mV (fall) - input; short: input - 1 mV (rise)
    assert double == pytest.approx(np.where(np.arange(8) == 6, -0.5 * MV, 17 * MV))
    assert short == pytest.approx(np.where(np.arange(8) == 1, 29 * MV, 499 * MV))
    swapped = dict(TRIPS, lo_fall=TRIPS["lo_rise"], lo_rise=TRIPS["lo_fall"])
    assert window.cell_margins("double", low, high, swapped)[6] == pytest.approx(4.5 * MV)


def test_cell_margins_refuse():
    low, high = inputs(np.zeros(8), np.zeros(8))
    with pytest.raises(MeasureError):
        window.cell_margins("healthy", low[:7], high[:7], TRIPS)
    with pytest.raises(MeasureError):
        window.cell_margins("healthy", low, high, {k: v for k, v in TRIPS.items() if k != "hi_fall"})
    with pytest.raises(MeasureError):
        window.cell_margins("open", low, high, TRIPS)


def test_levels_read():
    t = np.linspace(0, 10e-6, 1001)
    d = np.where(t < 3e-6, 0.0, np.where(t < 6e-6, VDD, 0.5 * VDD))
    assert window.levels_read(t, d, [1e-6, 4e-6, 8e-6, 2.9e-6], VDD) == [0, 1, None, 0]
    with pytest.raises(MeasureError):
        window.levels_read(t, d, [11e-6], VDD)
    with pytest.raises(MeasureError):
        window.levels_read(t[::-1], d, [1e-6], VDD)


# ---- trip search -----------------------------------------------------------------------------

def search_with(direction, trip, rounds=4, **kw):
    search = window.TripSearch(direction, -16 * MV, 16 * MV, **kw)
    for _ in range(rounds):
        levels = search.levels()
        switched = [(v > trip) if direction == "rise" else (v < trip) for v in levels]
        search.update(levels, switched)
    return search.trip()


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("trip", [-11.3 * MV, -0.2 * MV, 2.71 * MV, 15.9 * MV])
def test_search_finds_known_trip(direction, trip):
    middle, half = search_with(direction, trip)
    assert half == pytest.approx(32 * MV / 4 ** 4 / 2)
    assert abs(middle - trip) <= half


def test_search_levels_in_order_of_use():
    search = window.TripSearch("rise", -16 * MV, 16 * MV)
    assert search.levels() == pytest.approx(np.array([-16, -8, 0, 8, 16]) * MV)
    levels = search.levels()[::-1]           # results given in any order
    search.update(levels, [v > 3 * MV for v in levels])
    assert (search.low, search.high) == pytest.approx((0, 8 * MV))
    assert search.levels() == pytest.approx(np.array([2, 4, 6]) * MV)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_search_refuses(direction):
    # a trip outside the bracket, a swapped direction, an undecided read, a non-monotonic result
    for trip in (20 * MV, -20 * MV):
        with pytest.raises(MeasureError, match="outside"):
            search_with(direction, trip)
    other = "fall" if direction == "rise" else "rise"
    search = window.TripSearch(direction, -16 * MV, 16 * MV)
    levels = search.levels()
    with pytest.raises(MeasureError):
        search.update(levels, [(v > 0) if other == "rise" else (v < 0) for v in levels])
    with pytest.raises(MeasureError, match="undecided"):
        search.update(levels, [True, None, True, True, True])
    # an undecided read never counts as switched
    assert window.switched([1, None, 0], direction) == ([True, False, False] if direction == "rise"
                                                        else [False, False, True])
    with pytest.raises(MeasureError, match="monotonic"):
        search.update(levels, [False, True, False, True, True] if direction == "rise"
                      else [True, False, True, False, False])
    with pytest.raises(MeasureError):
        window.TripSearch(direction, -1, 1).trip()


# ---- checks ----------------------------------------------------------------------------------

def test_check_word():
    margins = np.array([5, 6, 7, 0.05, 8, 9, 10, 11]) * MV
    check_word("healthy", 0b11110111, margins, 0.1 * MV)      # cell 3 too close to judge
    check_word("double", 0, margins, 0.1 * MV)
    with pytest.raises(MeasureError, match="cell 5"):
        check_word("healthy", 0b11011111, margins, 0.1 * MV)
    with pytest.raises(MeasureError, match="cell 0"):
        check_word("short", 0b00000001, margins, 0.1 * MV)


def test_same_draws():
    names = [f"@q.xdut.xarr.xq{k}{d}.qnpn13g2[ic]" for k in range(8) for d in "ab"]
    t = np.linspace(0, 5e-6, 11)
    base = {"time": t} | {n: np.full_like(t, 1.6e-3 + 1e-5 * i) for i, n in enumerate(names)}
    reference = np.array([base[a][0] + base[b][0] for a, b in zip(names[0::2], names[1::2])])
    same_draws(reference, base, "copy")
    moved = dict(base)
    moved[names[9]] = base[names[9]] * 1.001
    with pytest.raises(MeasureError, match="draws"):
        same_draws(reference, moved, "moved")


# ---- time step tried in turn -------------------------------------------------------------------

def fake_runs(monkeypatch, tmp_path, outcomes):
    """run_ngspice replaced: each call takes the next outcome (an error text, or None to write a
    record); returns the list of time steps that the decks asked for."""
    import re

    from meas import testmode_run

    asked = []

    def fake(folder, deck_name, log, label, timeout_s):
        asked.append(float(re.search(r"(?m)^tran (\S+) ", (folder / deck_name).read_text())[1]))
        outcome = outcomes[len(asked) - 1]
        if outcome:
            raise BenchError(f"{label}: ngspice exit 1; {outcome}")
        (folder / "trip.txt").write_text("time v(tm)\n0 0\n1e-6 1.2\n")
        return ""

    monkeypatch.setattr(testmode_run, "run_ngspice", fake)
    setup = type("Setup", (), {"dir": tmp_path, "vdd": VDD, "header": tmp_path / "h.spice",
                               "stdcells": None, "tops": []})()
    deck = lambda step: f"* trip\ntran {step:.9g} 1e-06\n"
    return asked, lambda: testmode_run.run_stepped(setup, "trip", deck, testmode_run.STEPS)


def test_trip_deck_tries_smaller_steps(monkeypatch, tmp_path):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 1.5e-05"
    asked, run = fake_runs(monkeypatch, tmp_path, [stall, None])
    cols = run()
    assert asked == [20e-9, 5e-9] and cols["v(tm)"][-1] == 1.2


def test_trip_deck_other_errors_and_the_last_step_fail(monkeypatch, tmp_path):
    asked, run = fake_runs(monkeypatch, tmp_path, ["Error: no such vector"])
    with pytest.raises(BenchError, match="no such vector"):
        run()
    assert asked == [20e-9]
    stall = "Timestep too small"
    asked, run = fake_runs(monkeypatch, tmp_path, [stall, stall, stall])
    with pytest.raises(BenchError, match="too small"):
        run()
    assert asked == [20e-9, 5e-9, 2e-9]
