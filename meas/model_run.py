#==============================================================================
# model_run.py    Model bench: block runs, fits and the model's P1dB
#==============================================================================
"""model: the real-number model's parameters from block runs at the corner (the architecture,
section 6)."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from . import model_fit, rf, settle, wrdata
from .testmode_run import (BenchError, header_param, run_ngspice, stdcell_text, subckt_names,
                           used_stdcells)

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_SOURCES = ("model/leybal_model.sv", "model/model_sweep.sv")
HBT_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
TOPS = ("cells/replica_bias.spice", "cells/leybal.spice")

F0 = 2.45e9
R = 50.0
COARSE_PLATEAUS = 8      # the rf_p1db bench's first pass
SETTLED_PLATEAUS = 3     # and its second: small signal and the two settled levels
CELL_NX = 4
HOT_CELL, HOT_DTEMP = 3, 10.0
T_EN, T_TM, T_CELL0, T_CELL1 = 2e-6, 4.5e-6, 5e-6, 6e-6
TIMEOUT_S = 1200      # one deck; the rf_p1db passes take about 4 minutes on one core

# Thermal coupling between neighbouring cells: a point source on a silicon half-space,
# R = 1 / (2 pi k r) and tau = r^2 / (4 alpha), r the array's pitch. The kit models no coupling.
SILICON_K_300 = 148.0        # W/(m K) at 300 K, falling as T^-1.3
SILICON_ALPHA_300 = 8.8e-5   # m2/s at 300 K, taken to fall as k does
PITCH_SOURCE = "layout/pa_array.py"


#------------------------------------------------------------------------------
# Set-up and decks
#------------------------------------------------------------------------------

class Setup:
    def __init__(self):
        env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        header_text = self.header.read_text()
        self.vdd = header_param(header_text, "vdd")
        if self.vdd is None or not 0.8 < self.vdd < 1.6:
            raise BenchError(f"no usable vdd in {self.header}")
        temp = re.search(r"(?im)^\s*\.temp\s+([0-9.eE+-]+)", header_text)
        self.temp = float(temp.group(1)) if temp else float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(self.temp):
            raise BenchError(f"no .temp in {self.header} and no SIGNOFF_TEMP")
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        text = self.netlist.read_text() + "".join((ROOT / p).read_text() for p in TOPS)
        need = used_stdcells(text) - subckt_names(text)
        self.stdcells = None
        if need:
            self.stdcells = self.dir / "stdcells.spice"
            self.stdcells.write_text(stdcell_text(need))


def absolute_includes(lines, base):
    out = []
    for line in lines:
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(base / match.group(1)).resolve()}"
        out.append(line)
    return out


def write_deck(setup, bench_text, name):
    """The bench's title, the corner's header, the netlist and kit cells, then the bench body."""
    lines = bench_text.splitlines()
    includes = [f".include {setup.header}", f".include {setup.netlist}"]
    if setup.stdcells:
        includes.append(f".include {setup.stdcells}")
    body = absolute_includes(lines[1:], BENCHES)
    deck = setup.dir / f"{name}.sp"
    deck.write_text("\n".join([lines[0]] + includes + body) + "\n")
    return deck


def rf_bench_text():
    """benches/rf_p1db.sp with the pre-driver's output (the array's input) written as well, in
    both passes' records."""
    text = (BENCHES / "rf_p1db.sp").read_text()
    text = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", "", text)
    text = re.sub(r"(?im)^(\.save v\(amp\).*)$", r"\1 v(xdut.drv)", text)
    text, count = re.subn(r"(?im)^(\s*wrdata (coarse|tran)\.txt v\(amp\) v\(src\) v\(rfout\))",
                          r"\1 v(xdut.drv)", text)
    if count != 2:
        raise BenchError("benches/rf_p1db.sp has not the two lines 'wrdata coarse.txt' and "
                         "'wrdata tran.txt v(amp) v(src) v(rfout)' to extend")
    text = re.sub(r"(?im)^\.control\s*$", ".control\nset num_threads=1", text)
    return text


def run_deck(setup, deck, outputs):
    log = setup.dir / f"{deck.stem}.log"
    for name in outputs:
        if (setup.dir / name).exists():
            (setup.dir / name).unlink()
    run_ngspice(setup.dir, deck.name, log, deck.name, TIMEOUT_S)
    return [wrdata.read(setup.dir / name) for name in outputs]


#------------------------------------------------------------------------------
# Kit and layout constants
#------------------------------------------------------------------------------

