#==============================================================================
# test_nodeset_bench.py    Tests of the nodeset bench's run checks
#==============================================================================
"""The nodeset bench's decks, and its verdict on ngspice runs that fail or stop short."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ROW = " ic0 ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7\n" + " 3e-3" * 9 + "\n"

# stands in for ngspice: writes the record the deck names and prints the given log
FAKE = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
out = re.search(r"wrdata (\\S+)", deck).group(1)
open(out, "w").write({row!r})
print({log!r})
"""


def run_bench(tmp_path, log):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, row=ROW, log=log))
    fake.chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for name in ("header.spice", "cells.spice"):
        (run_dir / name).write_text("* empty\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
               SIGNOFF_HEADER=str(run_dir / "header.spice"), SIGNOFF_NETLIST=str(run_dir / "cells.spice"),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run([sys.executable, "benches/nodeset.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return done, run_dir


def test_cold_deck_ramps_the_supplies_from_zero(tmp_path):
    done, run_dir = run_bench(tmp_path, "No. of Data Rows : 101")
    assert done.returncode == 0, done.stderr
    assert "iq_delta_pct = 0" in done.stdout
    cold = (run_dir / "cold.sp").read_text()
    hot = (run_dir / "hot.sp").read_text()
    assert ".nodeset" not in cold and "dc vramp 0 1 0.01" in cold and ".option itl2=500" in cold
    assert "\nop\n" not in cold and "\nop\n" in hot
    for rail in ("ECC vccs 0 ramp 0 {vdd}", "EIO vios 0 ramp 0 {vddio}", "EDV dvs 0 ramp 0 {vdd}"):
        assert rail in cold
    assert "VCC  vccs 0 {vdd}" in hot and ".nodeset v(xdut.xarr.xq0a.t)=60" in hot and ".nodeset v(xdut.xarr.xq0b.t)=60" in hot


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 101\nNote: Transient op started",
    "No. of Data Rows : 101\nError: The operating point could not be simulated successfully.",
    "No. of Data Rows : 57",
])
def test_failed_or_short_ramp_fails(tmp_path, log):
    done, _ = run_bench(tmp_path, log)
    assert done.returncode != 0
    assert "cold run failed" in done.stderr
