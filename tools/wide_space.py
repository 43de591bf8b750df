#==============================================================================
# wide_space.py    Space beside wide metal on a drawn GDS
#==============================================================================
"""`python3 tools/wide_space.py GDS`: the kit's rules on the space beside a wide line over a long
parallel run (M1.e, M1.f, M2.e to M5.f and TM2.bR; SG13G2 Layout Rules, sections 5.16, 5.17 and
5.25) on the GDS's one top cell, with their values read from the kit's DRC rule table. Prints each
place where edges stand under a rule's space, and exits 1 where there is one, 2 where the GDS or
the table can't be read.

The kit's KLayout deck, which signoff's drc runs, writes each of these rules as a two-layer check
of the metal against its own wide part and leaves KLayout's shielding on. The wide part's edges lie
on the metal's own, so they shield every pair and the deck reports none. This is the same check
with shielding off, its space measured square to the run (projection)."""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}
# rule, layer, key of its space in the table (its width and run follow as KEY_w and KEY_cr)
RULES = (("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f"),
         *[(f"M{n}.{r}", f"Metal{n}", f"Mn_{r}") for n in range(2, 6) for r in ("e", "f")],
         ("TM2.bR", "TopMetal2", "TM2_bR"))


class WideSpaceError(Exception):
    """A missing or garbled GDS or rule table."""


def rules(table_path):
    """(rule, layer, space, width, run) in um for every rule in RULES, from the kit's table."""
    try:
        table = json.loads(Path(table_path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WideSpaceError(f"{table_path}: no DRC rule table ({error})") from None
    found = []
    for name, layer, key in RULES:
        try:
            space, width, run = (float(table[k]) for k in (key, f"{key}_w", f"{key}_cr"))
        except (KeyError, TypeError, ValueError) as error:
            raise WideSpaceError(f"{table_path}: no number for {name} ({error})") from None
        if min(space, width, run) <= 0:
            raise WideSpaceError(f"{table_path}: {name} has a figure of zero or less")
        found.append((name, layer, space, width, run))
    return found


def read(gds_path):
    """The layout and its one top cell."""
    if not Path(gds_path).is_file():
        raise WideSpaceError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise WideSpaceError(f"{gds_path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideSpaceError(f"{gds_path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def places(layout, top, rule):
    """(x, y, space, run) in um of each place where edges stand under the rule's space."""
    _, layer, space, width, run = rule
    dbu = layout.dbu
    metal = db.Region(top.begin_shapes_rec(layout.layer(LAYERS[layer], 0))).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)            # the parts wider than the rule's width
    checked = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                     round(run / dbu) + 1, None, False)
    # one place for the pairs whose gaps overlap: a pair between two wide lines comes twice
    pairs = list(checked.each())
    gaps = [pair.polygon(1) for pair in pairs]
    areas = [db.Region(gap) for gap in gaps]
    found = []
    for place in db.Region(gaps).merged().each():
        area = db.Region(place)
        inside = [pair for pair, gap in zip(pairs, areas) if not (area & gap).is_empty()]
        run_um = max(min(pair.first.length(), pair.second.length()) for pair in inside) * dbu
        centre = place.bbox().center()
        found.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3),
                      round(min(pair.distance() for pair in inside) * dbu, 3), round(run_um, 3)))
    return sorted(found, key=lambda p: (p[1], p[0]))


def main(argv):
    if len(argv) != 1:
        print("usage: wide_space.py GDS", file=sys.stderr)
        return 2
    try:
        kit = rules(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TABLE)
        layout, top = read(argv[0])
    except WideSpaceError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    total = 0
    for rule in kit:
        name, layer, space, width, run = rule
        found = places(layout, top, rule)
        total += len(found)
        print(f"{name:7s} {layer:10s} {len(found):4d} under {space:g} um beside lines wider than {width:g} um "
              f"over more than {run:g} um")
        for x, y, distance, length in found:
            print(f"        at ({x:g}, {y:g}): {distance:g} um over {length:g} um")
    print(f"wide_space: {argv[0]}, cell {top.name}: {total} places under their space in {len(kit)} rules")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
