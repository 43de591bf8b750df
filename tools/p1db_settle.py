#==============================================================================
# p1db_settle.py    P1dB from settled drive plateaus, against the CI bench
#==============================================================================
"""`python3 tools/p1db_settle.py CORNER TEMP`: runs rf_p1db there, then a copy of its deck that
holds only the small-signal plateau and the two plateaus around P1dB, each of those two 20 times
longer (800 periods, measured over the last 400), and prints both P1dB figures."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, rf, wrdata

ROOT = Path(__file__).resolve().parent.parent
STRETCH = 20


def levels(text):
    """The drive plateaus' EMF levels from the deck's VAMP pwl."""
    line = re.search(r"(?m)^VAMP amp 0 pwl\((.*)\)\s*$", text)
    if not line:
        raise MeasureError("benches/rf_p1db.sp has no VAMP pwl line")
    words = re.sub(r"\{[^}]*\}", "T", line.group(1)).split()
    values = [float(word) for word in words[1::2]]
    return sorted(set(values), key=values.index)


def settled_deck(text, low, high):
    vamp = (f"VAMP amp 0 pwl(0 0.01 {{1*tp}} 0.01 {{1*tp+tr}} {low} {{{1 + STRETCH}*tp}} {low} "
            f"{{{1 + STRETCH}*tp+tr}} {high})")
    text = re.sub(r"(?m)^VAMP amp 0 pwl\(.*\)\s*$", vamp, text)
    text = re.sub(r"(?m)^\.tran .*$", f".tran {{tstep}} {{{1 + 2 * STRETCH}*40*32*tstep}}", text)
    return text.replace(".include mission.inc", f".include {ROOT}/benches/mission.inc")


def sim(config, bench, corner, temp, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"temp={temp}", "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        sys.exit(f"p1db_settle: {' '.join(command)} failed:\n{done.stderr}")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    corner, temp = sys.argv[1:]
    out = ROOT / "build/review" / f"p1db_{corner}_{temp}"
    sim("signoff/leybal.toml", "rf_p1db", corner, temp, out / "ci")
    try:
        records = sorted((out / "ci").glob("spec/rf_p1db/*/tran.txt"))
        if len(records) != 1:
            raise MeasureError(f"{len(records)} rf_p1db records; one expected")
        steps = rf.drive_steps(wrdata.read(records[0]), currents=("ic",), rail=True, path=records[0])
        k, _ = rf.first_crossing(steps["gain_db"][0] - steps["gain_db"], 1.0, "gain drop")
        text = (ROOT / "benches/rf_p1db.sp").read_text()
        plateaus = levels(text)
        if len(plateaus) != len(steps["gain_db"]):
            raise MeasureError(f"{len(plateaus)} levels in the deck, {len(steps['gain_db'])} plateaus measured")
    except MeasureError as error:
        sys.exit(f"p1db_settle: {error}")
    print(f"p1db_settle {corner} {temp} C: P1dB between EMF {plateaus[k - 1]} and {plateaus[k]} V")
    (ROOT / "build/review/rf_p1db_settled.sp").write_text(settled_deck(text, plateaus[k - 1], plateaus[k]))
    sim("benches/review.toml", "rf_p1db_settled", corner, temp, out / "settled")


if __name__ == "__main__":
    main()
