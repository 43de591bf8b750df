#==============================================================================
# seq_bench_run.py    The sequencer's self-checking Icarus bench
#==============================================================================
"""seq_bench: compiles rtl/seq.sv, the driver's model and tests/seq_tb.sv with Icarus, runs the
bench with the typical parameters and prints its failures and checks."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError

SOURCES = ("rtl/seq.sv", "model/leybal_model.sv", "tests/seq_tb.sv")
PARAMS = "model/params_tt.txt"
END_MARK = "seq_tb: end"
FIGURES = ("failures", "checks")


def parse(text):
    """failures and checks from the bench's output, which must reach its end mark."""
    lines = text.splitlines()
    if END_MARK not in (line.strip() for line in lines):
        raise MeasureError("the bench did not reach its end")
    found = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} printed")
    if found["failures"] > found["checks"]:
        raise MeasureError(f"{found['failures']} failures in {found['checks']} checks")
    return found


def run(root, work):
    for name in SOURCES + (PARAMS,):
        if not (root / name).is_file():
            raise MeasureError(f"{root / name}: no such file")
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "seq_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)]
                              + [str(root / name) for name in SOURCES],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed (exit {compiled.returncode})")
    bench = subprocess.run(["vvp", "-n", str(vvp), f"+params={root / PARAMS}"],
                           capture_output=True, text=True, cwd=work)
    (work / "seq_tb.log").write_text(bench.stdout + bench.stderr)
    for line in bench.stdout.splitlines():
        if line.startswith(("FAIL", "note:", "seq_tb:")):
            print(line, file=sys.stderr)
    if bench.returncode != 0:
        raise MeasureError(f"vvp failed (exit {bench.returncode})")
    return parse(bench.stdout)


def main():
    root = Path.cwd().resolve()
    run_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(run_dir).resolve() if run_dir else root / "build/seq_bench"
    try:
        found = run(root, work)
    except MeasureError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {found['failures']}")
    print(f"checks = {found['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
