#==============================================================================
# path_table.py    Output array paths against the kit's metal figures
#==============================================================================
"""`python3 tools/path_table.py build/pa_array.paths.json [OUT.md]`: the resistance of every path
and the current density of every segment that layout/pa_array.py drew, against the path's limit
and the kit's electromigration limits. Prints the tables, writes OUT.md if given, and exits 1
where a path or a segment at DC is over."""

import json
import math
import sys
from pathlib import Path

GENERATOR = "layout/pa_array.py"
SOURCE = "SG13G2 Process Specification Rev. 1.2"

#------------------------------------------------------------------------------
# Kit figures, typical
#------------------------------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2: sheet resistance in ohm/sq (section 2.13) or resistance
# a via in ohm (section 2.14), and maximum current for 11 years at 105 C (section 2.15) in mA/um
# of width or in mA a via. A line from its least width up to the narrow bound is limited to a fixed
# current in mA instead. Cont is taken on silicided Activ (17 ohm) rather than on GatPoly (15 ohm).
#                kind    ohm     limit   least um  narrow um  narrow mA
KIT = {
    "Cont":      ("via",  17.0,    0.3,  None,     None,      None),
    "Metal1":    ("wire", 0.110,   1.0,  0.16,     0.36,      0.36),
    "Metal2":    ("wire", 0.088,   2.0,  0.20,     0.30,      0.6),
    "Metal3":    ("wire", 0.088,   2.0,  0.20,     0.30,      0.6),
    "Metal4":    ("wire", 0.088,   2.0,  0.20,     0.30,      0.6),
    "Metal5":    ("wire", 0.088,   2.0,  0.20,     0.30,      0.6),
    "TopMetal1": ("wire", 0.018,  15.0,  None,     None,      None),
    "TopMetal2": ("wire", 0.011,  16.0,  None,     None,      None),
    "Via1":      ("via",   9.0,    0.4,  None,     None,      None),
    "Via2":      ("via",   9.0,    0.4,  None,     None,      None),
    "Via3":      ("via",   9.0,    0.4,  None,     None,      None),
    "Via4":      ("via",   9.0,    0.4,  None,     None,      None),
    "TopVia1":   ("via",   2.2,    1.4,  None,     None,      None),
    "TopVia2":   ("via",   1.1,   10.0,  None,     None,      None),
}

# The section 2.15 limits are electromigration figures (note A.v), which the average current sets,
# and the kit gives no figure for a peak or RMS current. The RF peak is held against the same limits
# and marked, but only the DC current can fail a segment.


class PathError(Exception):
    """A missing or garbled paths file."""


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------
def field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise PathError(f"{where}: no '{key}'")
    return record[key]


def positive(value, where, whole=False):
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
        raise PathError(f"{where}: {value!r} is not {'a whole number' if whole else 'a number'}")
    if not (value > 0 and math.isfinite(value)):
        raise PathError(f"{where}: {value!r} is not positive")
    return value


def segment(record, currents, where):
    """The resistance and the DC and RF peak loads of one wire or via array."""
    layer = field(record, "layer", where)
    if not isinstance(layer, str) or layer not in KIT:
        raise PathError(f"{where}: unknown layer {layer!r}")
    kind, ohm, limit, least, narrow, narrow_ma = KIT[layer]
    part = field(record, "part", where)
    halves = positive(field(record, "halves", where), f"{where} halves", whole=True)

    if kind == "via":
        count = positive(field(record, "count", where), f"{where} count", whole=True)
        noun = "contact" if layer == "Cont" else "via"
        resistance, size, unit, spread = ohm / count, f"{count} {noun}s", f"mA/{noun}", count
    else:
        length = positive(field(record, "length_um", where), f"{where} length_um")
        width = positive(field(record, "width_um", where), f"{where} width_um")
        resistance, size, unit, spread = ohm * length / width, f"{width:g} um ({length:g} um long)", "mA/um", width
        if narrow is not None and width <= narrow:
            if width < least:
                raise PathError(f"{where}: {layer} {width:g} um wide is below the kit's least width, {least:g} um")
            limit, unit, spread = narrow_ma, "mA", 1

    # A segment shared by n halves drops n I R, so to each half it is n R in series.
    loads = {name: halves * current / spread for name, current in currents.items()}
    return {"part": str(part), "layer": layer, "halves": halves, "size": size, "resistance": resistance,
            "per_half": halves * resistance, "dc": loads["dc"], "rf_peak": loads["rf_peak"],
            "limit": limit, "unit": unit}


def path_currents(record, currents, name):
    """A path's own currents where it gives them: through a capacitor its DC is zero."""
    if "currents_ma" not in record:
        return currents
    table = record["currents_ma"]
    dc = field(table, "dc", f"{name} currents_ma")
    if isinstance(dc, bool) or not isinstance(dc, (int, float)) or not (dc >= 0 and math.isfinite(dc)):
        raise PathError(f"{name} currents_ma dc: {dc!r} is not a number of zero or more")
    rf_peak = positive(field(table, "rf_peak", f"{name} currents_ma"), f"{name} currents_ma rf_peak")
    return {"dc": dc, "rf_peak": rf_peak}


