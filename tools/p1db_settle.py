#==============================================================================
# p1db_settle.py    P1dB from settled drive plateaus, against the CI bench
#==============================================================================
"""`python3 tools/p1db_settle.py CORNER TEMP`: runs rf_p1db there, then a copy of its deck whose
second pass holds five levels 0.25 dB apart around the first pass's estimate, the first for 600
periods and the others for 200, and prints both P1dB figures."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, rf, wrdata

ROOT = Path(__file__).resolve().parent.parent
LONG_HOLDS = (600, 200)
EDITS = (    # (what, pattern, replacement), each to match exactly once in benches/rf_p1db.sp
    ("holds", r"(?m)^(\.param ss=\S+ step=\S+ q=\S+) hold_lo=\d+ hold_hi=\d+[ \t]*$",
     rf"\1 hold_lo={LONG_HOLDS[0]} hold_hi={LONG_HOLDS[1]}"),
    ("second-pass length", r"ss \+ hold_lo \+ hold_hi \+ 2\}", "ss + hold_lo + 4*hold_hi + 5}"),
    ("second-pass source", r"(?m)^VTWO two 0 pwl\(.*\{hi\}\)[ \t]*$",
     "VTWO two 0 pwl(0 0.01 {ss*per} 0.01 {(ss+1)*per} {lo} {(ss+1+hold_lo)*per} {lo} "
     "{(ss+2+hold_lo)*per} {lo*(hi/lo)**0.25} {(ss+2+hold_lo+hold_hi)*per} {lo*(hi/lo)**0.25} "
     "{(ss+3+hold_lo+hold_hi)*per} {lo*(hi/lo)**0.5} {(ss+3+hold_lo+2*hold_hi)*per} {lo*(hi/lo)**0.5} "
     "{(ss+4+hold_lo+2*hold_hi)*per} {lo*(hi/lo)**0.75} {(ss+4+hold_lo+3*hold_hi)*per} {lo*(hi/lo)**0.75} "
     "{(ss+5+hold_lo+3*hold_hi)*per} {hi})"),
    ("low level", r"\(place - 0\.4\)/20", "(place - 0.5)/20"),
    ("high level", r"\(place \+ 0\.4\)/20", "(place + 0.5)/20"),
    ("include", r"(?m)^\.include mission\.inc[ \t]*$", f".include {ROOT}/benches/mission.inc"),
)


def settled_deck(text):
    """benches/rf_p1db.sp with its second pass at five levels, 0.5 dB either side of the first
    pass's estimate, held LONG_HOLDS periods."""
    for what, pattern, replacement in EDITS:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise MeasureError(f"benches/rf_p1db.sp: the {what} to lengthen matched {count} times, not once")
    return text


def sim(config, bench, corner, temp, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"temp={temp}", "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        sys.exit(f"p1db_settle: {' '.join(command)} failed:\n{done.stderr}")


def levels(folder, bench):
    """The settled pass's two levels (V of EMF) from a run folder's tran.txt."""
    records = sorted(folder.glob(f"spec/{bench}/*/tran.txt"))
    if len(records) != 1:
        raise MeasureError(f"{folder}: {len(records)} {bench} records; one expected")
    steps = rf.drive_steps(wrdata.read(records[0]), currents=("ic",), rail=True, path=records[0])
    return steps["vsrc"][1], steps["vsrc"][-1]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, temp = sys.argv[1:]
    out = ROOT / "build/review" / f"p1db_{corner}_{temp}"
    try:
        deck = settled_deck((ROOT / "benches/rf_p1db.sp").read_text())
    except MeasureError as error:
        sys.exit(f"p1db_settle: {error}")
    sim("signoff/leybal.toml", "rf_p1db", corner, temp, out / "ci")
    (ROOT / "build/review").mkdir(parents=True, exist_ok=True)
    (ROOT / "build/review/rf_p1db_settled.sp").write_text(deck)
    sim("benches/review.toml", "rf_p1db_settled", corner, temp, out / "settled")
    try:
        ci, settled = levels(out / "ci", "rf_p1db"), levels(out / "settled", "rf_p1db_settled")
    except MeasureError as error:
        sys.exit(f"p1db_settle: {error}")
    print(f"p1db_settle {corner} {temp} C: second pass at {ci[0]:.5g} and {ci[1]:.5g} V of EMF; "
          f"the long copy from {settled[0]:.5g} to {settled[1]:.5g} V")


if __name__ == "__main__":
    main()
