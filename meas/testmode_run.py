#==============================================================================
# testmode_run.py    Production-test bench with the sequencer co-simulated
#==============================================================================
"""testmode: the production test on the whole driver, with the sequencer co-simulated (the
architecture, section 6)."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import MeasureError
from . import window, wrdata
from .word import UnknownBit, decode

CLK_PERIOD = 100e-9   # 10 MHz
T_CLK = 50.5e-9       # first rising clock edge
T_RST = 0.5e-6        # reset released
T_EN = 0.8e-6         # global enable, after the rails
# The cell currents were within 1e-5 of their final values 1.7 us after en at the three corners
# (slow_cold the slowest); the specification allows 2 us.
T_START = 3.0e-6      # first start
# seq.sv defaults: SETTLE_TM 30, SETTLE 12, GAP 2: cell 0 takes 40 clocks, the others 22 each,
# plus 3 of start synchronising and 11 of frame: done rose 20.75 us after start. Read it at 215.
T_SEQ = 215 * CLK_PERIOD
T_MISSION = 0.5e-6    # mission after done, before the last sample of the cell currents
T_STEP = 20e-9        # largest time step
R_DRIVE = 1e3         # source impedance of each logic drive into the top's pins
TIMEOUT_S = 900       # one deck; about a minute of CPU on the development machine

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQ_SOURCES = ("rtl/seq.sv", "rtl/seq_cosim.sv")
VVP = "build/seq_cosim.vvp"
CELLS = window.CELLS
HALVES = "ab"         # each cell two self-contained halves, each its own npn13G2 and R_E


class BenchError(Exception):
    """The bench could not be set up or a simulation failed."""


# ---- netlist text ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments (whole-line '*', and the end-of-line
    ones that ngspice drops: after ';', or after a '$' between spaces) and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = re.sub(r"(;|\s\$\s).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError("a netlist starts with a continuation line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_subckt(text, name):
    """(before, ports, body lines, after) of .subckt name; body lines are logical lines."""
    lines = logical_lines(text)
    start = end = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 \
                and words[1].lower() == name:
            start = i
        elif start is not None and words[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise BenchError(f"the netlist has no complete .subckt {name}")
    ports = [w.lower() for w in lines[start].split()[2:] if "=" not in w]
    return lines[:start + 1], ports, lines[start + 1:end], lines[end:]


def instance_nodes(line, model):
    """(name, nodes, params) of an X instance of `model`, or None."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    pos = [i for i, w in enumerate(words) if "=" not in w]
    models = [i for i in pos[1:] if words[i].lower() == model]
    if not models:
        return None
    m = models[-1]
    return words[0], words[1:m], words[m + 1:]


def check_halves(cell, halves):
    """The halves of cell named in halves ("a", "b" or "ab"), as a string, or BenchError."""
    if not isinstance(cell, int) or not 0 <= cell < CELLS:
        raise BenchError(f"cell {cell} is not one of 0..{CELLS - 1}")
    halves = str(halves).lower()
    if not halves or any(h not in HALVES for h in halves) or len(set(halves)) != len(halves):
        raise BenchError(f"halves {halves!r}: a, b or ab expected")
    return halves


def emitter_rsil(body, cell, half):
    """(index, name, nodes, params, end) of the one rsil in pa_array's body that touches the
    emitter net e{cell}{half}; end is the index in nodes of its emitter end."""
    net = f"e{cell}{half}"
    hits = [i for i, line in enumerate(body)
            if (parsed := instance_nodes(line, "rsil")) and net in (n.lower() for n in parsed[1])]
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} rsil devices in pa_array touch {net}; 1 expected")
    name, nodes, params = instance_nodes(body[hits[0]], "rsil")
    ends = [n.lower() for n in nodes[:2]]
    if len(ends) != 2 or ends.count(net) != 1:
        raise BenchError(f"{name} ({' '.join(nodes)}) has {net} at neither of its two ends, "
                         "or at both")
    return hits[0], name, nodes, params, ends.index(net)


def edit_emitter(text, cell, kind, extra_l=None, halves=HALVES):
    """(text, names): a copy of the netlist text with the emitter rsil in pa_array of each half
    of cell named in halves edited, and the names of the rsil edited.

    kind: "short" (the rsil becomes a 1 mohm link), "double" (two identical copies in series),
    "series" (an rsil of the same width and length extra_l, in series).
    """
    halves = check_halves(cell, halves)
    if kind not in ("short", "double", "series"):
        raise BenchError(f"unknown edit {kind}")
    if kind == "series" and not (extra_l and extra_l > 0):
        raise BenchError("a series edit needs a positive extra_l")
    before, ports, body, after = split_subckt(text, "pa_array")
    found = [emitter_rsil(body, cell, half) for half in halves]
    replaced = {}
    for half, (i, name, nodes, params, _) in zip(halves, found):
        a, b = nodes[0], nodes[1]
        sub = nodes[2] if len(nodes) > 2 else "0"
        mid = f"defect_mid_{cell}{half}"
        if kind == "short":
            replaced[i] = [f"Rdefect_short_{cell}{half} {a} {b} 1e-3"]
        elif kind == "double":
            replaced[i] = [f"{name}_d1 {a} {mid} {sub} rsil {' '.join(params)}",
                           f"{name}_d2 {mid} {b} {sub} rsil {' '.join(params)}"]
        else:
            kept = [p for p in params if not p.lower().startswith("l=")]
            if len(kept) == len(params):
                raise BenchError(f"{name} has no l= to copy")
            replaced[i] = [f"{name} {a} {mid} {sub} rsil {' '.join(params)}",
                           f"{name}_x {mid} {b} {sub} rsil {' '.join(kept)} l={extra_l}u"]
    body = [new for i, line in enumerate(body) for new in replaced.get(i, [line])]
    return "\n".join(before + body + after) + "\n", [name for _, name, *_ in found]


