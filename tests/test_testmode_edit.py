#==============================================================================
# test_testmode_edit.py Tests of the defective-cell netlist edit
#==============================================================================
"""Tests of edit_emitter in meas/testmode_run.py: the netlist edit that makes the production
test's defective cells (the emitter rsil of one or both halves of cell K in pa_array shorted,
doubled, or lengthened)."""

from pathlib import Path

import pytest

from meas import MeasureError
from meas.testmode_run import BenchError, edit_emitter, instance_nodes, logical_lines

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "testmode_edit_schematic.spice").read_text()
EXTRACTED = (CASES / "testmode_edit_extracted.spice").read_text()
ERRORS = (BenchError, MeasureError)


def length(cell, half):
    """The test cases' R_E length of a half, as written there."""
    return f"l=18.{(70 if half == 'a' else 80) + cell}u"


def schematic_re(cell, half):
    return f"XRE{cell}{half} e{cell}{half} gnd gnd rsil w=2u {length(cell, half)}"


def expect_replaced(text, replacements):
    """The logical lines of text with each single line `old` replaced by the lines `new`."""
    lines = logical_lines(text)
    for old, new in replacements.items():
        assert lines.count(old) == 1
        i = lines.index(old)
        lines = lines[:i] + new + lines[i + 1:]
    return lines


# ---- schematic form: the exact text --------------------------------------------------------

def schematic_lines(cell, half, kind, extra_l=3.5):
    name, emitter, mid = f"XRE{cell}{half}", f"e{cell}{half}", f"defect_mid_{cell}{half}"
    params = f"w=2u {length(cell, half)}"
    return {
        "short": [f"Rdefect_short_{cell}{half} {emitter} gnd 1e-3"],
        "double": [f"{name}_d1 {emitter} {mid} gnd rsil {params}",
                   f"{name}_d2 {mid} gnd gnd rsil {params}"],
        "series": [f"{name} {emitter} {mid} gnd rsil {params}",
                   f"{name}_x {mid} gnd gnd rsil w=2u l={extra_l}u"],
    }[kind]


@pytest.mark.parametrize("cell", [2, 5])
@pytest.mark.parametrize("kind", ["short", "double", "series"])
def test_schematic_cell_edit_exact(cell, kind):
    # the specification's cases: the cell's R_E shorted or doubled is both halves so
    out, names = edit_emitter(SCHEMATIC, cell, kind, extra_l=3.5 if kind == "series" else None)
    assert names == [f"XRE{cell}a", f"XRE{cell}b"]
    # every other line (the other halves and cells, the feedback, .subckt/.ends) as it was
    want = expect_replaced(SCHEMATIC, {schematic_re(cell, h): schematic_lines(cell, h, kind) for h in "ab"})
    assert out.splitlines() == want


@pytest.mark.parametrize("cell, kind, half", [
    (2, "short", "a"), (2, "short", "b"), (5, "double", "a"), (5, "double", "b"), (3, "series", "b")])
def test_schematic_half_edit_exact(cell, kind, half):
    out, names = edit_emitter(SCHEMATIC, cell, kind, extra_l=8.2 if kind == "series" else None,
                              halves=half)
    assert names == [f"XRE{cell}{half}"]
    want = expect_replaced(SCHEMATIC, {schematic_re(cell, half): schematic_lines(cell, half, kind, 8.2)})
    assert out.splitlines() == want
    # the partner half untouched
    other = "b" if half == "a" else "a"
    assert schematic_re(cell, other) in out.splitlines()


def test_halves_in_either_order():
    ab, names_ab = edit_emitter(SCHEMATIC, 4, "double", halves="ab")
    ba, names_ba = edit_emitter(SCHEMATIC, 4, "double", halves="BA")
    assert ab == ba and names_ab == ["XRE4a", "XRE4b"] and names_ba == ["XRE4b", "XRE4a"]


# ---- extracted form: the nodes -------------------------------------------------------------

# half: (the emitter rsil's logical line in the input, its name); the emitter net is e<half>
EXTRACTED_RE = {"2a": ("X20 e2a gnd gnd rsil l=18.72u w=2u", "X20"),
                "2b": ("X21 gnd e2b gnd rsil l=18.82u w=2u", "X21"),
                "3a": ("X22 gnd e3a gnd rsil l=18.73u w=2u", "X22"),
                "3b": ("X23 e3b gnd gnd rsil l=18.83u w=2u", "X23"),
                "5a": ("X26 gnd e5a gnd rsil l=18.75u w=2u", "X26"),
                "5b": ("X27 e5b gnd gnd rsil l=18.85u w=2u", "X27")}


