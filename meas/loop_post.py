#==============================================================================
# loop_post.py    Phase margin of the loop bench's two .ac runs
#==============================================================================
"""`python3 -m meas.loop_post`: reads loop_v.txt and loop_i.txt in $SIGNOFF_DIR, prints pm_deg
and ugb_mhz."""

import argparse

from . import loop, rf, wrdata


def main():
    parser = argparse.ArgumentParser(prog="meas.loop_post", description=__doc__.splitlines()[0])
    parser.add_argument("--voltage", default="loop_v.txt", help="voltage injection run")
    parser.add_argument("--current", default="loop_i.txt", help="current injection run")
    args = parser.parse_args()

    def measure():
        folder = rf.run_folder()
        path_v, path_i = folder / args.voltage, folder / args.current
        return loop.loop_figures(wrdata.read(path_v), wrdata.read(path_i), path_v, path_i)

    rf.post(parser.prog, measure)


if __name__ == "__main__":
    main()