# ---- set-up ------------------------------------------------------------------------------------

def header_param(header_text, name):
    match = re.search(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)", header_text)
    return float(match.group(1)) if match else None


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def used_stdcells(text):
    """Kit standard cells (sg13g2_*) that X instances name, comments left out."""
    names = set()
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower().startswith("x"):
            names.update(w.lower() for w in words[1:]
                         if "=" not in w and re.fullmatch(r"(?i)sg13g2_[a-z0-9_]+", w))
    return names


def stdcell_text(names):
    """The kit standard-cell subcircuits named, copied from the kit's SPICE file."""
    path = Path(os.environ.get("PDK_ROOT", "")) / STDCELL
    if not path.is_file():
        raise BenchError(f"no kit standard-cell SPICE at {path}")
    text = path.read_text()
    blocks, wanted = [], set(names)
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        if m.group(1).lower() in wanted:
            blocks.append(m.group(0))
            wanted.discard(m.group(1).lower())
    if wanted:
        raise BenchError(f"the kit's standard cells lack {', '.join(sorted(wanted))}")
    return "\n".join(blocks) + "\n"


class Setup:
    def __init__(self):
        env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        self.root = Path.cwd().resolve()
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.netlist_text = netlist.read_text()
        header_text = self.header.read_text()
        self.vdd = header_param(header_text, "vdd") or float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not self.vdd == self.vdd or not 0.8 < self.vdd < 1.6:
            raise BenchError(f"no usable vdd in {self.header} or SIGNOFF_VDD ({self.vdd})")
        self.tops = [self.root / "cells/replica_bias.spice", self.root / "cells/leybal.spice"]
        for path in self.tops:
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        vvp = self.root / VVP
        if not vvp.is_file():
            raise BenchError(f"{vvp}: no such file (make builds it from rtl/)")
        for src in SEQ_SOURCES:
            if (self.root / src).stat().st_mtime > vvp.stat().st_mtime:
                raise BenchError(f"{vvp} is older than {src}: run make")
        # ngspice lower-cases model strings, so d_cosim gets a plain relative name
        shutil.copyfile(vvp, self.dir / "seq_cosim.vvp")
        # kit standard cells the top and the blocks use but the netlist does not define
        all_text = self.netlist_text + "".join(p.read_text() for p in self.tops)
        need = used_stdcells(all_text) - subckt_names(all_text)
        self.stdcells = None
        if need:
            self.stdcells = self.dir / "stdcells.spice"
            self.stdcells.write_text(stdcell_text(need))


# ---- deck ------------------------------------------------------------------------------------

def clock_events(t_stop):
    """d_source lines of the sequencer's clock: edges at T_CLK + k/2 periods, up to past t_stop."""
    lines = ["* test_clk, 10 MHz", "0 0s"]
    k = 0
    while True:
        t = T_CLK + k * CLK_PERIOD / 2
        lines.append(f"{t:.9g} {'1s' if k % 2 == 0 else '0s'}")
        if t > t_stop:
            return "\n".join(lines) + "\n"
        k += 1


def include_lines(setup, netlist_path):
    inc = [f".include {setup.header}", f".include {netlist_path}"]
    if setup.stdcells:
        inc.append(f".include {setup.stdcells}")
    return inc + [f".include {p}" for p in setup.tops]


POWER_UP = f"""* power-up: the three rails ramp from 0 (0.1 to 0.6 us, IO rail first), then en rises at
* T_EN through a real source impedance; the bias loop wakes by its own start-up. The operating
* point is then the trivial all-off one: with the rails up at t = 0 it failed at fast_hot and
* slow_cold (the HBT self-heating models' first Newton steps gave NaN).
Vvio vddio 0 pwl(0 0 0.1u 0 0.5u {{vddio}})
Vdvdd dvdd 0 pwl(0 0 0.1u 0 0.5u {{vdd}})
Vvcc vcc 0 pwl(0 0 0.2u 0 0.6u {{vdd}})
Ven en_s 0 pwl(0 0 {T_EN:.9g} 0 {T_EN + 1e-9:.9g} {{vdd}})
Ren en_s en {R_DRIVE:g}
* RF ports loaded by 50 ohm (design review R2), no RF drive in test mode
Rrfin rfin 0 50
Rrfout rfout 0 50
"""

# reltol 1e-3, the simulator's default, for a digital word: a shorted cell saturates and its
# collector rings at 0.5 GHz for about 100 ns, which held the step near 12 ps with the corner's
# 1e-4 (the fast_hot short deck ran past 40 minutes; 69 s with 1e-3 over the same cell)
OPTIONS = ".option rshunt=1e12 method=gear reltol=1e-3"

