"""The nodeset bench: the driver's operating point from a cold and from a hot start.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (the corner's models, temperature and parameters) and SIGNOFF_NETLIST (the leaf
cells) set, and PDK_ROOT for the kit's standard cells. Writes cold.sp and hot.sp from benches/nodeset.sp, runs ngspice on each, and lets
meas.cells_post compare the cell currents. Exits non-zero when a run fails or its operating
point did not converge by itself.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = 8

# Both starts take the typical mission solution (benches/start.inc) for the rest of the driver and
# move the output cells' thermal state far from it: cold, every cell's junction at ambient (its
# thermal node t, which holds the rise in kelvin, at 0) with the cells' nodes at the typical
# solution; hot, every junction 60 K above ambient with the bases high (1.05 V) and the emitters
# at 0.3 V. Starts with the bases far down (0.3 to 0.6 V) failed at fast_hot, 85 C, with NaN in
# the self-heating models after some design changes and not after others (Leybal design failures,
# entry 27), so the cold start moves the thermal state alone.
def cell_start(base=None, emitter=None, rise=0.0):
    start = {f"xdut.xarr.xq{k}{d}.t": rise for k in range(CELLS) for d in "ab"}
    if base is not None:
        start |= {f"xdut.xarr.bb{k}": base for k in range(CELLS)} | {f"xdut.xarr.e{k}": emitter for k in range(CELLS)}
    return start


STARTS = {"cold": cell_start(rise=0.0), "hot": cell_start(1.05, 0.3, 60.0)}
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|Transient op", re.I | re.M)


def deck(start, header, netlist):
    body = (ROOT / "benches/nodeset.sp").read_text().split("\n", 1)[1]
    # mission.inc with its own start cards left out, and its includes made absolute
    mission = [line.replace("../cells/", f"{ROOT}/cells/") for line in (ROOT / "benches/mission.inc").read_text().split("\n")
               if not re.match(r"(?i)\.include\s+start\.inc", line)]
    body = body.replace(".include mission.inc", "\n".join(mission))
    typical = dict(re.findall(r"(?m)^\.nodeset v\(([^)]+)\)=(\S+)", (ROOT / "benches/start.inc").read_text()))
    if not typical:
        sys.exit("nodeset: benches/start.inc holds no start point")
    cards = "\n".join(f".nodeset v({node})={volts}" for node, volts in (typical | STARTS[start]).items())
    body = body.replace("* NODESETS", cards).replace("OUTFILE", f"{start}.txt")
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
        if done.returncode or FAILED.search(done.stdout + done.stderr) or not (folder / f"{start}.txt").is_file():
            sys.exit(f"nodeset: the {start} run failed or did not converge by itself; see {folder}/{start}.log")
    sys.exit(subprocess.run([sys.executable, "-m", "meas.cells_post", "nodeset"], cwd=ROOT).returncode)


if __name__ == "__main__":
    main()
