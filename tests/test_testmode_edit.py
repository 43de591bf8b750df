#==============================================================================
# test_testmode_edit.py Tests of the defective-cell netlist edit
#==============================================================================
"""Tests of edit_emitter in meas/testmode_run.py: the netlist edit that makes the production
test's defective cells (cell K's emitter rsil in pa_array shorted, doubled, or lengthened)."""

from pathlib import Path

import pytest

from meas import MeasureError
from meas.testmode_run import BenchError, edit_emitter, instance_nodes, logical_lines

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "testmode_edit_schematic.spice").read_text()
EXTRACTED = (CASES / "testmode_edit_extracted.spice").read_text()
ERRORS = (BenchError, MeasureError)


def expect_replaced(text, old, new):
    """The logical lines of text with the single line `old` replaced by the lines `new`."""
    lines = logical_lines(text)
    assert lines.count(old) == 1
    i = lines.index(old)
    return lines[:i] + new + lines[i + 1:]


# ---- schematic form: the exact text --------------------------------------------------------

SCHEMATIC_EDITS = {
    (2, "short"): ["Rdefect_short_2 e2 g2 1e-3"],
    (2, "double"): ["XRE2_d1 e2 defect_mid_2 gnd rsil w=2u l=8.72u",
                    "XRE2_d2 defect_mid_2 g2 gnd rsil w=2u l=8.72u"],
    (2, "series"): ["XRE2 e2 defect_mid_2 gnd rsil w=2u l=8.72u",
                    "XRE2_x defect_mid_2 g2 gnd rsil w=2u l=3.5u"],
    (5, "short"): ["Rdefect_short_5 e5 g5 1e-3"],
    (5, "double"): ["XRE5_d1 e5 defect_mid_5 gnd rsil w=2u l=8.75u",
                    "XRE5_d2 defect_mid_5 g5 gnd rsil w=2u l=8.75u"],
    (5, "series"): ["XRE5 e5 defect_mid_5 gnd rsil w=2u l=8.75u",
                    "XRE5_x defect_mid_5 g5 gnd rsil w=2u l=3.5u"],
}


@pytest.mark.parametrize("cell, kind", list(SCHEMATIC_EDITS))
def test_schematic_edit_exact(cell, kind):
    out, name = edit_emitter(SCHEMATIC, cell, kind, extra_l=3.5 if kind == "series" else None)
    assert name == f"XRE{cell}"
    # every other line (the other seven cells, the feedback, .subckt/.ends) as it was
    old = f"XRE{cell} e{cell} g{cell} gnd rsil w=2u l=8.7{cell}u"
    assert out.splitlines() == expect_replaced(SCHEMATIC, old, SCHEMATIC_EDITS[cell, kind])


# ---- extracted form: the nodes -------------------------------------------------------------

# cell: (the emitter rsil's logical line in the input, its name, emitter net)
EXTRACTED_RE = {2: ("X10 net22 g2 gnd rsil w=2u l=8.72u", "X10", "net22"),
                5: ("X13 g5 net25 gnd rsil l=8.75u w=2u", "X13", "net25")}


def extracted_edit(cell, kind, extra_l=None):
    """The edit on the extracted form: (the new lines, the original line), after checking that
    all else (other cells, other subcircuits with rsil on g2/g5, the top line) is unchanged."""
    old, name, _ = EXTRACTED_RE[cell]
    out, got = edit_emitter(EXTRACTED, cell, kind, extra_l)
    assert got == name
    lines, want = out.splitlines(), logical_lines(EXTRACTED)
    i = want.index(old)
    n_new = len(lines) - len(want) + 1
    assert lines[:i] == want[:i] and lines[i + n_new:] == want[i + 1:]
    return lines[i:i + n_new], lines


@pytest.mark.parametrize("cell", [2, 5])
def test_extracted_short_joins_emitter_to_port(cell):
    new, _ = extracted_edit(cell, "short")
    assert len(new) == 1
    words = new[0].split()
    assert words[0][0].lower() == "r" and len(words) == 4
    assert {words[1], words[2]} == {EXTRACTED_RE[cell][2], f"g{cell}"}
    assert 0 < float(words[3]) <= 1e-2