def kit_thermal(nx=CELL_NX):
    """(rth K/W, cth J/K) of one npn13G2, from the expressions in the kit's HBT model library."""
    path = Path(os.environ.get("PDK_ROOT", "")) / HBT_LIBRARY
    if not path.is_file():
        raise BenchError(f"no kit HBT model library at {path}")
    text = path.read_text(errors="replace")
    block = re.search(r"(?ims)^\.subckt\s+npn13G2\s.*?^\.ends", text)
    if not block:
        raise BenchError(f"{path} has no .subckt npn13G2")
    found = {}
    for key in ("rth", "cth"):
        match = re.search(rf"(?im)^\+\s*{key}\s*=\s*'([0-9.eE+\-*/() a-zA-Z]+)'", block.group(0))
        if not match:
            raise BenchError(f"{path}: npn13G2 has no {key} expression")
        expression = match.group(1)
        if re.search(r"[a-zA-Z_]+", re.sub(r"(?i)\b(nx|selft)\b|\d[eE][+-]?\d", "", expression)):
            raise BenchError(f"{path}: unexpected names in {key} = '{expression}'")
        found[key] = eval(expression, {"__builtins__": {}}, {"Nx": nx, "selft": 1})
    return float(found["rth"]), float(found["cth"])


def array_pitch_um():
    match = re.search(r"(?m)^PITCH\s*=\s*([0-9.]+)", (ROOT / PITCH_SOURCE).read_text())
    if not match:
        raise BenchError(f"{PITCH_SOURCE} has no PITCH")
    return float(match.group(1))


def coupling(temp_c, pitch_um):
    scale = ((temp_c + 273.15) / 300.0) ** -1.3
    k, alpha, r = SILICON_K_300 * scale, SILICON_ALPHA_300 * scale, pitch_um * 1e-6
    return 1.0 / (2 * math.pi * k * r), r * r / (4 * alpha)


#------------------------------------------------------------------------------
# Parameters from the runs
#------------------------------------------------------------------------------

def one(columns, name, path):
    (values,) = wrdata.need(columns, name, path=path)
    return wrdata.finite(np.asarray(values).ravel()[0], f"{path}: {name}")


def cell_parameters(cold, path):
    get = lambda name: one(cold, name, path)
    ic = np.array([get(f"ic{k}") for k in range(8)])
    ib = np.array([get(f"ib{k}") for k in range(8)])
    ve = np.array([get(f"ve{k}") for k in range(8)])
    vbb = np.array([get(f"vbb{k}") for k in range(8)])
    if np.any(ic <= 0) or np.any(ib <= 0):
        raise MeasureError(f"{path}: a cell's collector or base current is not positive")
    vb, rs = get("vb"), get("rsu")
    i0, i1 = get("icdc"), get("icdd")
    v0, v1 = get("vbedc"), get("vbedd")
    nvt = (v1 - v0) / math.log(i1 / i0)
    cold_v, hot_v = get("vbeda"), get("vbedb")
    slope = ((hot_v - cold_v) - nvt * math.log(get("icdb") / get("icda"))) / 10.0
    values = {
        "vb_v": vb,
        "vcol_v": get("vcol"),
        "re_ohm": float(np.mean(ve / (ic + ib))),
        "rb_ohm": float(np.mean((vb - vbb) / ib)),
        "beta": float(np.sum(ic) / np.sum(ib)),
        "ic0_ma": i0 * 1e3,
        "vce0_v": get("vced"),
        "vbe0_v": v0,
        "nvt_mv": nvt * 1e3,
        "dvbe_dt_mv_k": slope * 1e3,
        "win_lo_ma": (get("vvcc") - get("vtaplo")) / rs * 1e3,
        "win_hi_ma": (get("vvcc") - get("viwin")) / rs * 1e3,
    }
    return values, ic, rs


def stage_amplitudes(columns, node, path):
    """|phasor| of node at F0 on each plateau of v(amp), over the windows that rf.drive_steps uses
    and with its scaling by the EMF's known amplitude."""
    t, amp, src = wrdata.need(columns, "time", "v(amp)", "v(src)", path=path)
    (x,) = wrdata.need(columns, node, path=path)
    found = rf.plateaus(t, amp, F0)
    out = []
    for i0, i1, level in found:
        t_end = t[i1 - 1]
        periods = min(math.floor((t_end - t[i0]) / 2 * F0 + 1e-6), rf.WINDOW_PERIODS)
        t0 = t_end - periods / F0
        out.append(abs(rf.phasor(t, x, F0, t0, t_end)) * level / abs(rf.phasor(t, src, F0, t0, t_end)))
    return np.array(out)


