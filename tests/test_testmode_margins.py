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
                               HALF_CASES, check_word, fault_head, fault_netlist, fault_tail,
                               half_figures, half_names, instance_nodes, probe_netlist,
                               probe_schedule, same_draws, split_subckt)

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "testmode_edit_schematic.spice").read_text()
EXTRACTED = (CASES / "testmode_edit_extracted.spice").read_text()
BLOCK = (CASES / "testmode_probe_block.spice").read_text()
ERRORS = (BenchError, MeasureError)
VDD = 1.2
MV = 1e-3


# ---- netlist edits -------------------------------------------------------------------------

HALF_NAMES = [f"{k}{h}" for k in range(8) for h in "ab"]


def devices(text, name="pa_array"):
    return [line.split()[0] for line in split_subckt(text, name)[2]]


def re_length(half):
    """The test cases' R_E length of a half ("2a"), as written there."""
    return f"l=18.{(70 if half[-1] == 'a' else 80) + int(half[:-1])}u"


@pytest.mark.parametrize("text", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
def test_fault_netlist_renames_nodes_only(text):
    out, params = fault_netlist(text)
    # the same devices in the same order: every device keeps its draw
    assert devices(out) == devices(text)
    before, after = split_subckt(text, "pa_array")[2], split_subckt(out, "pa_array")[2]
    assert sorted(params) == sorted(HALF_NAMES)
    for half in HALF_NAMES:
        old = f"e{half}"
        assert not any(old in line.split() for line in after)
        touched = [b for a, b in zip(before, after) if old in a.split()]
        assert len(touched) >= 3 and all(f"fault_e{half}" in line.split() for line in touched)
        (re_line,) = [line for line in after if f"fault_r{half}" in line.split()]
        name, nodes, rest = instance_nodes(re_line, "rsil")
        assert set(nodes[:2]) == {f"fault_e{half}", f"fault_r{half}"} and nodes[2] == "gnd"
        assert sorted(params[half]) == sorted(rest) == [re_length(half), "w=2u"]
    # only the sixteen R_E lose their gnd end; every other gnd stays
    count = lambda lines: sum(line.split()[1:].count("gnd") for line in lines)
    assert count(before) - count(after) == 16
    # the ports keep their names, and every line outside pa_array is untouched
    old_parts, new_parts = split_subckt(text, "pa_array"), split_subckt(out, "pa_array")
    assert new_parts[1] == old_parts[1]
    assert new_parts[0] == old_parts[0] and new_parts[3] == old_parts[3]


def test_fault_netlist_keeps_the_input_order_of_ends():
    out, _ = fault_netlist(EXTRACTED)
    body = split_subckt(out, "pa_array")[2]
    assert "X21 fault_r2b fault_e2b gnd rsil l=18.82u w=2u" in body
    assert "X20 fault_e2a fault_r2a gnd rsil l=18.72u w=2u" in body


RE2A = "XRE2a e2a gnd gnd rsil w=2u l=18.72u"
FAULT_REFUSED = {
    "two_rsil": SCHEMATIC.replace(RE2A, RE2A + "\nXRE2p e2a gnd gnd rsil w=2u l=18.72u"),
    "emitter_not_on_rsil": SCHEMATIC.replace(RE2A, "XRE2a b2a gnd gnd rsil w=2u l=18.72u"),
    "not_to_gnd": SCHEMATIC.replace(RE2A, "XRE2a e2a g2 gnd rsil w=2u l=18.72u"),
    "emitter_a_port": SCHEMATIC.replace("b7 gnd", "b7 e2a gnd", 1),
    "no_gnd_port": SCHEMATIC.replace("b7 gnd", "b7 vee", 1),
    "no_pa_array": SCHEMATIC.replace(".subckt pa_array", ".subckt pa_old"),
    "old_cell_form": """.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 gnd
XQ2a col bb2 e2 gnd npn13G2 Nx=4
XRE2 e2 g2 gnd rsil w=2u l=8.71u
.ends pa_array
""",
}


@pytest.mark.parametrize("case", list(FAULT_REFUSED))
def test_fault_netlist_refuses(case):
    assert FAULT_REFUSED[case] != SCHEMATIC
    with pytest.raises(ERRORS):
        fault_netlist(FAULT_REFUSED[case])


PARAMS = {half: ["w=2u", re_length(half)] for half in HALF_NAMES}


def tail_lines(*args):
    return [line.split() for line in fault_tail(PARAMS, *args).splitlines() if not line.startswith("*")]


def halves_of(lines, prefix):
    return {w[0][len(prefix):] for w in lines if w[0].startswith(prefix)}


@pytest.mark.parametrize("kind, defective, shorts, open_", [
    ("healthy", None, [], []),
    ("short", None, HALF_NAMES, []),
    ("short", half_names([2]), ["2a", "2b"], []),
    ("short", ["2a"], ["2a"], []),
    ("short", ["5b"], ["5b"], []),
    ("double", None, [], HALF_NAMES),
    ("double", half_names([5]), [], ["5a", "5b"]),
    ("double", ["5a"], [], ["5a"]),
    ("double", ["2b"], [], ["2b"]),
])
def test_fault_tail(kind, defective, shorts, open_):
    lines = tail_lines(kind, defective)
    extras = [w for w in lines if w[0].startswith("Xfault_extra")]
    assert [w[1:5] for w in extras] == [[f"fault_r{h}", "0", "0", "rsil"] for h in HALF_NAMES]
    assert [w[5:] for w in extras] == [PARAMS[h] for h in HALF_NAMES]
    assert halves_of(lines, "Rfault_bypass") == set(HALF_NAMES) - set(open_)
    assert halves_of(lines, "Rfault_short") == set(shorts)
    for w in lines:
        if w[0].startswith("R"):
            assert float(w[3]) == FAULT_BYPASS <= 1e-3
        if w[0].startswith("Rfault_short"):
            half = w[0][len("Rfault_short"):]
            assert w[1:3] == [f"fault_e{half}", f"fault_r{half}"]
        if w[0].startswith("Rfault_bypass"):
            assert w[1:3] == [f"fault_r{w[0][len('Rfault_bypass'):]}", "0"]


def test_fault_head_names_every_half():
    words = fault_head().split()
    assert words[0] == ".global"
    assert sorted(words[1:]) == sorted([f"fault_e{h}" for h in HALF_NAMES] + [f"fault_r{h}" for h in HALF_NAMES])


@pytest.mark.parametrize("args", [
    ("open",), ("short", ["2"]), ("short", ["8a"]), ("short", ["2c"]), ("double", []),
    ("short", [2])])
def test_fault_tail_refuses(args):
    with pytest.raises(ERRORS):
        fault_tail(PARAMS, *args)


def test_fault_tail_refuses_missing_params():
    params = {h: p for h, p in PARAMS.items() if h != "6b"}
    with pytest.raises(ERRORS):
        fault_tail(params)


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


# ---- half-cell cases ------------------------------------------------------------------------

def test_half_figures_short_known():
    low, high = inputs(np.full(8, 40 * MV), np.full(8, -40 * MV))
    high[2] = [15 * MV, 12 * MV]             # cell 2 above the high edge, the lesser strobe counts
    high[6] = [3 * MV, 3 * MV]               # another cell's input never counts
    got = half_figures("half_short", 2, "short", 0b11111011, low, high)
    assert got == {"half_short_word": 251, "half_short_escape": 0, "half_short_others_failing": 0,
                   "half_short_input_margin_mv": pytest.approx(12)}
    got = half_figures("half_short", 2, "short", 255, low, high)
    assert got["half_short_escape"] == 1 and got["half_short_others_failing"] == 0
    # the same word read for cell 6: its own bit and input
    got = half_figures("x", 6, "short", 0b11111011, low, high)
    assert got["x_escape"] == 1 and got["x_others_failing"] == 1
    assert got["x_input_margin_mv"] == pytest.approx(3)


@pytest.mark.parametrize("cell, other", [(5, 1), (1, 5)])
def test_half_figures_double_known(cell, other):
    low, high = inputs(np.full(8, 40 * MV), np.full(8, -40 * MV))
    low[cell] = [-3 * MV, -2 * MV]           # under the low edge, the nearer strobe counts
    low[other] = [1.5 * MV, 1.5 * MV]        # a healthy cell close to the edge
    word = 0xFF & ~(1 << cell) & ~(1 << other)
    got = half_figures("half_double", cell, "double", word, low, high)
    assert got["half_double_escape"] == 0 and got["half_double_others_failing"] == 1
    assert got["half_double_input_margin_mv"] == pytest.approx(2)
    # a doubled half that leaves the cell above the edge: a negative margin, and it escapes
    low[cell] = [4 * MV, 5 * MV]
    got = half_figures("half_double", cell, "double", 255, low, high)
    assert got["half_double_escape"] == 1 and got["half_double_input_margin_mv"] == pytest.approx(-5)


@pytest.mark.parametrize("cell, kind, word, shape", [
    (8, "short", 255, 8), (-1, "short", 255, 8), (2, "healthy", 255, 8), (2, "open", 255, 8),
    (2, "short", 256, 8), (2, "short", -1, 8), (2, "short", 2.5, 8), (2, "short", 255, 7)])
def test_half_figures_refuse(cell, kind, word, shape):
    low, high = inputs(np.zeros(shape), np.zeros(shape))
    with pytest.raises(ERRORS):
        half_figures("half", cell, kind, word, low, high)


def test_half_cases():
    # one half of cell 2 shorted and one half of cell 5 doubled, as design review D5 lists them
    assert HALF_CASES == (("half_short", 2, "short", "a"), ("half_double", 5, "double", "a"))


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
