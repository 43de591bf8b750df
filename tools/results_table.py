#==============================================================================
# results_table.py    Compact table of every row from a sign-off run
#==============================================================================
"""Print every row in one compact table from a sign-off run: `python3 tools/results_table.py RUNDIR`.

RUNDIR is the spec folder of a `signoff run signoff/leybal.toml` (build/signoff/leybal/spec),
whose values.csv holds every row's figure at every corner and condition that it ran. Each row's
status is signoff's own verdict from that run's report.json (its spec items, and its notes for the
stretch rows), never judged again here; a failed row is marked pending where signoff/pending holds
its key. Limits and units come from the configuration (signoff/leybal.toml with the locked limits
it includes). The run's files are read, and fail when garbled, by tools/datasheet_tables.py, which
makes the datasheet's own tables.
"""

import sys
from pathlib import Path

from datasheet_tables import (CORNERS, TableError, configuration, limit, pending_keys, read_report,
                              read_values)


def rows():
    limits, config = configuration()
    return limits["spec"] + config.get("spec", [])


def conditions(where):
    """'temp=-20 vdd=1.26' as '-20 C, 1.26 V'; words of another kind as they are."""
    units = {"temp": "C", "vdd": "V"}
    pairs = [word.partition("=") for word in where.split()]
    if not all(equals for _, equals, _ in pairs):
        return where
    return ", ".join(f"{value} {units.get(name, name)}" for name, _, value in pairs)


def main():
    run = Path(sys.argv[1])
    values = read_values(run, {row["name"] for row in rows()})
    pending = pending_keys()
    _, verdicts, stretch = read_report(run)
    print("| row | figure | limit | tt | slow_cold | fast_hot | status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        name, found = row["name"], values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            runs = found.get(corner, [])
            if row.get("samples") and runs and not row.get("statistic"):
                numbers = [value for _, value in runs]
                cells.append(f"{min(numbers):.3g} to {max(numbers):.3g} ({len(numbers)} samples)")
            else:
                cells.append(" / ".join(f"{value:.4g}" + (f" ({conditions(where)})" if where else "") for where, value in runs) or "-")
        numbers = [value for runs in found.values() for _, value in runs]
        listed = f"leybal:spec:{name}" in pending
        if row.get("stretch"):
            status = "stretch, " + {"met": "met", "missed": "unmet"}.get(stretch.get(name), "not run")
        elif verdicts.get(name) == "pass":
            status = "met"
        elif name not in verdicts:
            status = "not run"
        elif not numbers:
            status = "pending: not built" if listed else "FAILED, not measured"
        else:
            status = "pending: unmet" if listed else "MISSED"
        print(f"| {name} | {row.get('figure', '')} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"results_table: {error}")
