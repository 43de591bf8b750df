#==============================================================================
# plain_op.py        Operating point of an integrator's plain deck
#==============================================================================
"""plain_op: the top subcircuit's operating point in a plain deck, against the mission benches'."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, wrdata
from .cells import cell_currents

ROOT = Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOPS = ("cells/replica_bias.spice", "cells/leybal.spice")
R_LOGIC = 1e3         # source impedance of each logic level
TIMEOUT_S = 600

DUT = "XDUT rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo 0 leybal"
CELL_CURRENTS = "\n".join(
    f"let ic{k}=@q.xdut.xarr.xq{k}a.qnpn13g2[ic] + @q.xdut.xarr.xq{k}b.qnpn13g2[ic]" for k in range(8))
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|could not be simulated|simulation\(s\) aborted"
                    r"|transient op|timestep too small|no such vector")


# ---- decks -----------------------------------------------------------------------------------

def includes(header, netlist):
    """The corner, the leaf cells, the kit's standard cells (ngspice keeps the first of two equal
    definitions) and the two levels above the leaves."""
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL
    paths = [header, netlist, stdcell, *(ROOT / top for top in TOPS)]
    return "\n".join(f".include {path}" for path in paths)


def plain_deck(header, netlist):
    """The integrator's deck: ideal rails, the logic pulled to its levels, 50 ohm at both RF
    ports, no start point."""
    logic = "\n".join([f"Ren dvdd en {R_LOGIC:g}",
                       *(f"Ren{k} dvdd en{k} {R_LOGIC:g}" for k in range(8)),
                       f"Rtm tm 0 {R_LOGIC:g}", f"Rstrobe strobe 0 {R_LOGIC:g}"])
    return f"""plain_op: the top subcircuit in a plain deck
{includes(header, netlist)}

* rails
Vcc vcc 0 {{vdd}}
Vdvdd dvdd 0 {{vdd}}
Vio vddio 0 {{vddio}}

* logic and ports
{logic}
Cwh win_hi 0 5f
Cwl win_lo 0 5f
Rsrc rfin 0 50
Rld rfout 0 50

{DUT}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{CELL_CURRENTS}
wrdata plain.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7
.endc
.end
"""


def mission_deck(header, netlist):
    """The mission benches' operating point at the same condition: mission.inc with its start
    point, picked by temperature as the mismatch bench does."""
    lines = []
    for line in (ROOT / "benches/mission.inc").read_text().splitlines():
        line = line.replace("../cells/", f"{ROOT}/cells/")
        lines.append(re.sub(r"(?i)^\.include\s+start\.inc\s*$", f".include {ROOT}/benches/start.inc", line))
    mission = "\n".join(lines)
    if f".include {ROOT}/benches/start.inc" not in mission:
        raise MeasureError("benches/mission.inc does not include start.inc")
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL
    return f"""plain_op: the mission benches' operating point
.include {header}
.include {netlist}
.include {stdcell}
{mission}
Rsrc rfin 0 50
Rld rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let start = $temp
alterparam start_temp = $&start
reset
op
{CELL_CURRENTS}
wrdata mission.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7
.endc
.end
"""


# ---- runs ------------------------------------------------------------------------------------

def check_log(text, label):
    """MeasureError where ngspice's log shows a failed or a transient operating point."""
    bad = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if bad:
        raise MeasureError(f"{label}: {'; '.join(bad[:3])}")


def run(folder, name, text):
    """ngspice on one deck in folder; the array's eight cell currents (A)."""
    deck, data = folder / f"{name}.sp", folder / f"{name}.txt"
    deck.write_text(text)
    if data.exists():
        data.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice took over {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise MeasureError(f"{name}: ngspice exit {done.returncode}; see {folder / name}.log")
    check_log(log, name)
    return cell_currents(wrdata.read(data), data)


def figures(plain, mission):
    """plain_iq_ma and mission_iq_ma, the array's quiescent current in each deck; iq_dist_pct,
    the plain deck's distance from the mission figure in %."""
    plain, mission = float(np.sum(plain)), float(np.sum(mission))
    if not (plain > 0 and mission > 0):
        raise MeasureError(f"array currents {plain:.6g} A and {mission:.6g} A; both must be positive")
    return {"plain_iq_ma": plain * 1e3, "mission_iq_ma": mission * 1e3,
            "iq_dist_pct": abs(plain - mission) / mission * 100}


def main():
    try:
        env = {key: os.environ.get(key) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        missing = [key for key, value in env.items() if not value]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
        for path in (folder, header, netlist):
            if not path.exists():
                raise MeasureError(f"{path}: no such file or folder")

        # two runs, so that the plain deck solves alone
        plain = run(folder, "plain", plain_deck(header, netlist))
        mission = run(folder, "mission", mission_deck(header, netlist))
        values = figures(plain, mission)
    except (MeasureError, OSError) as error:
        print(f"plain_op: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{key} = {value:.6g}" for key, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
