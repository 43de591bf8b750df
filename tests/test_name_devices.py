#==============================================================================
# test_name_devices.py    Tests of the extracted array's device naming
#==============================================================================
"""Tests of layout/name_devices.py: known names, untouched lines, a cell short of a device."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "name_devices_extracted.spice"


def run(source, out):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "name_devices.py"), str(source), str(out)],
                          capture_output=True, text=True, timeout=60)


def test_each_cell_gets_a_and_b(tmp_path):
    out = tmp_path / "named.spice"
    done = run(CASE, out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    for k in range(8):
        assert f"XQ{k}a col bb{k} e{k} gnd npn13g2 nx=4" in text
        assert f"XQ{k}b col bb{k} e{k} gnd npn13g2 nx=4" in text
    # the first of cell 2's lines is a, and other devices keep their lines
    assert text.index("XQ2a") < text.index("XQ2b") < text.index("XQ4a")
    assert "gnd gnd gnd gnd" not in text
    assert "X1 g1 e1 gnd rsil l=8.71u w=2u" in text
    assert "C0 col drv 0.25f" in text


def test_cell_short_of_a_device_fails(tmp_path):
    source = tmp_path / "short.spice"
    source.write_text(CASE.read_text().replace("X56 col bb6 e6 gnd npn13g2 nx=4\n", ""))
    done = run(source, tmp_path / "named.spice")
    assert done.returncode != 0
    assert "cells [6]" in done.stderr


def test_third_device_in_a_cell_fails(tmp_path):
    source = tmp_path / "three.spice"
    source.write_text(CASE.read_text().replace(".ends", "X99 col bb3 e3 gnd npn13g2 nx=4\n.ends"))
    done = run(source, tmp_path / "named.spice")
    assert done.returncode != 0


def test_missing_input_fails(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path / "named.spice")
    assert done.returncode != 0
