#==============================================================================
# seq_flow.py    The sequencer through the stock OpenROAD flow
#==============================================================================
"""seq_flow: runs OpenROAD-flow-scripts on rtl/seq.sv (flow/seq/config.mk) and prints its
worst setup and hold slack over the slow and fast corners and the violations left after
detailed routing, from the flow's own metrics."""

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import MeasureError

CONFIG = "flow/seq/config.mk"
WORK = "build/seq_flow"
STAGE_DIR = "ihp-sg13g2/leybal_seq/base"
DERATE_MARK = "seq_flow derate: early 0.95 late 1.05"

# stages whose timing the figures rest on, each of which must have loaded the derate
TIMED_LOGS = ("3_4_place_resized.log", "4_1_cts.log", "5_1_grt.log", "6_report.log")


def metric(path, key):
    """One number from a flow metrics file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or key not in data:
        raise MeasureError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {key} is {value!r}, not a number")
    if value != value:
        raise MeasureError(f"{path}: {key} is not a number")
    return float(value)


def figures(work):
    """setup_slack_ns, hold_slack_ns and route_violations of a finished flow under work."""
    logs = Path(work) / "logs" / STAGE_DIR
    for name in TIMED_LOGS:
        path = logs / name
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        if DERATE_MARK not in path.read_text(errors="replace"):
            raise MeasureError(f"{path}: the stage did not load the derate")
    report = logs / "6_report.json"
    route = logs / "5_2_route.json"
    violations = metric(route, "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise MeasureError(f"{route}: {violations} violations is not a count")
    return {
        "setup_slack_ns": metric(report, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(report, "finish__timing__hold__ws"),
        "route_violations": int(violations),
    }


def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES="2")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise MeasureError(f"the flow stopped (exit {done.returncode}), see {work / 'flow.log'}")


def main():
    root = Path.cwd().resolve()
    run_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(run_dir).resolve() / "flow" if run_dir else root / WORK
    try:
        started = time.monotonic()
        run_flow(root, work)
        print(f"note: flow time {time.monotonic() - started:.0f} s", file=sys.stderr)
        found = figures(work)
    except MeasureError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4g}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4g}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
