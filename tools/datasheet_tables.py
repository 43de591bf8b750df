#==============================================================================
# datasheet_tables.py    Datasheet tables from a sign-off run
#==============================================================================
"""Print the datasheet's generated tables: `python3 tools/datasheet_tables.py RUNDIR`.

RUNDIR is the spec folder of a `signoff run signoff/leybal.toml`. With --splice FILE, each block
between `<!-- generated: tools/datasheet_tables.py NAME -->` and `<!-- end generated -->` in FILE
is replaced by the table NAME. Statuses are signoff's own verdicts from the run's report.json.
"""

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/leybal.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
MARK = "<!-- generated: tools/datasheet_tables.py {name} -->"
END = "<!-- end generated -->"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Rows of the front table
SUMMARY = {
    "main":             "output power at 1 dB compression",
    "gain":             "small-signal power gain at 2.45 GHz",
    "compression_6dbm": "gain compression at 6 dBm output",
    "rf_stability":     "least mu factor, 10 MHz to 20 GHz",
    "efficiency":       "collector efficiency at P1dB",
    "oip3":             "output third-order intercept",
    "quiescent_power":  "quiescent power, both rails",
    "hot_cell":         "current shift of a cell 10 K hotter",
    "mismatch":         "cell-current sigma over mean",
    "base_current":     "least base current at 6 dBm output",
    "loop_pm":          "bias-loop phase margin",
    "wake":             "quiescent-current settling after en",
}

# Benches whose figure is not a transistor run
SOURCES = {"model": "model against the transistors", "seq_bench": "model (Icarus)", "seq_flow": "routed logic"}


class TableError(Exception):
    """The run's files are missing or garbled."""


#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------
def configuration():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits, config


def limit(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) + (f" {row['unit']}" if row.get("unit") else "")


def conditions(where):
    """'temp=-20 vdd=1.26' as '-20 C, 1.26 V'; words of another kind as they are."""
    units = {"temp": "C", "vdd": "V"}
    pairs = [word.partition("=") for word in where.split()]
    if not all(equals for _, equals, _ in pairs):
        return where
    return ", ".join(f"{float(value):g} {units.get(name, name)}" for name, _, value in pairs)


def cell_text(text):
    return str(text).replace("|", "\\|")


#------------------------------------------------------------------------------
# The run's files
#------------------------------------------------------------------------------
def read_values(run, known):
    """{row: {corner: [(conditions, value)]}} from values.csv; any foreign or garbled line fails."""
    path = run / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: the header lacks row, where or value")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise TableError(f"{path}, line {line}: wrong number of fields")
            if record["row"] not in known:
                raise TableError(f"{path}, line {line}: row {record['row']} is not in the configuration")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}, line {line}: value {record['value']!r} is not a number") from None
            corner, _, rest = record["where"].partition(" ")
            corner = corner.rstrip(",")
            if corner not in CORNERS:
                raise TableError(f"{path}, line {line}: corner {corner!r} is not one of {CORNERS}")
            values[record["row"]][corner].append((rest.strip(" ,"), value))
    return values


def read_report(run):
    path = run.parent / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        verdicts = {item["name"]: item["status"] for item in spec["items"]}
        stretch = dict(re.findall(r"stretch row (\S+), (\w+)", " ".join(spec["notes"])))
        return report["verdict"], verdicts, stretch
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None


def pending_rows():
    """(key, reason) of each open item in signoff/pending."""
    rows = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def pending_keys():
    return {key for key, _ in pending_rows()}


def logged_figures(folder):
    """'name = number' lines of a run folder's post and command logs."""
    figures = {}
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        figures[match[1]] = float(match[2])
                    except ValueError:
                        raise TableError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def source(run, bench):
    """Which netlist a bench's runs simulated, from the cells file that signoff wrote."""
    if bench in SOURCES:
        return SOURCES[bench] if (run / bench).is_dir() else "-"
    headers = [path.read_text(errors="replace")[:400] for path in sorted((run / bench).glob("*/cells.spice"))]
    if not headers:
        return "-"
    return "extracted array" if any("pa_array, extracted" in text for text in headers) else "schematic"


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------
def markdown(header, lines):
    """A Markdown table with its columns padded to one width."""
    table = [[cell_text(cell) for cell in line] for line in [header] + lines]
    widths = [max(len(str(line[i])) for line in table) for i in range(len(header))]
    def format_line(line):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([format_line(table[0]), rule] + [format_line(line) for line in table[1:]])


