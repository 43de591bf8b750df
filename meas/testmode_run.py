#==============================================================================
# testmode_run.py    Production-test bench with the sequencer co-simulated
#==============================================================================
"""testmode: Leybal's production test on the whole driver, with the sequencer co-simulated.

A command bench (signoff/leybal.toml). It starts in the project root with SIGNOFF_DIR (its run
folder), SIGNOFF_HEADER (the corner's model lines, .temp, .param vdd/vddio) and SIGNOFF_NETLIST
(the leaf cells, pa_array among them) set. It writes one ngspice deck a case into SIGNOFF_DIR,
each holding the leybal top (cells/leybal.spice, with cells/replica_bias.spice) and rtl/seq.sv
co-simulated through XSPICE d_cosim (Icarus, build/seq_cosim.vvp, which `make` builds).

    python3 -m meas.testmode_run                       healthy, cell 2 R_E shorted, cell 5 R_E doubled
    python3 -m meas.testmode_run tests/cases/X.toml    one case file (see tests/cases/testmode_edge.toml)

Figures: healthy_word, short_word, double_word (the words decoded from sdo by meas.word),
mission_ic_min_ma (least cell current of the eight in mission, after reset and after done, healthy
run); a case file prints its own figure (edge_repeat). A defective cell is made by editing a COPY of
the netlist text: the rsil inside .subckt pa_array that touches port gK is replaced (a short, two
copies in series, or a series extra length). Port names survive extraction; device names may not.
Any failed simulation, missing file or undecodable stream ends the run with a non-zero exit and no
figure for it.
"""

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


def edit_emitter(text, cell, kind, extra_l=None):
    """A copy of the netlist text with cell's emitter rsil in pa_array edited.

    kind: "short" (the rsil becomes a 1 mohm link), "double" (two identical copies in series),
    "series" (an rsil of the same width and length extra_l, in series).
    """
    before, ports, body, after = split_subckt(text, "pa_array")
    port = f"g{cell}"
    if port not in ports:
        raise BenchError(f"pa_array has no port {port} (ports: {' '.join(ports)})")
    hits = []
    for i, line in enumerate(body):
        parsed = instance_nodes(line, "rsil")
        if parsed and len(parsed[1]) >= 2 and port in (n.lower() for n in parsed[1][:2]):
            hits.append(i)
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} rsil devices in pa_array touch {port}; 1 expected")
    i = hits[0]
    name, nodes, params = instance_nodes(body[i], "rsil")
    a, b = nodes[0], nodes[1]
    sub = nodes[2] if len(nodes) > 2 else "0"
    mid = f"defect_mid_{cell}"
    if kind == "short":
        new = [f"Rdefect_short_{cell} {a} {b} 1e-3"]
    elif kind == "double":
        new = [f"{name}_d1 {a} {mid} {sub} rsil {' '.join(params)}",
               f"{name}_d2 {mid} {b} {sub} rsil {' '.join(params)}"]
    elif kind == "series":
        if not extra_l or extra_l <= 0:
            raise BenchError("a series edit needs a positive extra_l")
        kept = [p for p in params if not p.lower().startswith("l=")]
        if len(kept) == len(params):
            raise BenchError(f"{name} has no l= to copy")
        new = [f"{name} {a} {mid} {sub} rsil {' '.join(params)}",
               f"{name}_x {mid} {b} {sub} rsil {' '.join(kept)} l={extra_l}u"]
    else:
        raise BenchError(f"unknown edit {kind}")
    body = body[:i] + new + body[i + 1:]
    return "\n".join(before + body + after) + "\n", name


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