DUT = "XDUT rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo 0 leybal"


def deck_text(setup, name, netlist_path, starts, t_stop, extra="", head="", tail="", step=T_STEP):
    vdd = setup.vdd
    inc = include_lines(setup, netlist_path)
    start_pwl = ["0 0"]
    for t in starts:  # one 1 us pulse on start for each run of the sequence
        start_pwl += [f"{t:.9g} 0", f"{t + 1e-9:.9g} {vdd}", f"{t + 1e-6:.9g} {vdd}",
                      f"{t + 1e-6 + 1e-9:.9g} 0"]
    cells = " ".join(f"@q.xdut.xarr.xq{k}{d}.qnpn13g2[ic]" for k in range(8) for d in "ab")
    cells += " " + os.environ.get("TESTMODE_SAVE", "") + " " + extra  # more vectors to write
    return f"""* Leybal testmode: {name}
{head}{chr(10).join(inc)}

{POWER_UP}
* The clock is digital: an analog pulse's four breakpoints a period held the time step near
* 0.1 ns after each, and took two thirds of the run. clka, its copy, is for decoding sdo.
Aclk [d_clk] clock_source
.model clock_source d_source(input_file="{name}_clock.txt")
Aclka [d_clk] [clka] dac_clock
.model dac_clock dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=1n t_fall=1n
Rclka clka 0 100k
* reset and start with 1 ns edges
Vrst rsta 0 pwl(0 0 {T_RST:.9g} 0 {T_RST + 1e-9:.9g} {vdd})
Vstart sta 0 pwl({' '.join(start_pwl)})
* reset, start: one threshold (a band would give Icarus two edges per edge)
Actl [rsta sta] [d_rst_n d_start] adc_ctl
.model adc_ctl adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=10p fall_delay=10p
* window outputs: a band, so a mid-rail level reaches the sequencer as unknown
Awin [win_hi win_lo] [d_win_hi d_win_lo] adc_win
.model adc_win adc_bridge in_low={0.3 * vdd:.6g} in_high={0.7 * vdd:.6g} rise_delay=10p fall_delay=10p
Cwh win_hi 0 5f
Cwl win_lo 0 5f

* the sequencer (rtl/seq.sv through rtl/seq_cosim.sv)
Aseq [d_clk d_rst_n d_start d_win_hi d_win_lo]
+ [d_tm d_strobe d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_sdo d_done] seqm
.model seqm d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"]
Adac [d_tm d_strobe d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_sdo d_done]
+ [tm_d strobe_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d sdoa donea] dac_seq
.model dac_seq dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=100p t_fall=100p
* each logic drive reaches its pin through a real source impedance
Rtm tm_d tm {R_DRIVE:g}
Rstrobe strobe_d strobe {R_DRIVE:g}
{chr(10).join(f"Ren{k} en{k}_d en{k} {R_DRIVE:g}" for k in range(8))}
Rsdo sdoa 0 100k
Rdone donea 0 100k

{DUT}
{tail}{OPTIONS}

.save v(clka) v(sdoa) v(donea) v(tm) v(strobe) v(win_hi) v(win_lo) {cells}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.9g} {t_stop:.9g}
wrdata {name}.txt v(clka) v(sdoa) v(donea) v(tm) v(win_hi) v(win_lo) {cells}
.endc
.end
"""


ERROR_PATTERNS = [
    re.compile(r"(?i)\berror\b"),
    re.compile(r"(?i)unable to open"),
    re.compile(r"(?i)mismatched xspice/co-simulator"),
    re.compile(r"(?i)timestep too small"),
    re.compile(r"(?i)simulation interrupted"),
    re.compile(r"(?i)no such vector"),
    re.compile(r"(?i)can't find"),
]


def run_ngspice(folder, deck_name, log, label, timeout_s):
    """ngspice -b on a deck in folder, its output to log; the log's text, or BenchError."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label}: ngspice took over {timeout_s} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"note: {label}: ngspice {cpu:.0f} s of CPU", file=sys.stderr)
    text = Path(log).read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"{label}: ngspice exit {proc.returncode}; "
                         f"{'; '.join(bad[:5]) or 'see ' + str(log)}")
    if re.search(r"(?i)transient op", text):
        print(f"note: {label}: an operating point fell back to a transient one", file=sys.stderr)
    return text


def run_stepped(setup, name, write_deck, steps):
    """ngspice on the deck that write_deck(step) writes, with each largest time step of steps in
    turn while it stops with 'timestep too small'; the record of the first that gets through."""
    deck, data = setup.dir / f"{name}.sp", setup.dir / f"{name}.txt"
    for i, step in enumerate(steps):
        deck.write_text(write_deck(step))
        if data.exists():
            data.unlink()
        try:
            run_ngspice(setup.dir, deck.name, setup.dir / f"{name}.log", name, TIMEOUT_S)
            return wrdata.read(data)
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or i == len(steps) - 1:
                raise
            print(f"note: {name}: 'timestep too small' with steps up to {step * 1e9:g} ns; run again "
                  f"with {steps[i + 1] * 1e9:g} ns", file=sys.stderr)
    raise BenchError(f"{name}: no time step to try")


def run_deck(setup, name, netlist_text, starts, t_stop, extra="", head="", tail="", steps=(T_STEP,)):
    netlist_path = setup.dir / f"{name}_netlist.spice"
    netlist_path.write_text(netlist_text)
    (setup.dir / f"{name}_clock.txt").write_text(clock_events(t_stop))
    cols = run_stepped(setup, name, lambda step: deck_text(setup, name, netlist_path, starts, t_stop,
                                                           extra, head, tail, step), steps)
    if cols["time"][-1] < 0.999 * t_stop:
        raise BenchError(f"{name}: the transient stopped at {cols['time'][-1]:.3g} s")
    return cols


def cell_currents(cols, t):
    """The eight cells' collector currents (A) at time t."""
    names = [f"@q.xdut.xarr.xq{k}{d}.qnpn13g2[ic]" for k in range(8) for d in "ab"]
    ic = wrdata.need(cols, *names, path="the transient")
    devices = np.array([np.interp(t, cols["time"], i) for i in ic])
    return devices[0::2] + devices[1::2]  # two halves a cell


