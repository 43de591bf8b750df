#==============================================================================
# loop_drive.py    Loop margin with the 6 dBm drive's base current
#==============================================================================
"""`python3 tools/loop_drive.py CORNER TEMP VDD`: runs rf_6dbm at that place, takes each cell's
mean base current at 6 dBm and at the small-signal plateau, writes build/review/loop_drive.sp
from benches/loop.sp with the difference drawn from each bias line, and runs loop and
loop_drive there (benches/review.toml)."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from meas import MeasureError, rf, wrdata

ROOT = Path(__file__).resolve().parent.parent
NORTON_R = 100e6           # the load's own resistance: 10 nA at the bias line's 1 V


def base_currents(folder):
    """(quiescent, at 6 dBm) mean base current of each cell from an rf_6dbm run folder."""
    records = sorted(Path(folder).glob("spec/rf_6dbm/*/tran.txt"))
    if len(records) != 1:
        raise MeasureError(f"{folder}: {len(records)} rf_6dbm records; one expected")
    steps = rf.drive_steps(wrdata.read(records[0]), currents=("ib",), path=records[0])
    k, frac = rf.first_crossing(steps["pout_dbm"], 6.0, "Pout in dBm")
    rf.check_settled(steps, (k - 1, k), "Pout = 6 dBm")
    return steps["ib"][0], rf.lerp(steps["ib"][k - 1], steps["ib"][k], frac)


def deck(extra):
    text = (ROOT / "benches/loop.sp").read_text()
    text = text.replace(".include ../cells/", f".include {ROOT}/cells/")
    text = text.replace(".include start_loop.inc", f".include {ROOT}/benches/start_loop.inc")
    loads = ["* bias lines loaded as under the 6 dBm drive (tools/loop_drive.py)"]
    for k, current in enumerate(extra):
        loads += [f"Ild{k} b{k} 0 dc {current:.6g}", f"Rld{k} b{k} 0 {NORTON_R:g}"]
    if "\n.control" not in text:
        raise MeasureError("benches/loop.sp has no control block")
    return text.replace("\n.control", "\n" + "\n".join(loads) + "\n.control", 1)


def sim(config, benches, corner, temp, vdd, out):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--at", f"temp={temp}",
               "--at", f"vdd={vdd}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        sys.exit(f"loop_drive: {' '.join(command)} failed:\n{done.stderr}")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    corner, temp, vdd = sys.argv[1:]
    out = ROOT / "build/review" / f"r7_{corner}_{temp}"
    sim("signoff/leybal.toml", ["rf_6dbm"], corner, temp, vdd, out / "rf_6dbm")
    try:
        quiet, driven = base_currents(out / "rf_6dbm")
    except MeasureError as error:
        sys.exit(f"loop_drive: {error}")
    print(f"r7 {corner} {temp} C {vdd} V: base current (uA) quiescent "
          + " ".join(f"{i * 1e6:.3f}" for i in quiet) + ", at 6 dBm " + " ".join(f"{i * 1e6:.3f}" for i in driven))
    (ROOT / "build/review").mkdir(parents=True, exist_ok=True)
    (ROOT / "build/review/loop_drive.sp").write_text(deck(np.asarray(driven) - np.asarray(quiet)))
    sim("benches/review.toml", ["loop", "loop_drive"], corner, temp, vdd, out / "loop")


if __name__ == "__main__":
    main()
