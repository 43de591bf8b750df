#==============================================================================
# rf_p1db_post.py    Figures of the rf_p1db bench
#==============================================================================
"""1 dB compression point of the rf_p1db bench: `python3 -m meas.rf_p1db_post [--f0 2.45e9] [--r 50]`.

Reads $SIGNOFF_DIR/tran.txt (uniform time from linearize; v(amp), v(src), v(rfout), v(vcc),
ic0..ic7, vce0..vce7) and prints p1db_dbm, gain_ss_db, eff_pct (collector efficiency at P1dB)
and vce_peak_v (the highest collector-emitter voltage of any cell at P1dB). With --settled, the
two plateaus around P1dB must have settled (meas.rf.check_settled).
"""

import argparse

from . import rf, wrdata


def main():
    parser = argparse.ArgumentParser(prog="meas.rf_p1db_post", description=__doc__.splitlines()[0])
    parser.add_argument("--f0", type=float, default=2.45e9, help="drive frequency (Hz)")
    parser.add_argument("--r", type=float, default=50.0, help="source and load resistance (ohm)")
    parser.add_argument("--plateaus", type=int, default=None, help="number of drive plateaus expected")
    parser.add_argument("--file", default="tran.txt", help="file in $SIGNOFF_DIR")
    parser.add_argument("--settled", action="store_true",
                        help="fail where a plateau around P1dB has not settled")
    args = parser.parse_args()

    def measure():
        path = rf.run_folder() / args.file
        steps = rf.drive_steps(wrdata.read(path), args.f0, args.r, currents=("ic",), rail=True,
                               plateau_count=args.plateaus, path=path, vce=True)
        return rf.at_p1db(steps, args.settled)

    rf.post(parser.prog, measure)


if __name__ == "__main__":
    main()