def words_of(setup, cols, frames):
    return decode(cols["time"], cols["v(sdoa)"], cols["v(clka)"], setup.vdd, frames=frames)


def check_done(setup, cols, t):
    done = np.interp(t, cols["time"], cols["v(donea)"])
    tm = np.interp(t, cols["time"], cols["v(tm)"])
    if done < 0.7 * setup.vdd or tm > 0.3 * setup.vdd:
        raise MeasureError(f"at {t:.3g} s done is {done:.3g} V and tm {tm:.3g} V: "
                           "the sequence did not finish in mission mode")


# ---- cases -----------------------------------------------------------------------------------

def main_default(setup):
    t_done = T_START + T_SEQ
    t_stop = t_done + T_MISSION
    runs = [("healthy", None), ("short", (2, "short")), ("double", (5, "double"))]
    only = os.environ.get("TESTMODE_ONLY")  # while designing: one of the runs
    if only:
        runs = [run for run in runs if run[0] == only]
        if not runs:
            raise BenchError(f"TESTMODE_ONLY={only} names no run")
    failed = False
    for name, edit in runs:
        try:
            text = setup.netlist_text
            if edit:
                text, devices = edit_emitter(text, edit[0], edit[1])
                print(f"note: {name}: edited {' '.join(devices)} of cell {edit[0]} ({edit[1]})",
                      file=sys.stderr)
            cols = run_deck(setup, name, text, [T_START], t_stop)
            check_done(setup, cols, t_done)
            word = words_of(setup, cols, 1)[0]
            print(f"{name}_word = {word}")
            if name == "healthy":
                before = cell_currents(cols, T_START - 0.1e-6)
                after = cell_currents(cols, t_stop)
                print("note: mission Ic before start (mA): "
                      + " ".join(f"{i * 1e3:.3f}" for i in before), file=sys.stderr)
                print("note: mission Ic after done (mA): "
                      + " ".join(f"{i * 1e3:.3f}" for i in after), file=sys.stderr)
                print(f"mission_ic_min_ma = {min(before.min(), after.min()) * 1e3:.4g}")
        except (BenchError, MeasureError) as error:
            print(f"testmode {name}: {error}", file=sys.stderr)
            failed = True
        sys.stdout.flush()
    return 1 if failed else 0


def main_case(setup, case_path):
    case = tomllib.loads(Path(case_path).read_text())
    name = case["name"]
    cell, kind = int(case["cell"]), case["edit"]
    runs = int(case.get("runs", 2))
    text, devices = edit_emitter(setup.netlist_text, cell, kind, case.get("extra_l_um"),
                                 case.get("halves", HALVES))
    print(f"note: {name}: edited {' '.join(devices)} of cell {cell} ({kind} "
          f"{case.get('extra_l_um', '')})", file=sys.stderr)
    starts = [T_START + i * (T_SEQ + 2e-6) for i in range(runs)]
    t_stop = starts[-1] + T_SEQ + 1e-6
    cols = run_deck(setup, name, text, starts, t_stop)
    for t in starts:
        check_done(setup, cols, t + T_SEQ)
    try:
        words = words_of(setup, cols, runs)
        print(f"note: {name}: words " + " ".join(str(w) for w in words), file=sys.stderr)
        same = int(all(w == words[0] for w in words))
    except UnknownBit as error:
        print(f"note: {name}: {error}", file=sys.stderr)
        same = 0
    print(f"{case['figure']} = {same}")
    return 0


# ---- design review R5 and R7: margins over mismatch --------------------------------------------
# Every deck of one sample shares one netlist, in which only node names change, so that every device
# keeps its mismatch draw: ngspice draws in the order of the kit's devices, and plain R, V and
# XSPICE elements draw nothing (a hand check at tt: a plain R and a V source put before the array
# left all sixteen array currents unchanged; one more rsil there moved them by up to 15 %). The
# defects are elements at the end of the deck, on global nodes at each emitter rsil's two ends.