def sweep_points(coarse, settled):
    """The Rapp fit's drive levels: the first pass's plateaus outside the settled pair, and the
    settled pair, in rising order (vsrc, vout, summed ic)."""
    lo, hi = settled["vsrc"][-2], settled["vsrc"][-1]
    keep = (coarse["vsrc"] < lo) | (coarse["vsrc"] > hi)
    vsrc = np.concatenate([coarse["vsrc"][keep], settled["vsrc"][-2:]])
    vout = np.concatenate([coarse["vout"][keep], settled["vout"][-2:]])
    idc = np.concatenate([np.sum(coarse["ic"][keep], axis=1), np.sum(settled["ic"][-2:], axis=1)])
    order = np.argsort(vsrc)
    if vsrc[order[0]] != coarse["vsrc"][0]:
        raise MeasureError("the first pass's small-signal plateau is not the lowest drive level")
    return vsrc[order], vout[order], idc[order]


def rf_parameters(coarse_columns, settled_columns, paths):
    """The whole driver's Rapp and rectification from both drive passes, and the transistors' P1dB
    from the settled one."""
    coarse = rf.drive_steps(coarse_columns, F0, R, currents=("ic",), rail=True,
                            plateau_count=COARSE_PLATEAUS, path=paths[0], vce=True)
    settled = rf.drive_steps(settled_columns, F0, R, currents=("ic",), rail=True,
                             plateau_count=SETTLED_PLATEAUS, path=paths[1], vce=True)
    transistor = rf.at_p1db(settled, settled=True)["p1db_dbm"]
    vsrc, vout, idc = sweep_points(coarse, settled)
    gain, vsat, knee = model_fit.fit_rapp(vsrc, vout, "driver")
    x = (vout / vsat) ** 2
    y = idc / idc[0] - 1.0
    values = model_fit.driver_terms(gain, vsat, knee, R)
    values["rect"] = float(np.sum(x * y) / np.sum(x * x))

    # the compression's share in each block, at the first-pass plateau past P1dB
    vdrv = stage_amplitudes(coarse_columns, "v(xdut.drv)", paths[0])
    drop = coarse["gain_db"][0] - coarse["gain_db"]
    k = int(np.argmax(drop >= 1.0))
    pre = 20 * math.log10((vdrv[k] / coarse["vsrc"][k]) / (vdrv[0] / coarse["vsrc"][0]))
    print(f"note: at {coarse['pout_dbm'][k]:.4g} dBm out the driver's gain has fallen "
          f"{drop[k]:.3g} dB, the pre-driver's by {-pre:.3g} dB (first pass)", file=sys.stderr)
    return values, transistor, settled


def wake_parameters(columns, rs, path):
    t, iarr, ven, vsense = wrdata.need(columns, "time", "iarr", "ven", "vsense", path=path)
    above = np.nonzero(ven > 0.5 * np.max(ven))[0]
    if not above.size:
        raise MeasureError(f"{path}: en never rises")
    t_en = float(t[above[0]])
    mission = t < T_TM
    delay, fn, zeta = model_fit.fit_wake(t[mission], iarr[mission], t_en)
    cell = (t >= T_CELL0 - 0.05e-6) & (t < T_CELL1)
    sense = vsense / rs
    rail = settle.settle_time(t[cell], sense[cell], T_CELL0)
    swap = t >= T_CELL1 - 0.05e-6
    rail_swap = settle.settle_time(t[swap], sense[swap], T_CELL1)
    values = {"wake_delay_ns": delay * 1e9, "wake_fn_mhz": fn * 1e-6, "wake_zeta": zeta,
              "rail_tau_ns": rail / math.log(50.0) * 1e9}
    print(f"note: rail settles to 2 % in {rail * 1e9:.4g} ns after cell 0's enable and "
          f"{rail_swap * 1e9:.4g} ns after the change to cell 1", file=sys.stderr)
    return values, settle.final_value(t[cell], sense[cell])


#------------------------------------------------------------------------------
# The model in Icarus
#------------------------------------------------------------------------------

