#==============================================================================
# plots.py    Main curves of the datasheet from a sign-off run
#==============================================================================
"""Draw the datasheet's main curves from a sign-off run's files: `python3 tools/plots.py RUNDIR`.

RUNDIR is a run folder of `signoff run signoff/leybal.toml` (build/signoff/leybal/spec). Writes
docs/plots/gain_tt.png (transducer gain and mu against frequency, rf_sp at tt) and
docs/plots/amam_tt.png (gain against output power, rf_p1db at tt). The PNGs are generated files:
each says in its title which bench, corner and netlist made it.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import rf, wrdata  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "docs/plots"


def gain_plot(run):
    data = wrdata.read(run / "rf_sp/tt/sp.txt")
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
    top.set_title("rf_sp, tt, extracted array (signoff run): S-parameters and mu", fontsize=9)
    bottom.plot(f / 1e9, mu)
    bottom.axhline(1, color="red", lw=0.5)
    bottom.set_ylim(0.9, 2)
    bottom.set_xscale("log")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("mu")
    fig.tight_layout()
    fig.savefig(OUT / "gain_tt.png", dpi=90)


def amam_plot(run):
    steps = rf.drive_steps(wrdata.read(run / "rf_p1db/tt/tran.txt"), 2.45e9, 50.0, currents=("ic",), rail=True)
    pout = steps["pout_dbm"]
    gain = steps["gain_db"]
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(pout, gain, "o-")
    axis.axhline(gain[0] - 1, color="red", lw=0.5)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title("rf_p1db, tt, extracted array (signoff run): gain against output power", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "amam_tt.png", dpi=90)


def main():
    run = Path(sys.argv[1])
    OUT.mkdir(parents=True, exist_ok=True)
    gain_plot(run)
    amam_plot(run)


if __name__ == "__main__":
    main()
