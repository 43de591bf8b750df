#==============================================================================
# name_devices.py    Schematic names for the extracted array's npn13G2
#==============================================================================
"""Copy the array's extraction with each cell's two npn13G2 named XQka and XQkb.

`python3 layout/name_devices.py build/extracted/pa_array.spice build/pa_array.named.spice`.
signoff keeps an npn13G2's schematic name only where one schematic device matches one drawn
device; a cell's two devices are in parallel, so it numbers them, and the benches' probes
(@q.xdut.xarr.xq0a.qnpn13g2[ic]) find nothing. The two are equal, so which is a is arbitrary:
the first line of a cell is a, the second b. The end columns' dummies (every terminal on gnd)
are left out, as LVS drops them: they carry nothing, and at zero current the kit's self-heating
model stalls the operating point. Every other line is copied as it is.
"""

import re
import sys

CELLS = 8
NPN = re.compile(r"(?i)^X\S+(\s+col\s+bb(\d)\s+e\2\s+gnd\s+npn13g2\b.*)$")
DUMMY = re.compile(r"(?i)^X\S+\s+gnd\s+gnd\s+gnd\s+gnd\s+npn13g2\b")


def named(text):
    seen = {}
    lines = []
    for line in text.split("\n"):
        match = NPN.match(line)
        if DUMMY.match(line):
            continue
        if match:
            cell = int(match.group(2))
            count = seen.get(cell, 0)
            if count > 1:
                sys.exit(f"name_devices: more than two npn13G2 in cell {cell}")
            lines.append(f"XQ{cell}{'ab'[count]}{match.group(1)}")
            seen[cell] = count + 1
        else:
            lines.append(line)
    missing = [k for k in range(CELLS) if seen.get(k) != 2]
    if missing:
        sys.exit(f"name_devices: cells {missing} lack two npn13G2 in the extraction")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: name_devices.py EXTRACTED OUT")
    source, out = sys.argv[1:]
    with open(source) as handle:
        text = handle.read()
    with open(out, "w") as handle:
        handle.write(named(text))
    print(f"name_devices: {out}")


if __name__ == "__main__":
    main()
