#==============================================================================
# twotone_post.py    OIP3 from a two-tone transient
#==============================================================================
"""OIP3 of the twotone bench: `python3 -m meas.twotone_post [--f1 2.44e9 --f2 2.46e9 --window 50e-9] [--r 50]`.

Reads $SIGNOFF_DIR/tt.txt (uniform time from linearize; v(rfout)) and prints oip3_dbm from the
weaker tone and the stronger IM3 product over the last `window` seconds, p_tone_dbm and p_im3_dbm.
"""

import argparse

from . import rf, wrdata


def main():
    parser = argparse.ArgumentParser(prog="meas.twotone_post", description=__doc__.splitlines()[0])
    parser.add_argument("--f1", type=float, default=2.44e9, help="lower tone (Hz)")
    parser.add_argument("--f2", type=float, default=2.46e9, help="upper tone (Hz)")
    parser.add_argument("--window", type=float, default=50e-9,
                        help="last seconds measured; whole cycles of f1, f2, 2f1-f2, 2f2-f1")
    parser.add_argument("--r", type=float, default=50.0, help="load resistance (ohm)")
    parser.add_argument("--file", default="tt.txt", help="file in $SIGNOFF_DIR")
    args = parser.parse_args()

    def measure():
        path = rf.run_folder() / args.file
        return rf.two_tone(wrdata.read(path), args.f1, args.f2, args.window, args.r, path=path)

    rf.post(parser.prog, measure)


if __name__ == "__main__":
    main()