def load(path):
    """(paths, currents): every path with its evaluated segments, and the half's currents."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise PathError(f"{path}: {error.strerror or error}") from None
    except ValueError as error:
        raise PathError(f"{path}: not valid JSON ({error})") from None

    generator = field(data, "generator", path)
    if generator != GENERATOR:
        raise PathError(f"{path}: generator is {generator!r}, not {GENERATOR!r}")
    # The figures are one half's, so they hold for the array only when every half is alike.
    if field(data, "every_half_alike", path) is not True:
        raise PathError(f"{path}: every_half_alike is not true, so one half's figures do not cover the array")
    table = field(data, "currents_ma", path)
    currents = {name: positive(field(table, name, f"{path} currents_ma"), f"{path} currents_ma {name}")
                for name in ("dc", "rf_peak")}

    records = field(data, "paths", path)
    if not isinstance(records, list) or not records:
        raise PathError(f"{path}: no path in 'paths'")
    paths = []
    for index, record in enumerate(records):
        name = str(field(record, "name", f"{path} path {index}"))
        limit = field(record, "limit_ohm", name)
        if limit is not None:
            positive(limit, f"{name} limit_ohm")
        segments = field(record, "segments", name)
        if not isinstance(segments, list) or not segments:
            raise PathError(f"{name}: no segment")
        own = path_currents(record, currents, name)
        evaluated = [segment(item, own, f"{name} segment {k}") for k, item in enumerate(segments)]
        paths.append({"name": name, "limit": limit, "segments": evaluated, "currents": own,
                      "own_currents": own is not currents})
    return paths, currents


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------
def path_rows(paths):
    """Markdown lines of the path table and the failures it shows."""
    lines = ["| path | resistance ohm | limit ohm | result | worst segment (share) |", "|---|---|---|---|---|"]
    failures = []
    for path in paths:
        total = sum(item["per_half"] for item in path["segments"])
        worst = max(path["segments"], key=lambda item: item["per_half"])
        if path["limit"] is None:
            limit, result = "none", "no limit"
        else:
            limit, result = f"{path['limit']:g}", "over" if total > path["limit"] else "met"
        if result == "over":
            failures.append(f"{path['name']}: {total:.3f} ohm is over its {path['limit']:g} ohm limit")
        lines.append(f"| {path['name']} | {total:.3f} | {limit} | {result} "
                     f"| {worst['part']} ({100 * worst['per_half'] / total:.0f} %) |")
    return lines, failures


def segment_rows(paths):
    """Markdown lines of the segment table and the failures it shows."""
    lines = ["| path | part | layer | halves | count or width | resistance ohm | per half ohm | DC | RF peak "
             "| kit limit | worst ratio | result |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for path in paths:
        for item in path["segments"]:
            unit = item["unit"]
            ratios = {"DC": item["dc"] / item["limit"], "RF peak": item["rf_peak"] / item["limit"]}
            worst = max(ratios, key=ratios.get)
            result = "over" if ratios["DC"] > 1 else "met"
            if ratios["RF peak"] > 1:
                result += ", RF peak over"
            if ratios["DC"] > 1:
                failures.append(f"{path['name']}, {item['part']} ({item['layer']}): {item['dc']:.3f} {unit} "
                                f"at DC is over the kit's {item['limit']:g} {unit}")
            lines.append(f"| {path['name']} | {item['part']} | {item['layer']} | {item['halves']} | {item['size']} "
                         f"| {item['resistance']:.3f} | {item['per_half']:.3f} | {item['dc']:.3f} {unit} | {item['rf_peak']:.3f} {unit} "
                         f"| {item['limit']:g} {unit} | {ratios[worst]:.2f} ({worst}) | {result} |")
    return lines, failures


def report(paths, currents):
    """The markdown text of both tables and the failures they show."""
    by_path, path_failures = path_rows(paths)
    by_segment, segment_failures = segment_rows(paths)
    lines = [f"The tables below were generated by tools/path_table.py from the via counts and wire widths "
             f"that {GENERATOR} drew, with the typical figures of the {SOURCE}, sections 2.13 and 2.14 "
             f"(resistance) and 2.15 (maximum current for 11 years at 105 C). "
             f"The paths are those of one half, whose segments are in series. A segment that n halves "
             f"share drops n times their current, so it counts n times its resistance.", "", *by_path, "",
             f"Every segment carries the current of the halves it serves, {currents['dc']:g} mA each at DC "
             f"and {currents['rf_peak']:g} mA at the RF peak. Because the kit's limits are "
             f"electromigration figures, which the average current sets, only DC is a failure and an RF peak "
             f"over the limit is marked.",
             *[f"The {path['name']} carries its own currents, {path['currents']['dc']:g} mA at DC and "
               f"{path['currents']['rf_peak']:g} mA at the RF peak." for path in paths if path["own_currents"]],
             "", *by_segment]
    return "\n".join(lines) + "\n", path_failures + segment_failures


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv):
    if len(argv) not in (2, 3):
        print("usage: path_table.py PATHS.json [OUT.md]", file=sys.stderr)
        return 2
    try:
        text, failures = report(*load(argv[1]))
    except PathError as error:
        print(f"path_table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if len(argv) == 3:
        try:
            Path(argv[2]).write_text(text)
        except OSError as error:
            print(f"path_table: {argv[2]}: {error.strerror or error}", file=sys.stderr)
            return 1
    for failure in failures:
        print(f"path_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