def corner_cell(row, runs, logged):
    if not runs:
        return f"{logged:.4g} (log)" if logged is not None else "-"
    numbers = [value for _, value in runs]
    if row.get("samples") and not row.get("statistic"):
        return f"{min(numbers):.3g} to {max(numbers):.3g} ({len(numbers)} samples)"
    return " / ".join(f"{value:.4g}" + (f" ({conditions(where)})" if where else "") for where, value in runs)


def status(row, found, verdicts, stretch, pending):
    name = row["name"]
    listed = f"leybal:spec:{name}" in pending
    if row.get("stretch"):
        return "stretch, " + {"met": "met", "missed": "unmet"}.get(stretch.get(name), "not run")
    if verdicts.get(name) == "pass":
        return "met"
    if name not in verdicts:
        return "not run"
    if not found:
        return "pending: not built" if listed and verdicts[name] == "fail" else \
               "pending: not measured" if listed else "FAILED, not measured"
    return "pending: unmet" if listed else "MISSED"


def characteristics(run, rows, values, verdicts, stretch, pending, tag):
    lines, marked = [], False
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        found = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            logged = None
            plain = not row.get("at") and not row.get("samples") and corner in row.get("corners", CORNERS)
            if not found.get(corner) and plain and (run / bench / corner).is_dir():
                logged = logged_figures(run / bench / corner).get(figure)
                marked |= logged is not None
            cells.append(corner_cell(row, found.get(corner, []), logged))
        origin = source(run, bench)
        lines.append([row["name"], row.get("about", f"figure {row['figure']}"), limit(row), *cells,
                      f"{origin}, {tag}" if origin != "-" else "-",
                      status(row, found, verdicts, stretch, pending)])
    text = markdown(["row", "parameter", "limit", "tt", "slow_cold", "fast_hot", "from", "status"], lines)
    if marked:
        text += ("\n\nA figure marked (log) was printed at that corner in the run's log, but the row was not "
                 "judged, because another corner gave it no value.")
    return text


def summary_table(run, rows, values, tag):
    """Least, typical (tt, 27 C) and greatest figure of each row over every corner and condition."""
    lines = []
    for row in sorted(rows, key=lambda row: list(SUMMARY).index(row["name"])):
        bench, _, figure = row["figure"].partition(".")
        numbers = [value for runs in values.get(row["name"], {}).values() for _, value in runs]
        if not numbers:
            continue
        typical = [value for where, value in values[row["name"]].get("tt", []) if not where]
        if not typical and (run / bench / "tt").is_dir():
            typical = [value for value in [logged_figures(run / bench / "tt").get(figure)] if value is not None]
        where = "tt" if row.get("samples") else ", ".join(row.get("corners", ["every corner"]))
        if row.get("at", {}).get("temp"):
            where += " at " + " and ".join(f"{temp:g}" for temp in row["at"]["temp"]) + " C"
        if row.get("at", {}).get("vdd"):
            where += f", vcc {row['at']['vdd']:g} V"
        if row.get("samples"):
            where += f", {row['samples']} mismatch samples"
        lines.append([SUMMARY[row["name"]], where, limit(row),
                      f"{min(numbers):.4g}", f"{typical[0]:.4g}" if typical else "-", f"{max(numbers):.4g}",
                      row.get("unit", "")])
    origins = sorted({source(run, row["figure"].partition(".")[0]) for row in rows} - {"-"})
    return (markdown(["parameter", "condition", "limit", "min", "typ", "max", "unit"], lines)
            + "\n\nmin and max are over every corner, temperature and sample that the row ran, and typ is tt "
              f"at 27 C where the run has it. From the {' and the '.join(origins) or 'run'}, {tag}.")