FAULT_BYPASS = 1e-3            # ohm: bypass of the extra rsil, and the short across R_E
ARRAY_GROUND = "gnd"           # pa_array's port that every R_E returns to, 0 at the top
MARGIN_NODES = "v(xdut.vcc_pa) v(xdut.xtb.tap_lo) v(xdut.iwin) v(strobe) " + " ".join(f"v(en{k})" for k in range(8))

# comparator trip points: each test sets the comparator to the far state for T_RESET, steps its
# input to the test level and reads its output T_DECIDE later. The sequencer strobes 1.3 us after
# a cell's enable and the rail settled within 0.2 us of it (R7), so 1.0 us is the time it allows.
T_TEST = T_START + 3.0e-6      # first test: after the comparators' bias wakes with tm (30 clocks)
T_RESET = 0.5e-6
T_DECIDE = 1.0e-6
T_EDGE = 10e-9
T_READ = 2e-9                  # reads this long before the next edge
# Largest time steps, tried in turn: under mismatch ngspice stops now and then with 'timestep
# too small' where a comparator flips or test mode begins, and which step gets through varies
# (trip decks at tt, sample 3 of a run: 20 ns stopped, 5 ns ran; sample 6: 5 ns stopped, 20 and
# 2 ns ran; itl4=50 did not help; the healthy sequence at slow_cold, sample 1: 20 ns stopped at tm's
# rise, 5 ns ran). The trip decks' tm and enables keep 1 ns edges: with 10 ns, entering test mode
# stopped so at 6 of 8 samples.
STEPS = (T_STEP, 5e-9, 2e-9)
RESET_V = 40e-3                # the far state: about a healthy cell's input at the other edge
TRIP_BRACKET = 16e-3           # first round from -16 to +16 mV
TRIP_ROUNDS = 4                # 5 levels, then 3 a round: 0.125 mV brackets
DRAW_TOLERANCE = 1e-4          # mission cell currents of two decks of one sample, relative


def half_names(cells=range(CELLS)):
    """The halves of cells, as fault_netlist names them ("2a", "2b")."""
    return [f"{k}{h}" for k in cells for h in HALVES]


def fault_netlist(text):
    """(text, params): a copy of the netlist in which each half's emitter rsil in pa_array joins
    the global nodes fault_e<half> (its emitter net, on every device of pa_array) and
    fault_r<half> (its gnd end, on that rsil alone); params["2a"] are that rsil's parameters.
    Nothing is added or removed."""
    before, ports, body, after = split_subckt(text, "pa_array")
    if ARRAY_GROUND not in ports:
        raise BenchError(f"pa_array has no port {ARRAY_GROUND} (ports: {' '.join(ports)})")
    params = {}
    for half in half_names():
        i, name, nodes, rest, end = emitter_rsil(body, int(half[:-1]), half[-1])
        emitter, other = nodes[end], nodes[1 - end]
        if emitter.lower() in ports:
            raise BenchError(f"{name}'s emitter end {emitter} is a port of pa_array")
        if other.lower() != ARRAY_GROUND:
            raise BenchError(f"{name} returns to {other}, not to pa_array's {ARRAY_GROUND}")
        nodes = list(nodes)
        nodes[1 - end] = f"fault_r{half}"
        body[i] = " ".join([name] + nodes + ["rsil"] + rest)
        renamed = []
        for line in body:
            words = line.split()
            renamed.append(" ".join(words[:1] + [f"fault_e{half}" if w.lower() == emitter.lower() else w
                                                  for w in words[1:]]))
        body = renamed
        params[half] = rest
    return "\n".join(before + body + after) + "\n", params


def fault_head():
    return ".global " + " ".join(f"fault_e{h} fault_r{h}" for h in half_names()) + "\n"


def fault_tail(params, kind="healthy", defective=None):
    """Deck lines after the DUT: every half's extra rsil, bypassed unless the half is doubled;
    a short across the emitter rsil of each shorted half. defective: the halves with the defect
    ("2a"), every half unless given."""
    if kind not in ("healthy", "short", "double"):
        raise BenchError(f"unknown case {kind}")
    every = half_names()
    defective = every if defective is None else list(defective)
    stray = [h for h in defective if h not in every] + [h for h in every if h not in params]
    if stray or not defective:
        raise BenchError(f"halves {' '.join(map(str, stray)) or 'none'}: not halves of pa_array "
                         "with parameters")
    lines = [f"* defects: {kind}" + (f" on halves {' '.join(defective)}" if kind != "healthy" else "")]
    for h in every:
        lines.append(f"Xfault_extra{h} fault_r{h} 0 0 rsil {' '.join(params[h])}")
        if not (kind == "double" and h in defective):
            lines.append(f"Rfault_bypass{h} fault_r{h} 0 {FAULT_BYPASS:g}")
        if kind == "short" and h in defective:
            lines.append(f"Rfault_short{h} fault_e{h} fault_r{h} {FAULT_BYPASS:g}")
    return "\n".join(lines) + "\n"


