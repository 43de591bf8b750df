#==============================================================================
# rf_sp_post.py      S-parameter figures and stability factor
#==============================================================================
"""S-parameter figures of the rf_sp bench: `python3 -m meas.rf_sp_post [--f0 2.45e9]`.

Reads $SIGNOFF_DIR/sp.txt (wrdata of frequency, s_1_1, s_1_2, s_2_1, s_2_2 from an .sp analysis,
wr_singlescale and wr_vecnames set) and prints gain_db, s11_db, s22_db at f0 and mu_min, mu_f_ghz
over the sweep, which must reach fmin and fmax.
"""

import argparse

from . import rf, wrdata


def main():
    parser = argparse.ArgumentParser(prog="meas.rf_sp_post", description=__doc__.splitlines()[0])
    parser.add_argument("--f0", type=float, default=2.45e9, help="frequency of gain and match (Hz)")
    parser.add_argument("--fmin", type=float, default=10e6, help="the sweep must start at or below (Hz)")
    parser.add_argument("--fmax", type=float, default=20e9, help="the sweep must end at or above (Hz)")
    parser.add_argument("--file", default="sp.txt", help="file in $SIGNOFF_DIR")
    args = parser.parse_args()

    def measure():
        path = rf.run_folder() / args.file
        return rf.sp_figures(wrdata.read(path), args.f0, args.fmin, args.fmax, path=path)

    rf.post(parser.prog, measure)


if __name__ == "__main__":
    main()
