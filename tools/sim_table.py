#==============================================================================
# sim_table.py    Labelled table of the rows that a signoff sim run gave
#==============================================================================
"""`python3 tools/sim_table.py CONFIG OUT [OUT ...]`: each OUT is the --out folder of a
`signoff sim` run of CONFIG; prints one line a row and place (figure, corner, temperature,
value, limit, signoff's status for that run), then every figure that each bench printed where
the run's output was kept beside its folder as OUT.log."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    """The configuration with its included files, rows and corners added up."""
    config = tomllib.loads((ROOT / path).read_text())
    rows, corners = [], []
    if "include" in config:
        rows, corners = load(config["include"])
    return rows + config.get("spec", []), corners + config.get("corner", [])


def limit(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


def statuses(folder, rows):
    """Row name to signoff's status in table.md (rows are listed there by their about text)."""
    names = {}
    for row in rows:
        names.setdefault(row.get("about", row["name"]), []).append(row["name"])
    found = {}
    for line in (folder / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        for name in names.get(cells[0], []):
            found[name] = cells[-1]
    return found


FIGURES = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")


def figures(log):
    """Lines of every figure that signoff sim printed in log, a bench and place a line."""
    lines = []
    for line in Path(log).read_text().splitlines():
        match = FIGURES.match(line)
        if match:
            bench, corner, conditions, values = match.groups()
            lines.append(f"| {bench} | {corner} | {conditions.strip() or '-'} | {values} |")
    return lines


def table(config, folders):
    rows, corners = load(config)
    by_name = {row["name"]: row for row in rows}
    temps = {corner["name"]: corner["temp"] for corner in corners}
    lines = ["| row | figure | corner | temperature | conditions | value | unit | limit | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for out in folders:
        folder = Path(out) / "spec"
        values = folder / "values.csv"
        if not values.is_file():
            sys.exit(f"sim_table: {values}: no such file (did the run finish?)")
        status = statuses(folder, rows)
        with open(values, newline="") as stream:
            records = list(csv.DictReader(stream))
        if not records:
            sys.exit(f"sim_table: {values} holds no figure")
        for record in records:
            row = by_name.get(record["row"])
            if row is None:
                sys.exit(f"sim_table: {values}: row {record['row']} is not in {config}")
            corner, _, rest = record["where"].partition(" ")
            conditions = dict(re.findall(r"(\w+)[= ](\S+)", rest))
            temp = conditions.pop("temp", temps.get(corner))
            if temp is None:
                sys.exit(f"sim_table: no temperature for {record['where']}")
            extra = ", ".join(f"{name} {value}" for name, value in conditions.items())
            lines.append(f"| {row['name']} | {row['figure']} | {corner} | {float(temp):g} C | {extra or '-'} | "
                         f"{float(record['value']):.4g} | {record['unit'] or '-'} | {limit(row)} | "
                         f"{status.get(row['name'], '-')} |")
    printed = []
    for out in folders:
        log = Path(f"{Path(out)}.log")
        if log.is_file():
            printed += figures(log)
    if printed:
        lines += ["", "| bench | corner | conditions | figures |", "|---|---|---|---|", *printed]
    return "\n".join(lines)


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    print(table(sys.argv[1], sys.argv[2:]))


if __name__ == "__main__":
    main()