def extracted_edit(cell, kind, extra_l=None, halves="ab"):
    """The edit on the extracted form: {half: the new lines}, and all output lines, after
    checking that all else (other halves and cells, the subcircuits with rsil on e2a and e5b,
    the top line) is unchanged."""
    out, names = edit_emitter(EXTRACTED, cell, kind, extra_l, halves)
    assert names == [EXTRACTED_RE[f"{cell}{h}"][1] for h in halves]
    lines = out.splitlines()
    new, expected = {}, []
    for line in logical_lines(EXTRACTED):
        half = next((h for h in halves if line == EXTRACTED_RE[f"{cell}{h}"][0]), None)
        if half is None:
            expected.append(line)
            continue
        name = EXTRACTED_RE[f"{cell}{half}"][1]
        new[half] = [x for x in lines if x.split()[0] in (name, f"{name}_d1", f"{name}_d2", f"{name}_x",
                                                          f"Rdefect_short_{cell}{half}")]
        expected += new[half]
    assert lines == expected
    return new, lines


@pytest.mark.parametrize("cell", [2, 5])
def test_extracted_short_joins_emitter_to_gnd(cell):
    new, _ = extracted_edit(cell, "short")
    assert sorted(new) == ["a", "b"]
    for half, (line,) in new.items():
        words = line.split()
        assert words[0] == f"Rdefect_short_{cell}{half}" and len(words) == 4
        # the input's node order kept, gnd first or last
        assert words[1:3] == instance_nodes(EXTRACTED_RE[f"{cell}{half}"][0], "rsil")[1][:2]
        assert {words[1], words[2]} == {f"e{cell}{half}", "gnd"}
        assert 0 < float(words[3]) <= 1e-2


@pytest.mark.parametrize("cell, halves", [(2, "ab"), (5, "ab"), (2, "b"), (5, "a")])
def test_extracted_double_two_equal_rsil_in_series(cell, halves):
    new, lines = extracted_edit(cell, "double", halves=halves)
    assert sorted(new) == sorted(halves)
    for half, block in new.items():
        old, name = EXTRACTED_RE[f"{cell}{half}"]
        _, old_nodes, old_params = instance_nodes(old, "rsil")
        parsed = [instance_nodes(line, "rsil") for line in block]
        assert len(parsed) == 2 and all(parsed)
        assert [p[0] for p in parsed] == [f"{name}_d1", f"{name}_d2"]
        for _, nodes, params in parsed:
            assert sorted(params) == sorted(old_params) and nodes[2] == "gnd"
        (a, m1), (m2, b) = parsed[0][1][:2], parsed[1][1][:2]
        assert m1 == m2 == f"defect_mid_{cell}{half}"
        assert {a, b} == {f"e{cell}{half}", "gnd"} and (a, b) == tuple(old_nodes[:2])
        # the middle node is new: only the two copies touch it
        assert sum(m1 in line.split() for line in lines) == 2
        assert sum(m1 in line.split() for line in logical_lines(EXTRACTED)) == 0


def test_extracted_series_adds_length():
    # cell 3: half a lists gnd first, half b its emitter first; l= before w= in both
    new, _ = extracted_edit(3, "series", extra_l=8.2)
    assert new == {"a": ["X22 gnd defect_mid_3a gnd rsil l=18.73u w=2u",
                         "X22_x defect_mid_3a e3a gnd rsil w=2u l=8.2u"],
                   "b": ["X23 e3b defect_mid_3b gnd rsil l=18.83u w=2u",
                         "X23_x defect_mid_3b gnd gnd rsil w=2u l=8.2u"]}


def test_extracted_other_subcircuits_untouched():
    # the predriver's and the replica's rsil sit on nets named e2a and e5b
    for cell in (2, 5):
        out, _ = edit_emitter(EXTRACTED, cell, "double")
        assert "X0 vcc e2a gnd rsil l=18.72u w=2u" in out.splitlines()
        assert "X0 e5b iwin gnd rsil l=70u w=2u" in out.splitlines()


