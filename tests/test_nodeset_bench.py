#==============================================================================
# test_nodeset_bench.py    Tests of the nodeset bench's run checks
#==============================================================================
"""The nodeset bench's decks, and its verdict on ngspice runs that fail or stop short."""

import importlib.util
import os
import re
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


def load_bench():
    spec = importlib.util.spec_from_file_location("nodeset_bench", ROOT / "benches/nodeset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rail_levels(cold, name, ramp):
    """The value of the deck's B source NAME at a ramp position, vdd 1.2 V and vddio 3.3 V."""
    match = re.search(rf"(?m)^B{name}\s+\S+\s+0\s+v=(\S+)$", cold)
    assert match, f"no B{name} in the cold deck"
    expression = match[1].replace("{vddio}", "3.3").replace("{vdd}", "1.2").replace("v(ramp)", "ramp")
    return [eval(expression, {"min": min, "max": max, "ramp": point}) for point in ramp]


def test_cold_deck_ramps_the_supplies_from_zero(tmp_path):
    done, run_dir = run_bench(tmp_path, "No. of Data Rows : 401")
    assert done.returncode == 0, done.stderr
    assert "iq_delta_pct = 0" in done.stdout
    cold = (run_dir / "cold.sp").read_text()
    hot = (run_dir / "hot.sp").read_text()
    assert ".nodeset" not in cold and "dc vramp 0 1 0.0025" in cold and ".option itl2=500" in cold
    assert "\nop\n" not in cold and "\nop\n" in hot
    assert "VRAMP ramp 0 1" in cold and "VRAMP ramp 0 1" in hot and not re.search(r"(?m)^V(CC|IO|DV|HI) ", cold)
    assert ".nodeset v(xdut.xarr.xq0a.t)=60" in hot and ".nodeset v(xdut.xarr.xq0b.t)=60" in hot


def test_cold_ramp_raises_the_io_rail_after_the_others(tmp_path):
    done, run_dir = run_bench(tmp_path, "No. of Data Rows : 401")
    assert done.returncode == 0, done.stderr
    cold = (run_dir / "cold.sp").read_text()
    ramp = [0, 0.25, 0.5, 0.75, 1]
    for rail in ("CC", "DV", "HI"):
        assert rail_levels(cold, rail, ramp) == pytest.approx([0, 0.6, 1.2, 1.2, 1.2])
    assert rail_levels(cold, "IO", ramp) == pytest.approx([0, 0, 0, 1.65, 3.3])


@pytest.mark.parametrize("lines, message", [
    (["BCC vccs 0 v={vdd}*min(2*v(ramp),1)", "BIO vios 0 v={vddio}*max(2*v(ramp)-1,0)"], "no source VRAMP"),
    (["VRAMP ramp 0 1", "BCC vccs 0 v={vdd}*min(2*v(ramp),1)", "VIO vios 0 {vddio}"], "no IO rail on vramp"),
])
def test_mission_without_its_ramp_fails(lines, message):
    with pytest.raises(SystemExit) as stop:
        load_bench().cold_supplies(lines)
    assert message in str(stop.value)


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 401\nNote: Transient op started",
    "No. of Data Rows : 401\nError: The operating point could not be simulated successfully.",
    "No. of Data Rows : 101",
    "No. of Data Rows : 57",
])
def test_failed_or_short_ramp_fails(tmp_path, log):
    done, _ = run_bench(tmp_path, log)
    assert done.returncode != 0
    assert "cold run failed" in done.stderr
