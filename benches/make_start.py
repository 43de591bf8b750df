#==============================================================================
# make_start.py    Start point of the mission benches, generated
#==============================================================================
"""Write benches/start.inc and benches/start_loop.inc: the typical mission operating point at 27,
-20 and 85 C as .nodeset cards, generated (the architecture, section 6)."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RULE = "=" * 78
ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
LEAVES = ["coil", "pa_array", "predriver", "bias_ota", "test_block"]
SEEDS = {"pb": 2.26, "pc": 2.27, "na": 1.69, "ea": 0.71, "ec": 0.715, "eb": 0.71, "rb": 0.057,
         "vref": 0.121, "ve": 0.121}


TEMPS = (27, -20, 85)
# start_temp below COLD takes the -20 C point, above HOT the 85 C point, else the 27 C one
COLD, HOT = 3.5, 56.0
CARD = re.compile(r"^\.nodeset v\(([^)]+)\)=\{start_temp < \S+ \? (\S+) : start_temp > \S+ \? (\S+) : (\S+)\}$")


PLAIN = re.compile(r"^\.nodeset v\(([^)]+)\)=([^{\s]+)$")


def typical(text):
    """{node: volts} of the 27 C point in start.inc's cards (or of plain cards, as in a one-point file)."""
    found = {}
    for line in text.split("\n"):
        if match := CARD.match(line):
            found[match[1]] = match[4]
        elif match := PLAIN.match(line):
            found[match[1]] = match[2]
    return found


def previous():
    """The 27 C point of the committed start.inc as .nodeset cards, less the nodes that SEEDS sets."""
    path = ROOT / "benches/start.inc"
    if not path.is_file():
        return []
    return [f".nodeset v({node})={volts}" for node, volts in typical(path.read_text()).items()
            if not any(node == f"xdut.xrb.{seed}" for seed in SEEDS)]


def deck(dump, temp=27, start=None):
    mission = [line.replace("../cells/", f"{ROOT}/cells/") for line in (ROOT / "benches/mission.inc").read_text().split("\n")
               if not re.match(r"(?i)\.include\s+start\.inc", line)]
    return "\n".join([
        "start point of the Leybal mission operating point, typical corner",
        *(f".lib {MODELS / name} {section}" for name, section in SECTIONS),
        f".include {KIT / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        *(f".include {ROOT / 'cells' / leaf}.spice" for leaf in LEAVES),
        ".option reltol=1e-4 itl1=500 rshunt=1e12",
        f".temp {temp}", ".param vdd=1.2 vddio=3.3",
        *mission,
        *(start if start is not None else previous()),
        *(f".nodeset v(xdut.xrb.{node})={volts}" for node, volts in SEEDS.items()),
        "RSRC rfin 0 50", "RLD rfout 0 50",
        ".control", "op", f"print all > {dump}", ".endc", ".end", ""])