def test_input_not_changed():
    text = SCHEMATIC
    for kind in ("short", "double", "series"):
        out, _ = edit_emitter(text, 2, kind, extra_l=3.5)
        assert out != text
    assert text == (CASES / "testmode_edit_schematic.spice").read_text()
    # one edit on the copy, then another: both defects, the first kept
    twice, _ = edit_emitter(edit_emitter(text, 2, "short", halves="a")[0], 5, "double")
    assert "Rdefect_short_2a e2a gnd 1e-3" in twice.splitlines()
    assert schematic_re(2, "b") in twice.splitlines()
    assert "XRE5a_d2 defect_mid_5a gnd gnd rsil w=2u l=18.75u" in twice.splitlines()
    assert "XRE5b_d2 defect_mid_5b gnd gnd rsil w=2u l=18.85u" in twice.splitlines()


# ---- refused -------------------------------------------------------------------------------

RE2A, RE2B = schematic_re(2, "a"), schematic_re(2, "b")
OLD_FORM = """.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 gnd
XQ2a col bb2 e2 gnd npn13G2 Nx=4
XQ2b col bb2 e2 gnd npn13G2 Nx=4
XRE2 e2 g2 gnd rsil w=2u l=8.71u
.ends pa_array
"""
BAD_NETLISTS = {
    "no_pa_array": SCHEMATIC.replace(".subckt pa_array", ".subckt pa_array_old"),
    "no_rsil_at_emitter": SCHEMATIC.replace(RE2A, RE2A.replace(" rsil ", " rppd ")),
    "two_rsil_at_emitter": SCHEMATIC.replace(RE2A, RE2A + "\nXRE2p e2a gnd gnd rsil w=2u l=18.72u"),
    "half_b_missing": SCHEMATIC.replace(RE2B, RE2B.replace("e2b", "e2x")),
    "emitter_at_both_ends": SCHEMATIC.replace(RE2A, "XRE2a e2a e2a gnd rsil w=2u l=18.72u"),
    "emitter_only_on_bulk": SCHEMATIC.replace(RE2A, "XRE2a bb2a gnd e2a rsil w=2u l=18.72u"),
    "leading_continuation": "+ w=2u\n" + SCHEMATIC,
    "no_ends": SCHEMATIC.replace(".ends pa_array", ""),
    "rsil_one_node": SCHEMATIC.replace(RE2A, "XRE2a e2a rsil w=2u l=18.72u"),
    "old_cell_form": OLD_FORM,
}


@pytest.mark.parametrize("case", list(BAD_NETLISTS))
def test_bad_netlist_raises(case):
    assert BAD_NETLISTS[case] != SCHEMATIC
    with pytest.raises(ERRORS):
        edit_emitter(BAD_NETLISTS[case], 2, "double")


def test_missing_half_refused_only_where_asked():
    text = BAD_NETLISTS["half_b_missing"]
    out, names = edit_emitter(text, 2, "short", halves="a")
    assert names == ["XRE2a"] and "Rdefect_short_2a e2a gnd 1e-3" in out.splitlines()
    with pytest.raises(ERRORS):
        edit_emitter(text, 2, "short", halves="b")


@pytest.mark.parametrize("cell, kind, extra_l, halves", [
    (8, "short", None, "ab"), (-1, "short", None, "ab"), (2, "open", None, "ab"),
    (2, "series", None, "ab"), (2, "series", 0, "ab"), (2, "series", -3.5, "a"),
    (2, "short", None, "c"), (2, "short", None, ""), (2, "short", None, "aa"),
    (2, "short", None, "abc"), ("2", "short", None, "ab")])
def test_bad_request_raises(cell, kind, extra_l, halves):
    with pytest.raises(ERRORS):
        edit_emitter(SCHEMATIC, cell, kind, extra_l, halves)


# Found by this test (it failed on the first cut): the end-of-line comment was copied into the
# series device, whose l= then fell inside the comment. logical_lines now drops such comments.
def test_series_with_end_of_line_comment():
    text = SCHEMATIC.replace(RE2A, RE2A + " ; R_E 69 ohm")
    out, _ = edit_emitter(text, 2, "series", extra_l=8.2)
    added = [line for line in out.splitlines() if line.startswith("XRE2a_x")]
    assert len(added) == 1
    assert "l=8.2u" in added[0].split(";")[0].split()


def test_rsil_in_a_comment_is_not_a_device():
    text = SCHEMATIC.replace(RE2A, RE2A + " ; rsil")
    out, _ = edit_emitter(text, 2, "double")
    copies = [line for line in out.splitlines() if line.startswith("XRE2a_d")]
    assert len(copies) == 2 and all("w=" in line and "l=" in line for line in copies)