def probe_netlist(text, pwl):
    """A copy of the netlist in which each window comparator in test_block compares its tap with
    that tap less a probe source: inp - inn is pwl["lo"] or pwl["hi"] (lists of (t, volts))."""
    before, ports, body, after = split_subckt(text, "test_block")
    found = {}
    for i, line in enumerate(body):
        parsed = instance_nodes(line, "test_block_cmp")
        if parsed and parsed[0].upper() in ("XCLO", "XCHI"):
            found[parsed[0].upper()] = i
    if sorted(found) != ["XCHI", "XCLO"]:
        raise BenchError(f"test_block holds comparators {sorted(found)}; XCLO and XCHI expected")
    extra = []
    for name, side in (("XCLO", "lo"), ("XCHI", "hi")):
        inst, nodes, rest = instance_nodes(body[found[name]], "test_block_cmp")
        node = f"probe_{side}_n"
        points = " ".join(f"{t:.9g} {v:.9g}" for t, v in pwl[side])
        extra.append(f"Vprobe_{side} {nodes[0]} {node} pwl({points})")
        body[found[name]] = " ".join([inst, nodes[0], node] + nodes[2:] + ["test_block_cmp"] + rest)
    return "\n".join(before + body + extra + after) + "\n"


def probe_schedule(tests):
    """(pwl, reads) for one trip deck. tests: list of slots, each (direction, level_lo, level_hi);
    each slot sets both comparators to the far state, then steps each to its level. reads: for
    each slot, (time of the far state's check, time of the decision)."""
    pwl = {"lo": [(0.0, RESET_V)], "hi": [(0.0, RESET_V)]}
    reads, t = [], T_TEST
    for direction, level_lo, level_hi in tests:
        far = -RESET_V if direction == "rise" else RESET_V
        for side, level in (("lo", level_lo), ("hi", level_hi)):
            pwl[side] += [(t, pwl[side][-1][1]), (t + T_EDGE, far),
                          (t + T_RESET, far), (t + T_RESET + T_EDGE, level)]
        reads.append((t + T_RESET - T_READ, t + T_RESET + T_DECIDE - T_READ))
        t += T_RESET + T_DECIDE
    for side in pwl:
        pwl[side].append((t, pwl[side][-1][1]))
    return pwl, reads


def trip_deck_text(setup, name, netlist_path, t_stop, head, tail, step):
    """Test mode held by the deck with cell 0 on, no sequencer, no strobe."""
    vdd = setup.vdd
    def drive(pin, before, after):
        levels = (vdd if before else 0, vdd if after else 0)
        return (f"V{pin} {pin}_d 0 pwl(0 {levels[0]:g} {T_START:.9g} {levels[0]:g} "
                f"{T_START + 1e-9:.9g} {levels[1]:g})\nR{pin} {pin}_d {pin} {R_DRIVE:g}")
    drives = [drive("tm", 0, 1), drive("en0", 1, 1)] + [drive(f"en{k}", 1, 0) for k in range(1, CELLS)]
    cells = " ".join(f"@q.xdut.xarr.xq{k}{d}.qnpn13g2[ic]" for k in range(CELLS) for d in "ab")
    vectors = f"v(xdut.xtb.xclo.d) v(xdut.xtb.xchi.d) v(tm) {cells}"
    return f"""* Leybal testmode: {name}, the window comparators' trip points
{head}{chr(10).join(include_lines(setup, netlist_path))}

{POWER_UP}
* test mode from T_START with cell 0 on, as the sequencer sets it; strobe held low
{chr(10).join(drives)}
Rstrobe strobe 0 {R_DRIVE:g}
Cwh win_hi 0 5f
Cwl win_lo 0 5f

{DUT}
{tail}{OPTIONS}

.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.9g} {t_stop:.9g}
wrdata {name}.txt {vectors}
.endc
.end
"""


def mission_currents(cols):
    return cell_currents(cols, T_START - 0.1e-6)


def same_draws(reference, cols, name):
    """The sample's draws reached this deck: its mission cell currents match the healthy deck's."""
    got = mission_currents(cols)
    worst = float(np.max(np.abs(got / reference - 1)))
    if worst > DRAW_TOLERANCE:
        raise MeasureError(f"{name}: mission cell currents differ from the healthy deck's by up to "
                           f"{worst:.2e}: not the same mismatch draws")
    print(f"note: {name}: mission cell currents within {worst:.1e} of the healthy deck's", file=sys.stderr)


def find_trips(setup, netlist_text, head, tail, reference):
    """The four trip points (window.TRIPS, volts) and their half-width, by rounds of trip decks."""
    searches = {f"{side}_{direction}": window.TripSearch(direction, -TRIP_BRACKET, TRIP_BRACKET)
                for side in ("lo", "hi") for direction in ("rise", "fall")}
    for round_ in range(TRIP_ROUNDS):
        levels = {key: search.levels() for key, search in searches.items()}
        tests = [("rise", lo, hi) for lo, hi in zip(levels["lo_rise"], levels["hi_rise"])]
        tests += [("fall", lo, hi) for lo, hi in zip(levels["lo_fall"], levels["hi_fall"])]
        pwl, reads = probe_schedule(tests)
        name = f"margin_trip{round_}"
        t_stop = reads[-1][1] + 4 * T_EDGE
        netlist_path = setup.dir / f"{name}_netlist.spice"
        netlist_path.write_text(probe_netlist(netlist_text, pwl))
        cols = run_stepped(setup, name, lambda step: trip_deck_text(setup, name, netlist_path, t_stop,
                                                                    head, tail, step), STEPS)
        if cols["time"][-1] < 0.999 * t_stop:
            raise BenchError(f"{name}: the transient stopped at {cols['time'][-1]:.3g} s")
        same_draws(reference, cols, name)
        for side in ("lo", "hi"):
            (d,) = wrdata.need(cols, f"v(xdut.xtb.xc{side}.d)", path=name)
            far = window.levels_read(cols["time"], d, [r[0] for r in reads], setup.vdd)
            after = window.levels_read(cols["time"], d, [r[1] for r in reads], setup.vdd)
            for (direction, *_), state in zip(tests, far):
                if state != (0 if direction == "rise" else 1):
                    raise MeasureError(f"{name}: the {side} comparator did not reach its far state "
                                       f"before a {direction} test")
            for direction in ("rise", "fall"):
                chosen = [a for (kind, *_), a in zip(tests, after) if kind == direction]
                searches[f"{side}_{direction}"].update(levels[f"{side}_{direction}"],
                                                       window.switched(chosen, direction))
    trips = {key: search.trip()[0] for key, search in searches.items()}
    width = max(search.trip()[1] for search in searches.values())
    return trips, width


