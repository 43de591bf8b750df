#==============================================================================
# test_wide_space.py    Space beside wide metal on a drawn GDS
#==============================================================================

import json
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wide_space  # noqa: E402

TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / wide_space.TABLE


def kit(name):
    return next(rule for rule in wide_space.rules(TABLE) if rule[0] == name)


def draw(path, layer, boxes):
    # boxes in um on one layer of a one-cell GDS
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for box in boxes:
        cell.shapes(layout.layer(wide_space.LAYERS[layer], 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path, name):
    layout, top = wide_space.read(path)
    return wide_space.places(layout, top, kit(name))


def test_kit_figures_as_its_table_gives_them():
    assert kit("TM2.bR")[2:] == (5.0, 5.0, 50.0)
    assert kit("M2.f")[2:] == (0.6, 10.0, 10.0)
    assert kit("M1.e")[2:] == (0.22, 0.3, 1.0)
    assert len(wide_space.rules(TABLE)) == 11


def test_two_wide_lines_one_place_at_their_gap(tmp_path):
    gds = draw(tmp_path / "a.gds", "TopMetal2", [(0, 0, 100, 10), (0, 13, 100, 23)])
    assert check(gds, "TM2.bR") == [(50.0, 11.5, 3.0, 100.0)]


@pytest.mark.parametrize("gap, count", [(4.99, 1), (5.0, 0), (2.5, 1), (10.0, 0)])
def test_space_bound(tmp_path, gap, count):
    gds = draw(tmp_path / "s.gds", "TopMetal2", [(0, 0, 100, 10), (0, 10 + gap, 100, 20 + gap)])
    assert len(check(gds, "TM2.bR")) == count


@pytest.mark.parametrize("run, count", [(50.0, 0), (50.5, 1), (25.0, 0)])
def test_run_bound(tmp_path, run, count):
    # the lines overlap by run along x
    gds = draw(tmp_path / "r.gds", "TopMetal2", [(0, 0, 100, 10), (100 - run, 13, 200 - run, 23)])
    found = check(gds, "TM2.bR")
    assert len(found) == count
    if count:
        assert found[0][3] == pytest.approx(run)


@pytest.mark.parametrize("order", ["wide below", "wide above"])
def test_one_wide_line_is_enough_in_either_order(tmp_path, order):
    wide, narrow = (0, 0, 100, 6), (0, 9, 100, 11)
    if order == "wide above":
        wide, narrow = (0, 5, 100, 11), (0, 0, 100, 2)
    gds = draw(tmp_path / "o.gds", "TopMetal2", [narrow, wide])
    found = check(gds, "TM2.bR")
    assert [distance for _, _, distance, _ in found] == [3.0]


def test_lines_of_the_rule_width_or_less_are_free(tmp_path):
    gds = draw(tmp_path / "n.gds", "TopMetal2", [(0, 0, 100, 5), (0, 8, 100, 13)])
    assert check(gds, "TM2.bR") == []


def test_notch_in_one_shape_counts(tmp_path):
    # a U: two 10 um arms 3 um apart, joined at one end
    gds = draw(tmp_path / "u.gds", "TopMetal2", [(0, 0, 100, 10), (0, 13, 100, 23), (95, 0, 100, 23)])
    assert [(distance, run) for _, _, distance, run in check(gds, "TM2.bR")] == [(3.0, 95.0)]


def test_places_split_by_bridges_stay_apart(tmp_path):
    # two bands 3 um apart, bridged at x = 60 by a 3 um strap: two runs of 58.5 um
    gds = draw(tmp_path / "b.gds", "TopMetal2", [(0, 0, 120, 10), (0, 13, 120, 23), (58.5, 10, 61.5, 13)])
    assert [(x, run) for x, _, _, run in check(gds, "TM2.bR")] == [(29.25, 58.5), (90.75, 58.5)]


def test_lower_metal_rules_on_their_own_layer(tmp_path):
    # 12 um lines 0.4 um apart over 20 um: M2.f (0.6 um) only; 0.5 um lines 0.2 um apart: M2.e
    gds = draw(tmp_path / "m.gds", "Metal2", [(0, 0, 20, 12), (0, 12.4, 20, 24.4)])
    assert len(check(gds, "M2.f")) == 1
    assert check(gds, "M2.e") == []
    assert check(gds, "M3.f") == []
    gds = draw(tmp_path / "e.gds", "Metal2", [(0, 0, 2, 0.5), (0, 0.7, 2, 1.2)])
    assert len(check(gds, "M2.e")) == 1


def test_main_exits_one_on_a_place_and_zero_when_clean(tmp_path, capsys):
    bad = draw(tmp_path / "bad.gds", "TopMetal2", [(0, 0, 100, 10), (0, 13, 100, 23)])
    good = draw(tmp_path / "good.gds", "TopMetal2", [(0, 0, 100, 10), (0, 15, 100, 25)])
    assert wide_space.main([str(bad)]) == 1
    assert "1 places under their space in 11 rules" in capsys.readouterr().out
    assert wide_space.main([str(good)]) == 0


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(wide_space.WideSpaceError):
        wide_space.read(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a stream file\n")
    with pytest.raises(wide_space.WideSpaceError):
        wide_space.read(tmp_path / "bad.gds")
    with pytest.raises(wide_space.WideSpaceError):
        wide_space.rules(tmp_path / "none.json")
    (tmp_path / "short.json").write_text(json.dumps({"drc_rules": {"TM2_bR": 5.0, "TM2_bR_w": 5.0}}))
    with pytest.raises(wide_space.WideSpaceError):
        wide_space.rules(tmp_path / "short.json")
    two = db.Layout()
    two.create_cell("a")
    two.create_cell("b")
    two.write(str(tmp_path / "two.gds"))
    with pytest.raises(wide_space.WideSpaceError):
        wide_space.read(tmp_path / "two.gds")
    assert wide_space.main([str(tmp_path / "none.gds")]) == 2
    assert wide_space.main([]) == 2
