#==============================================================================
# test_name_devices.py    Tests of the extracted array's device naming
#==============================================================================
"""Tests of layout/name_devices.py: known names, untouched lines, a half short of its device."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "name_devices_extracted.spice"


def run(source, out):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "name_devices.py"), str(source), str(out)],
                          capture_output=True, text=True, timeout=60)


def test_each_half_gets_its_name(tmp_path):
    out = tmp_path / "named.spice"
    done = run(CASE, out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    for k in range(8):
        for h in "ab":
            assert f"XQ{k}{h} col bb{k}{h} e{k}{h} gnd npn13g2 nx=4" in text
    # names follow the nets, not the order of the lines
    assert text.index("XQ2b") < text.index("XQ4a") < text.index("XQ2a")
    assert "gnd gnd gnd gnd" not in text
    assert "X1 gnd e1b gnd rsil l=18.72u w=2u" in text
    assert "C0 col drv 0.25f" in text


# a half with no npn13G2, a half with two, and a base of one half on the emitter of another (a
# drawing error, left for LVS: unnamed here); each must fail, naming the half
@pytest.mark.parametrize("old, new, message", [
    ("X53 col bb6b e6b gnd npn13g2 nx=4\n", "", "halves 6b"),
    (".ends", "X99 col bb3a e3a gnd npn13g2 nx=4\n.ends", "half 3a"),
    ("X54 col bb0a e0a", "X54 col bb0a e0b", "halves 0a"),
])
def test_half_without_its_one_device_fails(tmp_path, old, new, message):
    source = tmp_path / "case.spice"
    source.write_text(CASE.read_text().replace(old, new))
    done = run(source, tmp_path / "named.spice")
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_input_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "named.spice")
    assert done.returncode != 0
