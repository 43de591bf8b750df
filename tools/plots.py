#==============================================================================
# plots.py    Datasheet curves from a sign-off run
#==============================================================================
"""Draw the datasheet's curves: `python3 tools/plots.py RUNDIR [--tag NAME] [--model FILE]
[--hotcell SWEEPDIR --hotcell-tag NAME]`.

RUNDIR is the spec folder of a `signoff run signoff/leybal.toml`; SWEEPDIR is the spec folder of
the hotcell temperature sweep. Each PNG in doc/plots names its bench, corner, netlist and run.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasureError, rf, wrdata  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc/plots"
CELLS = 8
HOT = 3


def pyplot():
    """matplotlib's pyplot, imported only to draw, so that the model reader's tests need no matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def netlist(folder):
    """Which netlist signoff simulated in a run folder, from the cells file it wrote."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    return "extracted array" if "pa_array, extracted" in cells.read_text(errors="replace")[:400] else "schematic"


def title(axis, bench, corner, folder, tag, what):
    axis.set_title(f"{bench}, {corner}, {netlist(folder)} ({tag}): {what}", fontsize=9)


#------------------------------------------------------------------------------
# Gain and mu against frequency
#------------------------------------------------------------------------------
def gain_plot(run, tag):
    plt = pyplot()
    folder = run / "rf_sp/tt"
    data = wrdata.read(folder / "sp.txt")
    f = data["frequency"]
    s11, s12, s21, s22 = (data[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    mu = rf.mu_factor(s11, s12, s21, s22)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(f / 1e9, 20 * np.log10(abs(s21)), label="S21")
    top.plot(f / 1e9, 20 * np.log10(abs(s11)), label="S11")
    top.plot(f / 1e9, 20 * np.log10(abs(s22)), label="S22")
    top.axvline(2.45, color="grey", lw=0.5)
    top.set_ylabel("dB")
    top.legend(fontsize=8)
    title(top, "rf_sp", "tt, 27 C", folder, tag, "S-parameters and mu")
    bottom.plot(f / 1e9, mu)
    bottom.axhline(1, color="red", lw=0.5)
    bottom.set_ylim(0.9, 2)
    bottom.set_xscale("log")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("mu")
    fig.tight_layout()
    fig.savefig(OUT / "gain_tt.png", dpi=90)
    plt.close(fig)


#------------------------------------------------------------------------------
# Output power and gain against input power
#------------------------------------------------------------------------------
def read_model(path):
    """pin_dbm and pout_dbm, the first two columns of the model's sweep (the model bench writes
    iq_ma third); '#' lines and a header line are skipped, and every row has the same count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows, width = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#") or words[:2] == ["pin_dbm", "pout_dbm"]:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not numbers ({line.strip()!r})") from None
        if len(values) < 2 or (width is not None and len(values) != width):
            raise MeasureError(f"{path}, line {number}: {len(values)} columns ({line.strip()!r})")
        width = len(values)
        rows.append(values[:2])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: pin_dbm does not rise, or a value is not finite")
    return data[:, 0], data[:, 1]


def compression_records(folder):
    """The rf_p1db run's two passes as drive steps: the first (coarse.txt, 21 periods a level)
    and the settled second (tran.txt: small signal and the two levels around P1dB)."""
    return [rf.drive_steps(wrdata.read(folder / name), 2.45e9, 50.0, currents=("ic",), rail=True,
                           path=folder / name) for name in ("coarse.txt", "tran.txt")]