@pytest.mark.parametrize("cell", [2, 5])
def test_extracted_double_two_equal_rsil_in_series(cell):
    old, name, emitter = EXTRACTED_RE[cell]
    new, lines = extracted_edit(cell, "double")
    _, old_nodes, old_params = instance_nodes(old, "rsil")
    parsed = [instance_nodes(line, "rsil") for line in new]
    assert len(parsed) == 2 and all(parsed)
    assert [p[0] for p in parsed] == [f"{name}_d1", f"{name}_d2"]
    for _, nodes, params in parsed:
        assert sorted(params) == sorted(old_params) and nodes[2] == "gnd"
    (a, m1), (m2, b) = parsed[0][1][:2], parsed[1][1][:2]
    assert m1 == m2 and {a, b} == {emitter, f"g{cell}"} and (a, b) == tuple(old_nodes[:2])
    # the middle node is new: only the two halves touch it
    assert sum(m1 in line.split() for line in lines) == 2
    assert sum(m1 in line.split() for line in logical_lines(EXTRACTED)) == 0


def test_extracted_series_adds_length():
    # cell 5 lists g5 first and l= before w=
    new, _ = extracted_edit(5, "series", extra_l=3.5)
    assert new == ["X13 g5 defect_mid_5 gnd rsil l=8.75u w=2u",
                   "X13_x defect_mid_5 net25 gnd rsil w=2u l=3.5u"]


def test_input_not_changed():
    text = SCHEMATIC
    for kind in ("short", "double", "series"):
        out, _ = edit_emitter(text, 2, kind, extra_l=3.5)
        assert out != text
    assert text == (CASES / "testmode_edit_schematic.spice").read_text()
    # one edit on the copy, then another: both defects, the first kept
    twice, _ = edit_emitter(edit_emitter(text, 2, "short")[0], 5, "double")
    assert "Rdefect_short_2 e2 g2 1e-3" in twice.splitlines()
    assert "XRE5_d2 defect_mid_5 g5 gnd rsil w=2u l=8.75u" in twice.splitlines()


# ---- refused -------------------------------------------------------------------------------

RE2 = "XRE2 e2 g2 gnd rsil w=2u l=8.72u"
BAD_NETLISTS = {
    "no_pa_array": SCHEMATIC.replace(".subckt pa_array", ".subckt pa_array_old"),
    "no_rsil_at_port": SCHEMATIC.replace(RE2, "XRE2 e2 g2 gnd rppd w=2u l=8.72u"),
    "two_rsil_at_port": SCHEMATIC.replace(RE2, RE2 + "\nXRE2p e2 g2 gnd rsil w=2u l=8.72u"),
    "leading_continuation": "+ w=2u\n" + SCHEMATIC,
    "no_ends": SCHEMATIC.replace(".ends pa_array", ""),
    "rsil_one_node": SCHEMATIC.replace(RE2, "XRE2 g2 rsil w=2u l=8.72u"),
}


@pytest.mark.parametrize("case", list(BAD_NETLISTS))
def test_bad_netlist_raises(case):
    assert BAD_NETLISTS[case] != SCHEMATIC
    with pytest.raises(ERRORS):
        edit_emitter(BAD_NETLISTS[case], 2, "double")


@pytest.mark.parametrize("cell, kind, extra_l", [
    (8, "short", None), (-1, "short", None), (2, "open", None), (2, "series", None),
    (2, "series", 0)])
def test_bad_request_raises(cell, kind, extra_l):
    with pytest.raises(ERRORS):
        edit_emitter(SCHEMATIC, cell, kind, extra_l)


# Found by this test (it failed on the first cut): the end-of-line comment was copied into the
# series device, whose l= then fell inside the comment. logical_lines now drops such comments.
def test_series_with_end_of_line_comment():
    text = SCHEMATIC.replace(RE2, RE2 + " ; R_E 35 ohm")
    out, _ = edit_emitter(text, 2, "series", extra_l=3.5)
    added = [line for line in out.splitlines() if line.startswith("XRE2_x")]
    assert len(added) == 1
    assert "l=3.5u" in added[0].split(";")[0].split()


def test_rsil_in_a_comment_is_not_a_device():
    text = SCHEMATIC.replace(RE2, RE2 + " ; rsil")
    out, _ = edit_emitter(text, 2, "double")
    copies = [line for line in out.splitlines() if line.startswith("XRE2_d")]
    assert len(copies) == 2 and all("w=" in line and "l=" in line for line in copies)