def sequence_record(cols):
    inside = cols["time"] >= T_START
    return {key: value[inside] for key, value in cols.items()}


def sequence_inputs(setup, record, name):
    strobe, vcc_pa, tap_lo, iwin = wrdata.need(record, "v(strobe)", "v(xdut.vcc_pa)", "v(xdut.xtb.tap_lo)",
                                               "v(xdut.iwin)", path=name)
    return window.strobe_inputs(record["time"], strobe, vcc_pa, tap_lo, iwin, setup.vdd)


def run_sequence(setup, name, netlist_text, head, tail):
    t_stop = T_START + T_SEQ
    cols = run_deck(setup, name, netlist_text, [T_START], t_stop, MARGIN_NODES, head, tail, STEPS)
    check_done(setup, cols, t_stop)
    word = words_of(setup, cols, 1)[0]
    return cols, word


def check_word(kind, word, margins, resolution):
    """Where a margin is clearly positive, the sequencer's own bit must agree."""
    for k, margin in enumerate(margins):
        bit = (word >> k) & 1
        if margin > resolution and bit != (1 if kind == "healthy" else 0):
            raise MeasureError(f"{kind}: cell {k} has a margin of {margin * 1e3:.3f} mV but bit {bit} "
                               f"in word {word}: the margins and the latched comparators disagree")


def main_margins(setup):
    netlist_text, params = fault_netlist(setup.netlist_text)
    head = fault_head()
    inputs, words = {}, {}
    name = "margin_healthy"
    cols, words["healthy"] = run_sequence(setup, name, netlist_text, head, fault_tail(params))
    record = sequence_record(cols)
    inputs["healthy"] = sequence_inputs(setup, record, name)
    enables = wrdata.need(record, *(f"v(en{k})" for k in range(CELLS)), path=name)
    (tm,) = wrdata.need(record, "v(tm)", path=name)
    strobe, vcc_pa = wrdata.need(record, "v(strobe)", "v(xdut.vcc_pa)", path=name)
    settle = window.enable_settling(record["time"], enables, tm, strobe, vcc_pa, setup.vdd)
    trips, width = find_trips(setup, netlist_text, head, fault_tail(params), mission_currents(cols))
    for kind in ("short", "double"):
        name = f"margin_{kind}"
        cols, words[kind] = run_sequence(setup, name, netlist_text, head, fault_tail(params, kind))
        inputs[kind] = sequence_inputs(setup, sequence_record(cols), name)

    margins = {
        "healthy": window.cell_margins("healthy", *inputs["healthy"], trips),
        "short": window.cell_margins("short", *inputs["short"], trips),
        "double": window.cell_margins("double", *inputs["double"], trips),
    }
    zero = dict.fromkeys(window.TRIPS, 0.0)
    bare = {kind: window.cell_margins(kind, *inputs[kind], zero) for kind in margins}
    for kind in margins:
        check_word(kind, words[kind], margins[kind], width)

    print("note: trip points (mV): " + ", ".join(f"{k} {v * 1e3:+.3f}" for k, v in trips.items())
          + f", each within {width * 1e3:.3f}", file=sys.stderr)
    for kind in margins:
        print(f"note: {kind} margins by cell (mV), comparators included: "
              + " ".join(f"{m * 1e3:.2f}" for m in margins[kind]), file=sys.stderr)
    for kind in margins:
        print(f"{kind}_word = {words[kind]}")
    print(f"healthy_margin_mv = {margins['healthy'].min() * 1e3:.4g}")
    print(f"short_margin_mv = {margins['short'].min() * 1e3:.4g}")
    print(f"double_margin_mv = {margins['double'].min() * 1e3:.4g}")
    print(f"healthy_fails = {int(np.sum(margins['healthy'] < 0))}")
    print(f"short_escapes = {int(np.sum(margins['short'] < 0))}")
    print(f"double_escapes = {int(np.sum(margins['double'] < 0))}")
    for k in range(CELLS):
        for kind in margins:
            print(f"cell{k}_{kind}_mv = {margins[kind][k] * 1e3:.4g}")
    for kind in margins:
        print(f"{kind}_input_margin_mv = {bare[kind].min() * 1e3:.4g}")
    for side in ("lo", "hi"):
        rise, fall = trips[f"{side}_rise"], trips[f"{side}_fall"]
        print(f"{side}_offset_mv = {(rise + fall) / 2 * 1e3:.4g}")
        print(f"{side}_hysteresis_mv = {(rise - fall) / 2 * 1e3:.4g}")
    print(f"trip_within_mv = {width * 1e3:.3g}")
    print(f"settle_tm_us = {settle['settle_tm_us']:.4g}")
    print(f"settle_max_us = {settle['settle_max_us']:.4g}")
    print(f"settle_cell = {settle['settle_cell']:g}")
    return 0


