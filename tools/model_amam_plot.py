#==============================================================================
# model_amam_plot.py    Transistors and model, Pout and gain against Pin
#==============================================================================
"""`make model-plot`: a model bench's run folder to docs/plots/model_amam_CORNER.png."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasureError, model_fit, rf, wrdata  # noqa: E402
from meas.model_run import F0, PLATEAUS, R  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(argv):
    if len(argv) != 3:
        print("usage: model_amam_plot.py RUN_FOLDER CORNER", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, corner = Path(argv[1]), argv[2]
    steps = rf.drive_steps(wrdata.read(folder / "tran.txt"), F0, R, currents=("ic",), rail=True,
                           plateau_count=PLATEAUS, vce=True)
    pin, pout = model_fit.read_sweep(folder / "model_sweep.txt")
    params = model_fit.read_params(folder / "params.txt")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    top.plot(steps["pavail_dbm"], steps["pout_dbm"], "o", label="transistors (extracted array)")
    top.plot(pin, pout, "-", label="model")
    top.set_ylabel("output power (dBm)")
    top.legend(fontsize=8)
    bottom.plot(steps["pavail_dbm"], steps["gain_db"], "o")
    bottom.plot(pin, pout - pin, "-")
    bottom.set_ylabel("transducer gain (dB)")
    bottom.set_xlabel("available input power (dBm)")
    top.set_title(f"Leybal at {corner}, {params['temp_c']:g} C, 2.45 GHz: model bench run", fontsize=10)
    figure.tight_layout()
    out = ROOT / "docs" / "plots" / f"model_amam_{corner}.png"
    figure.savefig(out, dpi=90)
    print(f"model-plot: {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError) as error:
        print(f"model-plot: {error}", file=sys.stderr)
        sys.exit(1)
