#==============================================================================
# margins_table.py    Per-cell test-mode margins of a margins run
#==============================================================================
"""`python3 tools/margins_table.py OUT`: OUT is the --out folder of a `signoff sim` run of the
testmode_margins bench. Prints, from each sample's command.log, a summary a corner, every
sample's margins cell by cell, and the comparators' trip points of every sample."""

import re
import sys
from pathlib import Path

CELLS = 8
KINDS = ("healthy", "short", "double")
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
COMPARATOR = ("lo_offset_mv", "lo_hysteresis_mv", "hi_offset_mv", "hi_hysteresis_mv")
WORDS = tuple(f"{kind}_word" for kind in KINDS)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


class TableError(Exception):
    """The run folder lacks a sample, a log or a figure, or holds a garbled one."""


def figures(log):
    """{name: value} of the 'name = value' lines of a command.log."""
    if not log.is_file():
        raise TableError(f"{log}: no such file")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{log}: {match[1]} = {match[2]} is not a number") from None
    need = [f"cell{k}_{kind}_mv" for k in range(CELLS) for kind in KINDS] + list(COMPARATOR) + list(WORDS)
    missing = [name for name in need if name not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


def samples(out):
    """[(corner, sample, figures)] of every sample of the run, in corner and sample order."""
    folder = Path(out) / "spec" / "testmode_margins"
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder (did the run finish?)")
    found = []
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found.append((match["corner"], int(match["sample"]), figures(path / "command.log")))
    if not found:
        raise TableError(f"{folder}: no sample folder")
    rank = {name: i for i, name in enumerate(CORNER_ORDER)}
    return sorted(found, key=lambda s: (rank.get(s[0], len(rank)), s[0], s[1]))


def least(runs, kind):
    """(value, sample, cell) of the least margin of kind over the runs."""
    return min((run[2][f"cell{k}_{kind}_mv"], run[1], k) for run in runs for k in range(CELLS))


def summary(runs):
    lines = ["| corner | samples | least healthy mV (sample, cell) | least short mV | least double mV "
             "| samples failing a healthy part | samples passing a faulty part |",
             "|---|---|---|---|---|---|---|"]
    for corner in dict.fromkeys(run[0] for run in runs):
        these = [run for run in runs if run[0] == corner]
        worst = [least(these, kind) for kind in KINDS]
        fails = sum(any(run[2][f"cell{k}_healthy_mv"] < 0 for k in range(CELLS)) for run in these)
        escapes = sum(any(run[2][f"cell{k}_{kind}_mv"] < 0 for k in range(CELLS) for kind in ("short", "double"))
                      for run in these)
        lines.append(f"| {corner} | {len(these)} | "
                     + " | ".join(f"{v:.2f} ({s}, {c})" for v, s, c in worst) + f" | {fails} | {escapes} |")
    return lines


def cells(runs):
    lines = ["| corner | sample | cell | healthy mV | short mV | double mV |", "|---|---|---|---|---|---|"]
    for corner, sample, found in runs:
        for k in range(CELLS):
            lines.append(f"| {corner} | {sample} | {k} | "
                         + " | ".join(f"{found[f'cell{k}_{kind}_mv']:.2f}" for kind in KINDS) + " |")
    return lines


def comparators(runs):
    lines = ["| corner | sample | win_lo offset mV | win_lo hysteresis mV | win_hi offset mV "
             "| win_hi hysteresis mV | words healthy, short, double |", "|---|---|---|---|---|---|---|"]
    for corner, sample, found in runs:
        lines.append(f"| {corner} | {sample} | " + " | ".join(f"{found[name]:.3f}" for name in COMPARATOR)
                     + " | " + ", ".join(f"{found[name]:g}" for name in WORDS) + " |")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: margins_table.py OUT", file=sys.stderr)
        return 2
    try:
        runs = samples(argv[1])
    except TableError as error:
        print(f"margins_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(runs) + [""] + cells(runs) + [""] + comparators(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