def compression_plot(run, tag, model=None):
    """model: (pin_dbm, pout_dbm) arrays of the model's sweep, or None."""
    plt = pyplot()
    folder = run / "rf_p1db/tt"
    coarse, settled = compression_records(folder)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(coarse["pavail_dbm"], coarse["pout_dbm"], "o-", label="transistors, 21 periods a level")
    bottom.plot(coarse["pavail_dbm"], coarse["gain_db"], "o-", label="transistors, 21 periods a level")
    top.plot(settled["pavail_dbm"][1:], settled["pout_dbm"][1:], "s", label="transistors, settled")
    bottom.plot(settled["pavail_dbm"][1:], settled["gain_db"][1:], "s", label="transistors, settled")
    if model is not None:
        model_pin, model_pout = model
        top.plot(model_pin, model_pout, "--", label="model")
        bottom.plot(model_pin, model_pout - model_pin, "--", label="model")
    bottom.axhline(settled["gain_db"][0] - 1, color="red", lw=0.5)
    top.set_ylabel("output power (dBm)")
    bottom.set_ylabel("gain (dB)")
    bottom.set_xlabel("available input power (dBm)")
    top.legend(fontsize=8)
    title(top, "rf_p1db", "tt, 27 C", folder, tag, "output power and gain" + (", and the model" if model else ""))
    fig.tight_layout()
    fig.savefig(OUT / "compression_tt.png", dpi=90)
    plt.close(fig)


#------------------------------------------------------------------------------
# Cell currents against temperature, one cell 10 K hot
#------------------------------------------------------------------------------
def hotcell_plot(sweep, tag):
    plt = pyplot()
    folders = sorted((sweep / "hotcell").glob("tt_temp_*"), key=lambda f: float(f.name.split("_temp_")[1]))
    if len(folders) < 2:
        raise MeasureError(f"{sweep}/hotcell: fewer than two tt_temp_* run folders")
    temps, cold, hot = [], [], []
    for folder in folders:
        temps.append(float(folder.name.split("_temp_")[1]))
        for name, store in (("cold.txt", cold), ("hot.txt", hot)):
            data = wrdata.read(folder / name)
            store.append([float(data[f"ic{k}"][0]) * 1e3 for k in range(CELLS)])
    temps, cold, hot = np.array(temps), np.array(cold), np.array(hot)
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for k in range(CELLS):
        if k != HOT:
            axis.plot(temps, hot[:, k], "o-", color="tab:blue", lw=1, label="cells 0 to 2, 4 to 7" if k == 0 else None)
    axis.plot(temps, hot[:, HOT], "s-", color="tab:red", label=f"cell {HOT}, 10 K hotter")
    axis.plot(temps, np.median(cold, axis=1), ":", color="grey", label="every cell, no offset")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("collector current (mA)")
    axis.legend(fontsize=8)
    title(axis, "hotcell", "tt", folders[0], tag, "cell currents")
    fig.tight_layout()
    fig.savefig(OUT / "hotcell_tt.png", dpi=90)
    plt.close(fig)


#------------------------------------------------------------------------------
# Wake-up from discharged supplies
#------------------------------------------------------------------------------
def wake_plot(run, tag):
    plt = pyplot()
    folder = run / "wake/tt"
    data = wrdata.read(folder / "wake_main.txt")
    t = data["time"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(t, data["vvio"], label="vddio")
    top.plot(t, data["vvcc"], label="vcc")
    top.plot(t, data["vdvdd"], "--", label="dvdd")
    top.plot(t, data["ven"], label="en")
    top.set_ylabel("V")
    top.legend(fontsize=8, ncol=4)
    title(top, "wake", "tt, 27 C", folder, tag, "start-up")
    bottom.plot(t, data["iarr"] * 1e3, label="array")
    bottom.plot(t, data["ipd"] * 1e3, label="pre-driver")
    bottom.set_ylabel("collector current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "wake_tt.png", dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--tag", default="signoff run", help="name of the run in the titles")
    parser.add_argument("--model", help="the model's sweep: columns pin_dbm pout_dbm (available input power)")
    parser.add_argument("--hotcell", type=Path, help="spec folder of the hotcell sweep")
    parser.add_argument("--hotcell-tag", default="hotcell sweep", help="name of that sweep in the title")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        model = read_model(args.model) if args.model else None
        gain_plot(args.run, args.tag)
        compression_plot(args.run, args.tag, model)
        wake_plot(args.run, args.tag)
        if args.hotcell:
            hotcell_plot(args.hotcell, args.hotcell_tag)
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