def solve(temp, start=None):
    """[(node, volts)] of the driver's operating point at typical and temp."""
    with tempfile.TemporaryDirectory() as folder:
        init = [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("\n".join(["set num_threads=1", *init, "optran 1 1 1 0 1u 0"]) + "\n")
        Path(folder, "start.sp").write_text(deck(Path(folder, "all.txt"), temp, start))
        done = subprocess.run(["ngspice", "-b", "start.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                              env=dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=folder))
        text = done.stdout + done.stderr
        if done.returncode or re.search(r"(?im)^\s*error|could not be simulated|Transient op", text) or not Path(folder, "all.txt").is_file():
            sys.exit(f"make_start: the typical operating point at {temp} C did not converge:\n" + text[-2000:])
        values = re.findall(r"(?m)^\s*(xdut\.[\w.]+)\s*=\s*(\S+)", Path(folder, "all.txt").read_text())
    # The bias block's HBT internal nodes (thermal and substrate) are left to Newton: seeded at
    # their typical values they gave NaN in the first step at slow_cold, -20 C, 1.14 V.
    values = [(node, volts) for node, volts in values if not node.startswith("xdut.xrb.xq")]
    if len(values) < 100:
        sys.exit(f"make_start: only {len(values)} nodes of the driver in the operating point at {temp} C")
    return values


def drawn_names(path=ROOT / "build/pa_array.named.spice"):
    """The nets and device names of the extracted array (make builds it)."""
    if not path.is_file():
        sys.exit(f"make_start: no {path.relative_to(ROOT)}; run make first")
    words = [line.split() for line in path.read_text().lower().split("\n") if line[:1].lower() == "x"]
    return {word for line in words for word in line[:-1] if "=" not in word} | {line[0] for line in words}


def extracted(node, drawn):
    """Whether the extracted array has the node: any node outside xdut.xarr, an array net, or a
    named device's inner node."""
    if not node.startswith("xdut.xarr."):
        return True
    return node[len("xdut.xarr."):].split(".")[0] in drawn


def main():
    drawn = drawn_names()
    points = {27: solve(27)}
    # the other temperatures start from the new 27 C point
    cards = [f".nodeset v({node})={volts}" for node, volts in points[27]
             if not any(node == f"xdut.xrb.{seed}" for seed in SEEDS)]
    for temp in TEMPS[1:]:
        points[temp] = solve(temp, cards)
    values = points[27]
    at = {temp: dict(points[temp]) for temp in TEMPS}
    missing = [node for node, _ in values if any(node not in at[temp] for temp in TEMPS)]
    if missing:
        sys.exit(f"make_start: {len(missing)} nodes lack a point at some temperature, such as {missing[0]}")
    lines = ["*" + RULE, "* start.inc          Mission operating point as nodesets", "*" + RULE,
             "* GENERATED by benches/make_start.py (`make start`); do not edit.",
             "* The mission operating point of the whole driver at typical (tt, 1.2 V, 3.3 V) at 27, -20",
             "* and 85 C, as .nodeset cards chosen by start_temp: where Newton starts for the benches",
             "* that include mission.inc.",
             "* A node of the array that its extraction lacks keeps a plain 27 C value: ngspice ignores a",
             "* nodeset on a missing node, but stops on a braced one.",
             ".param start_temp=27",
             *(f".nodeset v({node})={{start_temp < {COLD:g} ? {float(at[-20][node]):.6g} : start_temp > {HOT:g} ? "
               f"{float(at[85][node]):.6g} : {float(at[27][node]):.6g}}}" if extracted(node, drawn) else
               f".nodeset v({node})={float(at[27][node]):.6g}" for node, _ in values)]
    (ROOT / "benches/start.inc").write_text("\n".join(lines) + "\n")
    nets = {"vb", "ipd", "iwin", "vcc_pa", "col", "drv", *(f"b{k}" for k in range(8))}
    # The replica's units (its four HBTs and the window's, their base and emitter resistors) are
    # left to Newton in the loop bench: at ss, -20 C, 1.26 V and 3.63 V their typical values gave
    # NaN in its first step (the crossings, Leybal design failures, entry 49). The rest of
    # replica_bias keeps its start: with the reference, enable and OTA left at zero too, the
    # operating point at tt and fast_hot, -20 C, needed more than gmin stepping.
    unit = re.compile(r"xrb\.(bb\d|bbw|er\d\w*|ew\w*|xrb\d\.dt|xrbw\.dt|xre\d\d\.dt|xrew\d\.dt)$")
    loop = {node[5:]: volts for node, volts in values
            if node[5:] in nets or node[5:].split(".")[0] in ("xtb", "xarr", "xpd", "xrb") and not unit.match(node[5:])}
    loop["vbr"] = loop["vb"]
    lines = ["*" + RULE, "* start_loop.inc     Mission operating point under the loop's names", "*" + RULE,
             "* GENERATED by benches/make_start.py (`make start`); do not edit.",
             "* The typical mission operating point, as .nodeset cards, under the loop bench's names.",
             *(f".nodeset v({node})={float(volts):.6g}" for node, volts in loop.items())]
    (ROOT / "benches/start_loop.inc").write_text("\n".join(lines) + "\n")
    print(f"make_start: {len(values)} nodes at {len(TEMPS)} temperatures written to benches/start.inc, "
          f"{len(loop)} to benches/start_loop.inc")


if __name__ == "__main__":
    main()
