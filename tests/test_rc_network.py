#==============================================================================
# test_rc_network.py    Tests of the rc extraction's net resistances
#==============================================================================
"""tools/rc_network.py on made-up rc netlists: series and parallel wires with a known answer, a pin
on the root, scale suffixes, and a missing or garbled netlist, which must fail."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# net a: root a, a__1 2 ohm from it, a__2 3 ohm and 6 ohm in parallel (2 ohm) beyond, so 4 ohm
NETLIST = """* made up, as Magic writes an rc extraction
.subckt top a b gnd
X1 a__2 b cap_cmim l=10u w=10u
X2 a__1 gnd rsil l=2u w=2u
XQ1 a b gnd gnd npn13g2 nx=4
Rw0 a a__1 2
Rw1 a__1 a__2 3
Rw2 a__2 a__1 6
Rw3 b b__1 1.5k
Rfloat0 a__3 0 1e15
Cw0 a__1 gnd 1e-15
.ends top
"""


def run(tmp_path, text, *nets):
    path = tmp_path / "top.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, "tools/rc_network.py", str(path), *nets], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_known_resistances(tmp_path):
    done = run(tmp_path, NETLIST, "a")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "a a__2 X1 0 4.0000" in lines
    assert "a a__1 X2 0 2.0000" in lines
    assert "a a XQ1 0 0.0000" in lines
    assert len(lines) == 3


def test_suffix_and_every_net(tmp_path):
    text = NETLIST.replace("X1 a__2 b cap_cmim", "X1 a__2 b__1 cap_cmim")
    done = run(tmp_path, text)
    assert done.returncode == 0, done.stderr
    assert "b b__1 X1 1 1500.0000" in done.stdout.splitlines()
    assert "gnd gnd X2 1 0.0000" in done.stdout.splitlines()


@pytest.mark.parametrize("name, text, message", [
    ("short resistor line", NETLIST.replace("Rw1 a__1 a__2 3", "Rw1 a__1 3"), "needs two nodes and a value"),
    ("value not a number", NETLIST.replace("Rw1 a__1 a__2 3", "Rw1 a__1 a__2 three"), "is not a number"),
    ("negative value", NETLIST.replace("Rw1 a__1 a__2 3", "Rw1 a__1 a__2 -3"), "not a positive resistance"),
    ("no wire resistor", "".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("Rw")),
     "not an rc extraction"),
    ("pin no wire joins", NETLIST.replace("X2 a__1 gnd", "X2 a__9 gnd"), "no wire joins"),
    ("wire between nets", NETLIST.replace("Rw3 b b__1 1.5k", "Rw3 b a__1 1.5k"), "joins nets"),
    ("unknown element", NETLIST.replace("Cw0", "Lw0"), "not a resistor, capacitor or device"),
])
def test_garbled_netlist_fails(tmp_path, name, text, message):
    done = run(tmp_path, text, "a")
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("rc_network: ") and message in done.stderr, done.stderr


def test_net_with_no_pin_fails(tmp_path):
    done = run(tmp_path, NETLIST, "nonet")
    assert done.returncode == 1 and "net nonet: no device pin" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "tools/rc_network.py", str(tmp_path / "none.spice")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "No such file" in done.stderr
