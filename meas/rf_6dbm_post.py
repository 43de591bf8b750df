#==============================================================================
# rf_6dbm_post.py    Compression figures at 6 dBm output
#==============================================================================
"""Compression at 6 dBm output of the rf_6dbm bench: `python3 -m meas.rf_6dbm_post [--f0 2.45e9] [--r 50]`.

Reads $SIGNOFF_DIR/tran.txt (uniform time from linearize; v(amp), v(src), v(rfout), ib0..ib7) and
prints gain_drop_db and ib_min_ua at Pout = 6 dBm, and pout_max_dbm. With --settled, the two
plateaus around 6 dBm must have settled (meas.rf.check_settled).
"""

import argparse

from . import rf, wrdata


def main():
    parser = argparse.ArgumentParser(prog="meas.rf_6dbm_post", description=__doc__.splitlines()[0])
    parser.add_argument("--f0", type=float, default=2.45e9, help="drive frequency (Hz)")
    parser.add_argument("--r", type=float, default=50.0, help="source and load resistance (ohm)")
    parser.add_argument("--pout", type=float, default=6.0, help="output power of the figures (dBm)")
    parser.add_argument("--plateaus", type=int, default=None, help="number of drive plateaus expected")
    parser.add_argument("--file", default="tran.txt", help="file in $SIGNOFF_DIR")
    parser.add_argument("--settled", action="store_true",
                        help="fail where a plateau around the figures' output power has not settled")
    args = parser.parse_args()

    def measure():
        path = rf.run_folder() / args.file
        steps = rf.drive_steps(wrdata.read(path), args.f0, args.r, currents=("ib",),
                               plateau_count=args.plateaus, path=path)
        return rf.at_6dbm(steps, args.pout, args.settled)

    rf.post(parser.prog, measure)


if __name__ == "__main__":
    main()
