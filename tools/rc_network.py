#==============================================================================
# rc_network.py    Resistance of an rc extraction's nets, from each net's root to its pins
#==============================================================================
"""`python3 tools/rc_network.py NETLIST [NET ...]`: for every net named (all nets when none is),
the DC resistance of the extracted wire network from the net's root node (the node that keeps the
net's own name, where signoff ties the npn13G2 and the ports) to each device pin on the net, with
every other pin open. Prints one line a pin, `net node device pin ohm`, and exits 1 on a missing
or garbled netlist, a net with no root, or a pin that no wire joins to its root."""

import sys
from pathlib import Path

import numpy as np


class NetworkError(Exception):
    """A netlist that cannot be read as an rc extraction."""


UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text, where):
    """A SPICE number with an optional scale suffix."""
    low = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * UNITS[suffix]
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise NetworkError(f"{where}: {text!r} is not a number") from None


def net_of(node):
    # Magic names a net's inner nodes NET__..., and the net's root NET
    return node.split("__", 1)[0]


def read(path):
    """(resistors, pins): (a, b, ohm) of every wire resistor, and (node, device, pin index) of every
    device pin. Resistors from a node to 0 (the extractor's floating-node ties) are left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetworkError(f"{path}: {error.strerror or error}") from None
    resistors, pins = [], []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) != 4:
                raise NetworkError(f"{where}: a resistor needs two nodes and a value: {line!r}")
            ohm = value(words[3], where)
            if not ohm > 0:
                raise NetworkError(f"{where}: {words[3]!r} is not a positive resistance")
            if "0" not in (words[1], words[2]):
                resistors.append((words[1], words[2], ohm))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise NetworkError(f"{where}: a device with no node: {line!r}")
            pins += [(node, words[0], index) for index, node in enumerate(nodes)]
        elif kind != "C":
            raise NetworkError(f"{where}: not a resistor, capacitor or device: {line!r}")
    if not resistors:
        raise NetworkError(f"{path}: no wire resistor, so not an rc extraction")
    return resistors, pins


def resistances(resistors, pins, net):
    """[(node, device, pin, ohm)] from the net's root to each of its pins."""
    wires = [(a, b, ohm) for a, b, ohm in resistors if net_of(a) == net or net_of(b) == net]
    for a, b, _ in wires:
        if net_of(a) != net_of(b):
            raise NetworkError(f"a resistor joins nets {net_of(a)} and {net_of(b)} ({a}, {b})")
    on_net = [(node, device, index) for node, device, index in pins if net_of(node) == net]
    if not on_net:
        raise NetworkError(f"net {net}: no device pin")
    names = sorted({net} | {a for a, _, _ in wires} | {b for _, b, _ in wires} | {node for node, _, _ in on_net})
    if net not in {a for a, _, _ in wires} | {b for _, b, _ in wires} and any(node != net for node, _, _ in on_net):
        raise NetworkError(f"net {net}: its root node has no wire")
    inner = [name for name in names if name != net]
    index = {name: k for k, name in enumerate(inner)}
    rows = []
    if inner:
        conductance = np.zeros((len(inner), len(inner)))
        for a, b, ohm in wires:
            for x, y in ((a, b), (b, a)):
                if x in index:
                    conductance[index[x], index[x]] += 1.0 / ohm
                    if y in index:
                        conductance[index[x], index[y]] -= 1.0 / ohm
        # The root held at 0 V; a node that no wire joins to the root leaves the matrix singular.
        try:
            inverse = np.linalg.inv(conductance)
        except np.linalg.LinAlgError:
            inverse = None
        if inverse is None or not np.all(np.isfinite(inverse)):
            raise NetworkError(f"net {net}: a node that no wire joins to its root")
    for node, device, pin in on_net:
        ohm = 0.0 if node == net else float(inverse[index[node], index[node]])
        rows.append((node, device, pin, ohm))
    return rows


def main(argv):
    if len(argv) < 2:
        print("usage: rc_network.py NETLIST [NET ...]", file=sys.stderr)
        return 2
    try:
        resistors, pins = read(argv[1])
        nets = argv[2:] or sorted({net_of(node) for node, _, _ in pins} - {"0"})
        lines = [f"{net} {node} {device} {pin} {ohm:.4f}" for net in nets
                 for node, device, pin, ohm in resistances(resistors, pins, net)]
    except NetworkError as error:
        print(f"rc_network: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