def run_model(setup, params):
    vvp = setup.dir / "model_sweep.vvp"
    sources = [str(ROOT / s) for s in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:500]}")
    sweep, cells = setup.dir / "model_sweep.txt", setup.dir / "model_cells.txt"
    for path in (sweep, cells):
        if path.exists():
            path.unlink()
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+out={sweep}",
                           f"+cells={cells}"], capture_output=True, text=True, timeout=600,
                          cwd=setup.dir)
    (setup.dir / "model_sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise BenchError(f"the model's run failed: {(done.stdout + done.stderr).strip()[-500:]}")
    rows = {}
    for line in cells.read_text().splitlines() if cells.is_file() else []:
        words = line.split()
        rows[words[0]] = np.array([float(w) for w in words[1:]])
    if set(rows) != {"cold", "hot"} or any(len(v) != 8 for v in rows.values()):
        raise BenchError(f"{cells}: the model's cell currents are missing or garbled")
    return model_fit.read_sweep(sweep), rows


def hot_deviation(ic, hot):
    others = np.delete(ic, hot)
    return (ic[hot] - np.median(others)) / np.median(others) * 100.0


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def main():
    setup = Setup()
    rth, cth = kit_thermal()
    couple_k_w, couple_tau = coupling(setup.temp, array_pitch_um())

    dc_deck = write_deck(setup, (BENCHES / "model_dc.sp").read_text(), "model_dc")
    cold, hot = run_deck(setup, dc_deck, ["cold.txt", "hot.txt"])
    cells, ic_cold, rs = cell_parameters(cold, "cold.txt")
    ic_hot = np.array([one(hot, f"ic{k}", "hot.txt") for k in range(8)])

    wake_deck = write_deck(setup, (BENCHES / "model_wake.sp").read_text(), "model_wake")
    (wake,) = run_deck(setup, wake_deck, ["wake.txt"])
    wake_values, test_current = wake_parameters(wake, rs, "wake.txt")

    rf_deck = write_deck(setup, rf_bench_text(), "model_rf")
    coarse, settled = run_deck(setup, rf_deck, ["coarse.txt", "tran.txt"])
    rf_values, transistor_p1db, steps = rf_parameters(coarse, settled, ("coarse.txt", "tran.txt"))

    values = {"temp_c": setup.temp}
    values.update(rf_values)
    values.update({k: wake_values[k] for k in ("wake_delay_ns", "wake_fn_mhz", "wake_zeta")})
    values.update({k: cells[k] for k in ("vb_v", "vcol_v", "re_ohm", "rb_ohm", "beta", "ic0_ma",
                                         "vce0_v", "vbe0_v", "nvt_mv", "dvbe_dt_mv_k")})
    values.update({"rth_k_w": rth, "cth_pj_k": cth * 1e12,
                   "couple_k_w": couple_k_w, "couple_tau_ns": couple_tau * 1e9,
                   "win_lo_ma": cells["win_lo_ma"], "win_hi_ma": cells["win_hi_ma"],
                   "rail_tau_ns": wake_values["rail_tau_ns"]})
    params = setup.dir / "params.txt"
    model_fit.write_params(params, values, [
        f"GENERATED by meas/model_run.py (the model bench of signoff/leybal.toml); do not edit.",
        f"Corner {setup.corner}, {setup.temp:g} C, vdd {setup.vdd:g} V; netlist {setup.netlist.name}.",
        "rth and cth from the kit's npn13G2 (Nx 4); couple_* from the array's pitch on silicon.",
    ])

    (pin, pout), model_cells = run_model(setup, params)
    model_p1db = model_fit.p1db(pin, pout)

    ic_err = (np.mean(model_cells["cold"]) / (np.mean(ic_cold) * 1e3) - 1.0) * 100.0
    hot_transistor = hot_deviation(ic_hot, HOT_CELL)
    hot_model = hot_deviation(model_cells["hot"], HOT_CELL)
    print(f"note: cell current {np.mean(ic_cold) * 1e3:.4g} mA (transistors), "
          f"{np.mean(model_cells['cold']):.4g} mA (model); test mode cell 0 {test_current * 1e3:.4g} mA; "
          f"window {cells['win_lo_ma']:.4g} to {cells['win_hi_ma']:.4g} mA", file=sys.stderr)
    print(f"note: cell {HOT_CELL} {HOT_DTEMP:g} K hotter: {hot_transistor:.4g} % (transistors), "
          f"{hot_model:.4g} % (model) from the others' median", file=sys.stderr)
    print(f"note: small-signal gain {steps['gain_db'][0]:.4g} dB (transistors), "
          f"{pout[0] - pin[0]:.4g} dB (model)", file=sys.stderr)
    print(f"p1db_transistor_dbm = {transistor_p1db:.6g}")
    print(f"p1db_model_dbm = {model_p1db:.6g}")
    print(f"cell_ic_err_pct = {ic_err:.6g}")
    print(f"hot_cell_err_pct = {hot_model - hot_transistor:.6g}")
    print(f"p1db_delta_db = {abs(model_p1db - transistor_p1db):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
