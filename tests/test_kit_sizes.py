#==============================================================================
# test_kit_sizes.py    Passive sizes against the kit's PCell limits
#==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import kit_sizes  # noqa: E402

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit_sizes.TECH
CASE = ROOT / "tests/cases/kit_sizes_mixed.spice"


def kit():
    return kit_sizes.limits(TECH)


def test_kit_limits_as_the_pcells_give_them():
    rules = kit()
    assert rules["rppd"]["minL"] == pytest.approx(0.5e-6)
    assert rules["rppd"]["minW"] == pytest.approx(0.5e-6)
    assert rules["rhigh"]["minL"] == pytest.approx(0.96e-6)
    assert rules["cap_cmim"]["maxC"] == pytest.approx(8e-12)


def test_every_cell_is_drawable():
    items = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        items += kit_sizes.instances(path.read_text(), path)
    names = {where.rsplit(" ", 1)[-1] for where, *_ in items}
    assert {"XRPD", "XCOUT", "XRE0a", "XCE0a"} <= names
    assert kit_sizes.problems(items, kit()) == []


def test_case_flags_each_undrawable_instance_once():
    lines = kit_sizes.problems(kit_sizes.instances(CASE.read_text(), "case"), kit())
    flagged = sorted(line.split(": ")[1] for line in lines)
    assert flagged == ["XCC", "XCD", "XRD", "XRE", "XRF"]
    assert any("XRD: rppd L 0.3 um under 0.5 um" in line for line in lines)
    assert any("XCC: cap_cmim 8.005 pF over 8 pF" in line for line in lines)
    assert any("XCD: cap_cmim side 1 um under 1.14 um" in line for line in lines)


def test_capacitance_from_area_and_perimeter():
    # 72.9 um square: 1.5 fF/um2 x 5314.41 um2 + 40 aF/um x 291.6 um = 7.983 pF
    items = [("c", "cap_cmim", 72.9e-6, 72.9e-6), ("d", "cap_cmim", 145.8e-6, 36.45e-6)]
    assert kit_sizes.problems(items, kit()) == []
    rule = kit()["cap_cmim"]
    area = rule["caspec"] * 72.9e-6 ** 2
    assert area + rule["cpspec"] * 4 * 72.9e-6 == pytest.approx(7.983e-12, rel=1e-3)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(kit_sizes.SizeError):
        kit_sizes.limits(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"techParams": {"rsil_minW": "0.5u"}}')
    with pytest.raises(kit_sizes.SizeError):
        kit_sizes.limits(tmp_path / "bad.json")
    with pytest.raises(kit_sizes.SizeError):
        kit_sizes.instances("XR1 a b gnd rppd w=1u\n")
    with pytest.raises(kit_sizes.SizeError):
        kit_sizes.instances("XR1 a b gnd rppd w=1q l=2u\n")
    assert kit_sizes.main([str(tmp_path / "none.spice")]) == 2


def test_main_exits_one_on_a_case_with_problems(capsys):
    assert kit_sizes.main([str(CASE)]) == 1
    assert "5 outside the PCells' limits" in capsys.readouterr().out
