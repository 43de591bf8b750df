#==============================================================================
# kit_sizes.py    Passive sizes against the kit's PCell limits
#==============================================================================
"""`python3 tools/kit_sizes.py [NETLIST ...]` (cells/*.spice by default): every rsil, rppd, rhigh
and cap_cmim instance against the least and largest sizes of the kit's PCells, read from the kit's
technology file. Prints each instance that the PCell cannot draw and exits 1 where there is one."""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
RESISTORS = ("rsil", "rppd", "rhigh")
CAPACITOR = "cap_cmim"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)$")
INSTANCE = re.compile(r"^(x\S+)\s+(.*)$", re.IGNORECASE)


class SizeError(Exception):
    """A missing or garbled technology file, netlist or instance."""


def value(text, what):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise SizeError(f"{what}: '{text}' is not a number with a unit prefix")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def limits(tech_path):
    """{device: {name: value}} of the PCells' size limits, from the kit's technology file."""
    try:
        params = json.loads(Path(tech_path).read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise SizeError(f"{tech_path}: no technology parameters ({error})") from None
    found = {}
    try:
        for device in RESISTORS:
            found[device] = {key: value(params[f"{device}_{key}"], f"{device}_{key}")
                             for key in ("minW", "minL", "maxW", "maxL")}
        found[CAPACITOR] = {key: value(params[f"cmim_{key}"], f"cmim_{key}")
                            for key in ("minLW", "maxLW", "maxC", "caspec", "cpspec")}
    except KeyError as error:
        raise SizeError(f"{tech_path}: no {error}") from None
    return found


def instances(text, path="netlist"):
    """(name, device, w, l) of every kit resistor and MIM capacitor instance in a netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        words = match.group(2).split()
        device = next((word for word in words if word in RESISTORS + (CAPACITOR,)), None)
        if device is None:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise SizeError(f"{path}:{number}: {match.group(1)} has no w or no l")
        where = f"{path}:{number}: {match.group(1)}"
        found.append((where, device, value(sizes["w"], where), value(sizes["l"], where)))
    return found


def problems(items, kit):
    """One line for each instance outside its PCell's limits."""
    lines = []
    for where, device, w, l in items:
        rule = kit[device]
        if device == CAPACITOR:
            capacitance = rule["caspec"] * w * l + rule["cpspec"] * 2 * (w + l)
            if min(w, l) < rule["minLW"] * (1 - 1e-9):
                lines.append(f"{where}: {device} side {min(w, l) * 1e6:.4g} um under {rule['minLW'] * 1e6:.4g} um")
            if max(w, l) > rule["maxLW"] * (1 + 1e-9):
                lines.append(f"{where}: {device} side {max(w, l) * 1e6:.4g} um over {rule['maxLW'] * 1e6:.4g} um")
            if capacitance > rule["maxC"] * (1 + 1e-9):
                lines.append(f"{where}: {device} {capacitance * 1e12:.4g} pF over {rule['maxC'] * 1e12:.4g} pF")
            continue
        for size, name in ((w, "W"), (l, "L")):
            if size < rule[f"min{name}"] * (1 - 1e-9):
                lines.append(f"{where}: {device} {name} {size * 1e6:.4g} um under {rule[f'min{name}'] * 1e6:.4g} um")
            if size > rule[f"max{name}"] * (1 + 1e-9):
                lines.append(f"{where}: {device} {name} {size * 1e6:.4g} um over {rule[f'max{name}'] * 1e6:.4g} um")
    return lines


def main(argv):
    paths = [Path(p) for p in argv] or sorted((ROOT / "cells").glob("*.spice"))
    try:
        kit = limits(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH)
        items = []
        for path in paths:
            if not path.is_file():
                raise SizeError(f"{path}: no such file")
            items += instances(path.read_text(), path)
    except SizeError as error:
        print(f"kit_sizes: {error}", file=sys.stderr)
        return 2
    lines = problems(items, kit)
    for line in lines:
        print(line)
    print(f"kit_sizes: {len(items)} instances in {len(paths)} netlists, {len(lines)} outside the PCells' limits")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
