#==============================================================================
# nodeset.py    Driver operating point from a cold and a hot start
#==============================================================================
"""Command bench: writes cold.sp and hot.sp from benches/nodeset.sp, runs ngspice on each, and
lets meas.cells_post compare the cell currents. Exits non-zero where a run fails."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = 8

# The hot start takes the typical mission solution at 27 C (benches/start.inc) for the rest of the driver,
# with every cell's base high, its emitter at 0.3 V and its junction 60 K above ambient.
def cell_start(base=None, emitter=None, rise=0.0):
    start = {f"xdut.xarr.xq{k}{d}.t": rise for k in range(CELLS) for d in "ab"}
    if base is not None:
        start |= {f"xdut.xarr.bb{k}": base for k in range(CELLS)} | {f"xdut.xarr.e{k}": emitter for k in range(CELLS)}
    return start


# The cold start has no nodeset: every node starts at 0 V with the supplies at zero (cells off, no
# thermal rise, the reference at zero current), and a DC sweep of mission.inc's vramp takes the
# supplies up to their value in 0.25 % steps, each from the last, with ngspice's gmin stepping
# where Newton alone fails and 500 Newton iterations a point (the default 50 failed at ff, 85 C,
# 1.14 V, 70 % up the ramp). ngspice's own source stepping from zero, with every rail stepped
# together, failed at every corner (NaN in the HBTs' self-heating).
# vramp raises vcc, dvdd and the logic inputs over its first half and the IO rail over its second,
# so the bias's enable in replica_bias is on as the IO rail rises. With the IO rail rising beside
# dvdd, the enable latch that the bias then had held off to dvdd 0.57 to 0.81 V and then let the
# whole bias chain on in one step, which Newton could not take at fast_hot. With 1 % steps the new order still stopped at
# fast_hot, 68 % up, as vb turned the cells on.
# The cell currents are then read from the last point, in a plot of their own.
STARTS = {"cold": None, "hot": cell_start(1.05, 0.3, 60.0)}
RAMP = "dc vramp 0 1 0.0025"
RAMP_POINTS = 401
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|Transient op", re.I | re.M)


def cold_supplies(lines):
    """mission.inc's lines for the cold ramp, which sweeps its vramp."""
    if not any(re.match(r"(?i)VRAMP\s+ramp\s+0\s+1\s*$", line) for line in lines):
        sys.exit("nodeset: benches/mission.inc has no source VRAMP at 1 to sweep")
    if not any(re.match(r"(?i)B\w+\s+\S+\s+0\s+v=.*\{vddio\}.*v\(ramp\)", line) for line in lines):
        sys.exit("nodeset: benches/mission.inc has no IO rail on vramp")
    return lines + [".option itl2=500"]


def deck(start, header, netlist):
    body = (ROOT / "benches/nodeset.sp").read_text().split("\n", 1)[1]
    # mission.inc with its own start cards left out, and its includes made absolute
    mission = [line.replace("../cells/", f"{ROOT}/cells/") for line in (ROOT / "benches/mission.inc").read_text().split("\n")
               if not re.match(r"(?i)\.include\s+start\.inc", line)]
    if STARTS[start] is None:
        mission = cold_supplies(mission)
        body = re.sub(r"(?m)^op$", f"{RAMP}\nsetplot new", body)
        if RAMP not in body:
            sys.exit("nodeset: benches/nodeset.sp has no op line to replace by the supply ramp")
        cards = []
    else:
        typical = {node: chosen or plain for node, chosen, plain in re.findall(
            r"(?m)^\.nodeset v\(([^)]+)\)=(?:\{start_temp .* : (\S+)\}|([^{\s]+))$", (ROOT / "benches/start.inc").read_text())}
        if not typical:
            sys.exit("nodeset: benches/start.inc holds no start point")
        cards = [f".nodeset v({node})={volts}" for node, volts in (typical | STARTS[start]).items()]
    body = body.replace(".include mission.inc", "\n".join(mission))
    body = body.replace("* START", "\n".join(cards)).replace("OUTFILE", f"{start}.txt")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # The kit's standard cells for the logic of the blocks above the leaf cells (the netlist holds
    # only the leaf cells' own); ngspice keeps the first of two equal definitions.
    return f"nodeset bench, {start} start\n.include {header}\n.include {netlist}\n.include {cells}\n{body}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for start in STARTS:
        path = folder / f"{start}.sp"
        path.write_text(deck(start, header, netlist))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / f"{start}.log").write_text(done.stdout + done.stderr)

        text = done.stdout + done.stderr
        ramped = STARTS[start] is not None or re.search(rf"No\. of Data Rows : {RAMP_POINTS}\b", text)
        if done.returncode or FAILED.search(text) or not ramped or not (folder / f"{start}.txt").is_file():
            sys.exit(f"nodeset: the {start} run failed or its operating point did not converge; see {folder}/{start}.log")
    sys.exit(subprocess.run([sys.executable, "-m", "meas.cells_post", "nodeset"], cwd=ROOT).returncode)


if __name__ == "__main__":
    main()
