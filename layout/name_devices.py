#==============================================================================
# name_devices.py    Schematic names for the extracted array's npn13G2
#==============================================================================
"""Copy the array's extraction with each half-cell's npn13G2 named XQka or XQkb.

`python3 layout/name_devices.py build/extracted/pa_array.spice build/pa_array.named.spice`.
The benches probe each device by its schematic name (@q.xdut.xarr.xq0a.qnpn13g2[ic]); the
extraction numbers devices, but keeps the schematic's net names, so each npn13G2 is named from
its own base and emitter nets (bbkh, ekh). The end columns' dummies (every terminal on gnd) are
left out, as LVS drops them: they carry nothing, and at zero current the kit's self-heating
model stalls the operating point. Every other line is copied as it is.
"""

import re
import sys

CELLS = 8
HALVES = "ab"
NPN = re.compile(r"(?i)^X\S+(\s+col\s+bb(\d)([ab])\s+e\2\3\s+gnd\s+npn13g2\b.*)$")
DUMMY = re.compile(r"(?i)^X\S+\s+gnd\s+gnd\s+gnd\s+gnd\s+npn13g2\b")


def named(text):
    seen = {}
    lines = []
    for line in text.split("\n"):
        if DUMMY.match(line):
            continue
        match = NPN.match(line)
        if match:
            half = (int(match.group(2)), match.group(3).lower())
            if half in seen:
                sys.exit(f"name_devices: more than one npn13G2 in half {half[0]}{half[1]}")
            seen[half] = True
            lines.append(f"XQ{half[0]}{half[1]}{match.group(1)}")
        else:
            lines.append(line)
    missing = [f"{k}{h}" for k in range(CELLS) for h in HALVES if (k, h) not in seen]
    if missing:
        sys.exit(f"name_devices: halves {' '.join(missing)} lack their npn13G2 in the extraction")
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
