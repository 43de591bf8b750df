#==============================================================================
# cells_post.py      Hotcell, nodeset and mismatch figures
#==============================================================================
"""Cell currents of the hotcell, nodeset and mismatch benches: `python3 -m meas.cells_post MODE`.

hotcell [--hot 3] [--dtemp 10]: cold.txt and hot.txt (ic0..ic7, vbe<hot>) -> ic_dev_pct,
  vbe_shift_mv_per_k.  nodeset: cold.txt and hot.txt (ic0..ic7) -> iq_delta_pct.
mismatch: op.txt (ic0..ic7) -> ic_sigma_pct, ic_mean_ma. Files in $SIGNOFF_DIR, each from wrdata
after an op with wr_singlescale and wr_vecnames set.
"""

import argparse

from . import cells, rf, wrdata


def main():
    parser = argparse.ArgumentParser(prog="meas.cells_post", description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["hotcell", "nodeset", "mismatch"])
    parser.add_argument("--hot", type=int, default=3, help="hotcell: the cell run hotter")
    parser.add_argument("--dtemp", type=float, default=10.0, help="hotcell: its offset (K)")
    args = parser.parse_args()

    def load(name):
        path = rf.run_folder() / name
        return wrdata.read(path), path

    def measure():
        if args.mode == "mismatch":
            columns, path = load("op.txt")
            return cells.mismatch(cells.cell_currents(columns, path))
        (cold, cold_path), (hot, hot_path) = load("cold.txt"), load("hot.txt")
        ic_cold, ic_hot = cells.cell_currents(cold, cold_path), cells.cell_currents(hot, hot_path)
        if args.mode == "nodeset":
            return cells.nodeset_delta(ic_cold, ic_hot)
        vbe = f"vbe{args.hot}"
        return cells.hot_cell(ic_cold, ic_hot, args.hot, cells.op_value(cold, vbe, cold_path),
                              cells.op_value(hot, vbe, hot_path), args.dtemp)

    rf.post(f"{parser.prog} {args.mode}", measure)


if __name__ == "__main__":
    main()