def corners_table(limits):
    lines = []
    for corner in limits["corner"]:
        kit = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner)
        lines.append([corner["name"], corner["process"], kit or "typical", f"{corner['vdd']:g} V",
                      f"{corner['params']['vddio']:g} V", f"{corner['temp']:g} C"])
    return markdown(["corner", "MOS", "resistors, MIM, HBT", "vcc", "vddio", "temperature"], lines)


def folder_place(name, defaults):
    """(corner, temperature, rail) of a run folder such as tt, tt_temp_85 or fast_hot_temp_-20_vdd_1.26."""
    corner = next((c for c in CORNERS if name == c or name.startswith(c + "_")), None)
    if corner is None:
        return None
    words = dict(re.findall(r"_(temp|vdd)_(-?[0-9.]+)", name[len(corner):]))
    return corner, float(words.get("temp", defaults[corner][0])), float(words.get("vdd", defaults[corner][1]))


def p1db_runs(run, limits):
    """{(corner, temperature, rail): figures} of every rf_p1db run folder, in corner order."""
    defaults = {c["name"]: (c["temp"], c["vdd"]) for c in limits["corner"]}
    places = {}
    for folder in sorted((run / "rf_p1db").glob("*/")):
        place = folder_place(folder.name, defaults)
        if place and place not in places:
            places[place] = logged_figures(folder)
    return {place: places[place] for place in sorted(places, key=lambda p: (CORNERS.index(p[0]), p[1]))}


def stress_table(run, limits, values, tag):
    """The collector's peak at P1dB (rf_p1db's vce_peak_v) and the base current at 6 dBm, 1.26 V."""
    defaults = {c["name"]: (c["temp"], c["vdd"]) for c in limits["corner"]}
    places = p1db_runs(run, limits)
    base = {}
    for corner, runs in values.get("base_current", {}).items():
        for where, value in runs:
            temp = re.search(r"temp=(-?[0-9.]+)", where)
            base[corner, float(temp[1]) if temp else defaults[corner][0]] = value
    lines = []
    for (corner, temp, vdd), figures in places.items():
        peak, p1db = figures.get("vce_peak_v"), figures.get("p1db_dbm")
        ib = base.get((corner, temp))
        lines.append([corner, f"{temp:g} C", f"{vdd:g} V", f"{p1db:.2f}" if p1db is not None else "-",
                      f"{peak:.3f}" if peak is not None else "-", f"{ib:.3g}" if ib is not None else "-"])
    if not lines:
        return "No rf_p1db run folder was found in the run."
    return (markdown(["corner", "temperature", "vcc", "P1dB (dBm)", "peak vce at P1dB (V)",
                      "least base current at 6 dBm, 1.26 V (uA)"], lines)
            + f"\n\nFrom the {source(run, 'rf_p1db').replace('-', 'run')} in {tag}, with P1dB and the peak from "
              "rf_p1db and the base current from the base_current row.")


def efficiency_table(run, limits, tag):
    """Collector efficiency at P1dB at every rf_p1db run, against the stretch row's figure."""
    row = next(row for row in limits["spec"] if row["name"] == "efficiency")
    lines = []
    for (corner, temp, vdd), figures in p1db_runs(run, limits).items():
        p1db, efficiency = figures.get("p1db_dbm"), figures.get("eff_pct")
        against = "-" if efficiency is None else "at or above" if efficiency >= row["min"] else "UNDER"
        lines.append([corner, f"{temp:g} C", f"{vdd:g} V", f"{p1db:.2f}" if p1db is not None else "-",
                      f"{efficiency:.2f}" if efficiency is not None else "-", against])
    if not lines:
        return "No rf_p1db run folder was found in the run."
    return (markdown(["corner", "temperature", "vcc", "P1dB (dBm)", "collector efficiency (%)",
                      f"against {row['min']:g} %"], lines)
            + f"\n\nFrom rf_p1db on the {source(run, 'rf_p1db').replace('-', 'run')} in {tag}, every corner and "
              "temperature that the main and p1db_temps rows ran.")