def main_check(setup, cell):
    """One cell's defect alone against every cell's at once, on the same draws: the largest
    difference of that cell's comparator inputs at its strobes."""
    if not 0 <= cell < CELLS:
        raise BenchError(f"cell {cell} is not one of 0..{CELLS - 1}")
    netlist_text, params = fault_netlist(setup.netlist_text)
    head = fault_head()
    for kind in ("short", "double"):
        got = {}
        for cells, label in ((range(CELLS), "all"), ([cell], "one")):
            name = f"check_{kind}_{label}"
            cols, word = run_sequence(setup, name, netlist_text, head,
                                      fault_tail(params, kind, half_names(cells)))
            print(f"note: {name}: word {word}", file=sys.stderr)
            got[label] = sequence_inputs(setup, sequence_record(cols), name)
        low = np.abs(got["all"][0][cell] - got["one"][0][cell])
        high = np.abs(got["all"][1][cell] - got["one"][1][cell])
        print(f"note: {kind}: cell {cell} inputs, every cell defective (mV): low "
              + " ".join(f"{v * 1e3:.4f}" for v in got["all"][0][cell]) + ", high "
              + " ".join(f"{v * 1e3:.4f}" for v in got["all"][1][cell]) + "; alone: low "
              + " ".join(f"{v * 1e3:.4f}" for v in got["one"][0][cell]) + ", high "
              + " ".join(f"{v * 1e3:.4f}" for v in got["one"][1][cell]), file=sys.stderr)
        print(f"check_{kind}_uv = {max(low.max(), high.max()) * 1e6:.4g}")
    return 0


# ---- design review D5: one half of a cell defective --------------------------------------------

HALF_CASES = (("half_short", 2, "short", "a"), ("half_double", 5, "double", "a"))


def half_figures(name, cell, kind, word, low, high):
    """Figures of one half-cell case from its word and strobe_inputs: escape is 1 where the cell's
    bit passes it; the input margin (mV) is positive where the defective cell's input lies beyond
    the edge that its defect should cross, with the comparators' offsets not counted."""
    if not 0 <= cell < CELLS:
        raise MeasureError(f"cell {cell} is not one of 0..{CELLS - 1}")
    if kind not in ("short", "double"):
        raise MeasureError(f"unknown half-cell defect {kind}")
    if int(word) != word or not 0 <= word < 1 << CELLS:
        raise MeasureError(f"word {word} is not {CELLS} bits")
    margins = window.cell_margins(kind, low, high, dict.fromkeys(window.TRIPS, 0.0))
    bits = [(int(word) >> k) & 1 for k in range(CELLS)]
    return {f"{name}_word": int(word),
            f"{name}_escape": bits[cell],
            f"{name}_others_failing": sum(1 - bit for k, bit in enumerate(bits) if k != cell),
            f"{name}_input_margin_mv": float(margins[cell]) * 1e3}


def main_halves(setup):
    """One half's R_E shorted (cell 2) or doubled (cell 5), the other half as drawn. A case that
    the test lets pass is recorded as an escape, not as a failed run."""
    failed = False
    for name, cell, kind, half in HALF_CASES:
        try:
            text, devices = edit_emitter(setup.netlist_text, cell, kind, halves=half)
            print(f"note: {name}: edited {' '.join(devices)} of cell {cell} ({kind})", file=sys.stderr)
            cols, word = run_sequence(setup, name, text, "", "")
            low, high = sequence_inputs(setup, sequence_record(cols), name)
            print(f"note: {name}: cell {cell} at its strobes, tap_lo - vcc_pa (mV) "
                  + " ".join(f"{v * 1e3:.3f}" for v in low[cell]) + ", iwin - vcc_pa (mV) "
                  + " ".join(f"{v * 1e3:.3f}" for v in high[cell]), file=sys.stderr)
            for key, value in half_figures(name, cell, kind, word, low, high).items():
                print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
        except (BenchError, MeasureError) as error:
            print(f"testmode {name}: {error}", file=sys.stderr)
            failed = True
        sys.stdout.flush()
    return 1 if failed else 0


def main(argv):
    try:
        setup = Setup()
        if len(argv) > 1 and argv[1] == "--halves":
            return main_halves(setup)
        if len(argv) > 1 and argv[1] == "--margins":
            return main_margins(setup)
        if len(argv) > 2 and argv[1] == "--check":
            return main_check(setup, int(argv[2]))
        if len(argv) > 1:
            return main_case(setup, argv[1])
        return main_default(setup)
    except (BenchError, MeasureError, KeyError, OSError, ValueError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