def deck_text(setup, name, netlist_path, starts, t_stop, extra=""):
    vdd = setup.vdd
    inc = [f".include {setup.header}", f".include {netlist_path}"]
    if setup.stdcells:
        inc.append(f".include {setup.stdcells}")
    inc += [f".include {p}" for p in setup.tops]
    start_pwl = ["0 0"]
    for t in starts:  # one 1 us pulse on start for each run of the sequence
        start_pwl += [f"{t:.9g} 0", f"{t + 1e-9:.9g} {vdd}", f"{t + 1e-6:.9g} {vdd}",
                      f"{t + 1e-6 + 1e-9:.9g} 0"]
    cells = " ".join(f"@q.xdut.xarr.xq{k}{d}.qnpn13g2[ic]" for k in range(8) for d in "ab")
    cells += " " + os.environ.get("TESTMODE_SAVE", "") + " " + extra  # more vectors to write
    return f"""* Leybal testmode: {name}
{chr(10).join(inc)}

* power-up: the three rails ramp from 0 (0.1 to 0.6 us, IO rail first), then en rises at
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

XDUT rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo 0 leybal
* reltol 1e-3, the simulator's default, for a digital word: a shorted cell saturates and its
* collector rings at 0.5 GHz for about 100 ns, which held the step near 12 ps with the corner's
* 1e-4 (the fast_hot short deck ran past 40 minutes; 69 s with 1e-3 over the same cell)
.option rshunt=1e12 method=gear reltol=1e-3

.save v(clka) v(sdoa) v(donea) v(tm) v(strobe) v(win_hi) v(win_lo) {cells}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {T_STEP:.9g} {t_stop:.9g}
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


def run_deck(setup, name, netlist_text, starts, t_stop, extra=""):
    netlist_path = setup.dir / f"{name}_netlist.spice"
    netlist_path.write_text(netlist_text)
    (setup.dir / f"{name}_clock.txt").write_text(clock_events(t_stop))
    deck = setup.dir / f"{name}.sp"
    deck.write_text(deck_text(setup, name, netlist_path, starts, t_stop, extra))
    log = setup.dir / f"{name}.log"
    data = setup.dir / f"{name}.txt"
    if data.exists():
        data.unlink()
    run_ngspice(setup.dir, deck.name, log, name, TIMEOUT_S)
    cols = wrdata.read(data)
    if cols["time"][-1] < 0.999 * t_stop:
        raise BenchError(f"{name}: the transient stopped at {cols['time'][-1]:.3g} s")
    return cols


def cell_currents(cols, t):
    """The eight cells' collector currents (A) at time t."""
    names = [f"@q.xdut.xarr.xq{k}{d}.qnpn13g2[ic]" for k in range(8) for d in "ab"]
    ic = wrdata.need(cols, *names, path="the transient")
    devices = np.array([np.interp(t, cols["time"], i) for i in ic])
    return devices[0::2] + devices[1::2]  # two npn13G2 a cell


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
                text, device = edit_emitter(text, edit[0], edit[1])
                print(f"note: {name}: edited {device} at g{edit[0]} ({edit[1]})", file=sys.stderr)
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
    text, device = edit_emitter(setup.netlist_text, cell, kind, case.get("extra_l_um"))
    print(f"note: {name}: edited {device} at g{cell} ({kind} {case.get('extra_l_um', '')})",
          file=sys.stderr)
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


# Design review R5 and R7: the comparators' inputs at each strobe, and the sensed rail after
# each cell's enable, healthy and with cell 5's R_E doubled.
MARGIN_NODES = "v(xdut.vcc_pa) v(xdut.xtb.tap_lo) v(xdut.iwin) v(strobe) " + " ".join(f"v(en{k})" for k in range(8))


def main_margins(setup):
    t_stop = T_START + T_SEQ + 0.2e-6
    found = {}
    for name, edit in (("healthy", None), ("double", (5, "double"))):
        text = setup.netlist_text
        if edit:
            text, device = edit_emitter(text, edit[0], edit[1])
        cols = run_deck(setup, f"margin_{name}", text, [T_START], t_stop, MARGIN_NODES)
        t = cols["time"]
        inside = t >= T_START
        t_seq = t[inside]
        record = {key: value[inside] for key, value in cols.items()}
        strobe, vcc_pa, tap_lo, iwin = wrdata.need(record, "v(strobe)", "v(xdut.vcc_pa)", "v(xdut.xtb.tap_lo)",
                                                   "v(xdut.iwin)", path=f"margin_{name}")
        got = window.margins(t_seq, strobe, vcc_pa, tap_lo, iwin, setup.vdd, edit[0] if edit else None)
        found[name] = got
        if name == "healthy":
            enables = wrdata.need(record, *(f"v(en{k})" for k in range(8)), path="margin_healthy")
            (tm,) = wrdata.need(record, "v(tm)", path="margin_healthy")
            settle = window.enable_settling(t_seq, enables, tm, strobe, vcc_pa, setup.vdd)
    print(f"healthy_margin_mv = {min(found['healthy']['healthy_margin_mv'], found['double']['healthy_margin_mv']):.4g}")
    print(f"double_margin_mv = {found['double']['defect_margin_mv']:.4g}")
    print(f"settle_tm_us = {settle['settle_tm_us']:.4g}")
    print(f"settle_max_us = {settle['settle_max_us']:.4g}")
    print(f"settle_cell = {settle['settle_cell']:g}")
    return 0


def main(argv):
    try:
        setup = Setup()
        if len(argv) > 1 and argv[1] == "--margins":
            return main_margins(setup)
        if len(argv) > 1:
            return main_case(setup, argv[1])
        return main_default(setup)
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