def blocks(run, label, tag):
    limits, config = configuration()
    locked, own = limits["spec"], config.get("spec", [])
    values = read_values(run, {row["name"] for row in locked + own})
    verdict, verdicts, stretch = read_report(run)
    pending = pending_keys()
    intro = (f"The figures are from {label}, a `signoff run signoff/leybal.toml` whose verdict was "
             f"SIGNOFF {verdict}.")
    return {name: wrapped(table) for name, table in {
        "run": intro,
        "corners": corners_table(limits),
        "summary": summary_table(run, [row for row in locked if row["name"] in SUMMARY], values, tag),
        "locked": characteristics(run, locked, values, verdicts, stretch, pending, tag),
        "project": characteristics(run, own, values, verdicts, stretch, pending, tag),
        "stress": stress_table(run, limits, values, tag),
        "efficiency": efficiency_table(run, limits, tag),
        "model": model_table(run, tag),
        "pending": pending_table(),
    }.items()}


def model_table(run, tag):
    """Every figure that the model bench printed at each corner, beside the transistors' P1dB."""
    logs = {corner: logged_figures(run / "model" / corner) for corner in CORNERS if (run / "model" / corner).is_dir()}
    names = sorted({name for figures in logs.values() for name in figures})
    if not names:
        return f"The model bench did not run in {tag}."
    p1db = {corner: logged_figures(run / "rf_p1db" / corner).get("p1db_dbm") for corner in CORNERS}
    lines = [[f"model.{name}"] + [f"{logs[c][name]:.4g}" if name in logs.get(c, {}) else "-" for c in CORNERS]
             for name in names]
    lines.append(["rf_p1db.p1db_dbm (transistors)"] + [f"{p1db[c]:.4g}" if p1db[c] is not None else "-" for c in CORNERS])
    return (markdown(["figure", *CORNERS], lines)
            + f"\n\nThe model's figures as its bench printed them, and the extracted array's P1dB, {tag}.")


def pending_table():
    lines = [[key.removeprefix("leybal:spec:") + (" (row)" if key.startswith("leybal:spec:") else ""), reason]
             for key, reason in pending_rows()]
    return markdown(["open item", "reason"], lines) if lines else "Nothing is open."


def wrapped(table):
    """Prose lines of a block wrapped at 100 characters; table lines as they are."""
    return "\n".join(line if line.startswith("|") else textwrap.fill(line, 100) for line in table.split("\n"))


def splice(path, tables):
    """Replace each generated block of the file by its table; an unknown or unclosed block fails."""
    text = Path(path).read_text()
    pattern = re.compile(r"(<!-- generated: tools/datasheet_tables\.py (\S+) -->\n)(.*?)(" + re.escape(END) + ")",
                         re.DOTALL)
    found = pattern.findall(text)
    if text.count("<!-- generated: tools/datasheet_tables.py") != len(found):
        raise TableError(f"{path}: a generated block has no end marker")
    for _, name, _, _ in found:
        if name not in tables:
            raise TableError(f"{path}: no table named {name}")
    Path(path).write_text(pattern.sub(lambda m: m[1] + tables[m[2]] + "\n" + m[4], text))
    return len(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="spec folder of a signoff run (build/signoff/leybal/spec)")
    parser.add_argument("--label", default=None, help="how the text names the run")
    parser.add_argument("--tag", default="this run", help="short name of the run in the tables")
    parser.add_argument("--splice", metavar="FILE", help="replace the generated blocks of FILE")
    args = parser.parse_args()
    try:
        tables = blocks(args.run, args.label or f"the run in {args.run}", args.tag)
        if args.splice:
            print(f"datasheet_tables: {splice(args.splice, tables)} blocks replaced in {args.splice}")
        else:
            for name, table in tables.items():
                print(MARK.format(name=name) + "\n" + table + "\n" + END + "\n")
    except TableError as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
