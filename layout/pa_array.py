#==============================================================================
# pa_array.py    Output array of Leybal drawn from the kit's PCells
#==============================================================================
"""Draw pa_array into build/pa_array.gds: `$PYTHON_EXE layout/pa_array.py [OUT]`."""

import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/pa_array.gds"

#------------------------------------------------------------------------------
# Floor plan in um
#------------------------------------------------------------------------------
PITCH = 72.0        # one cell's column, set by C_E
CELLS = 8
Y_DRV = (0.0, 6.0)  # drive line, TopMetal1
Y_CF = 10.0         # C_F
Y_RB = 48.0         # R_B
Y_RG = 51.5         # R_G
Y_BB = (52.13, 53.0)  # base node bb
Y_Q = 60.0          # the two npn13G2
DX_Q = 8.0          # each npn13G2's centre from the column's
Y_COL = (66.0, 76.0)  # collector bus, TopMetal2
Y_E = (79.5, 80.5)  # emitter strap, Metal2
Y_RE = 82.0         # R_E
L_RE = 8.71         # R_E length, 35 ohm
Y_CE = (96.0, 165.0)  # C_E pair
Y_FB = -70.0        # R_FB and C_FB, below the drive line

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pa_array")


METALS = {"Metal1": 8, "Metal2": 10, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def pcell(name, x, y, **params):
    # one PCell at a time, placed in um (DCellInstArray; CellInstArray would read dbu)
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def box(metal, x1, y1, x2, y2):
    top.shapes(ly.layer(METALS[metal], 0)).insert(db.DBox(x1, y1, x2, y2))


def port(metal, text, x1, y1, x2, y2):
    # pin shape and label on the metal, in the top cell
    top.shapes(ly.layer(METALS[metal], 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(METALS[metal], 25)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def stack(bottom, upper, x, y, **extra):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=upper, **extra)


#------------------------------------------------------------------------------
# Transistor pair
#------------------------------------------------------------------------------
def transistors(cx):
    """Two npn13G2 Nx 4; returns the x of each one's emitter riser."""
    risers = []
    for side in (-1, 1):
        ox = cx + side * DX_Q - 2.775  # PCell origin sits on its first emitter
        pcell("npn13G2", ox, Y_Q, Nx=4)
        xc = ox + 2.775
        box("Metal1", xc - 0.5, Y_BB[0], xc + 0.5, Y_Q - 1.02)             # base
        box("Metal1", xc - 0.865, Y_Q + 1.02, xc + 0.865, Y_COL[0] + 1.5)  # collector
        stack("Metal1", "TopMetal2", xc, Y_COL[0] + 1.05, vn_columns=4, vn_rows=4, vt1_columns=2, vt1_rows=2)
        risers.append(ox - 0.9 if side < 0 else ox + 5.55 + 0.9)
    return risers


def dummy(cx):
    """Two npn13G2 with every terminal on the substrate tap."""
    for side in (-1, 1):
        ox = cx + side * DX_Q - 2.775
        pcell("npn13G2", ox, Y_Q, Nx=4)
        box("Metal1", ox - 0.975, Y_Q - 1.26, ox - 0.6, Y_Q + 1.46)  # base to collector
        box("Metal2", ox - 3.0, Y_Q - 0.5, ox - 0.9, Y_Q + 0.5)      # emitter
        stack("Metal1", "Metal2", ox - 2.5, Y_Q)
        box("Metal1", ox - 2.85, Y_Q - 4.5, ox - 0.6, Y_Q - 1.02)
        box("Metal1", ox - 2.85, Y_Q - 4.5, ox - 2.15, Y_Q + 0.31)
    pcell("ptap1", cx - 1.0, Y_Q - 6.5, w="2u", l="2u")
    box("Metal1", cx - DX_Q - 5.625, Y_Q - 4.5, cx + DX_Q - 5.625 + 0.1, Y_Q - 3.8)  # both to the tap
    box("Metal1", cx - 0.8, Y_Q - 4.8, cx + 0.8, Y_Q - 4.0)


#------------------------------------------------------------------------------
# One cell's column
#------------------------------------------------------------------------------
def cell(k, cx):
    # C_F from the drive line, f down to Metal1
    pcell("cmim", cx - 18.0, Y_CF, w="36u", l="36u")
    box("TopMetal1", cx - 10.0, Y_DRV[0], cx + 10.0, Y_CF + 2.0)
    box("Metal5", cx - 1.0, Y_CF + 35.0, cx + 1.0, Y_RG - 2.0)
    stack("Metal1", "Metal5", cx, Y_RG - 2.1)

    # R_G and R_B into bb
    pcell("rppd", cx - 1.35, Y_RG, w="2.7u", l="0.5u")
    box("Metal1", cx - 0.35, Y_RG - 2.41, cx + 0.35, Y_RG - 0.13)
    pcell("rppd", cx - 12.0, Y_RB, w="1u", l="3.6u")
    box("Metal1", cx - 11.98, Y_RB + 3.63, cx - 11.02, Y_BB[1])
    box("Metal1", cx - DX_Q - 0.5, Y_BB[0], cx + DX_Q + 0.5, Y_BB[1])
    box("Metal1", cx - 11.98, Y_BB[0], cx - DX_Q + 0.5, Y_BB[1])
    port("Metal1", f"b{k}", cx - 11.98, Y_RB - 0.43, cx - 11.02, Y_RB - 0.13)

    # npn13G2 pair, emitters joined above the collector bus
    risers = transistors(cx)
    for x in risers:
        box("Metal2", x - 0.5, Y_Q - 0.5, x + 0.5, Y_E[1])
    box("Metal2", risers[0] - 0.5, Y_E[0], risers[1] + 0.5, Y_E[1])

    # R_E from e to g
    pcell("rsil", cx - 1.0, Y_RE, w="2u", l=f"{L_RE}u")
    box("Metal1", cx - 0.98, Y_E[0], cx + 0.98, Y_RE - 0.07)
    stack("Metal1", "Metal2", cx, Y_E[0] + 0.5)
    top_contact = Y_RE + L_RE + 0.07
    box("Metal1", cx - 0.98, top_contact, cx + 0.98, top_contact + 2.2)
    stack("Metal1", "Metal5", cx, top_contact + 1.5)
    port("Metal1", f"g{k}", cx - 0.98, top_contact, cx + 0.98, top_contact + 0.8)

    # C_E pair, top plates on e, bottom plates on g
    for y in Y_CE:
        pcell("cmim", cx - 32.9, y, w="65.8u", l="65.8u")
    box("Metal5", cx - 1.0, top_contact + 1.0, cx + 1.0, Y_CE[0] + 1.0)
    box("Metal5", cx - 20.0, Y_CE[0] + 64.0, cx + 20.0, Y_CE[1] + 1.0)
    box("TopMetal1", cx - 20.0, Y_CE[0] + 64.0, cx + 20.0, Y_CE[1] + 1.0)
    ex = cx - 6.0
    box("Metal2", ex - 0.6, Y_E[0], ex + 0.6, Y_E[1])
    stack("Metal2", "TopMetal1", ex, Y_E[0] + 0.5)
    box("TopMetal1", ex - 1.5, Y_E[0] - 0.3, ex + 1.5, Y_CE[0] + 1.5)


#------------------------------------------------------------------------------
# Array
#------------------------------------------------------------------------------
# Cells as translated copies, 0 to 7 from left to right about the centre, a dummy column at each end.
columns = [(k, (k - (CELLS - 1) / 2) * PITCH) for k in range(CELLS)]
for k, cx in columns:
    cell(k, cx)
ends = (CELLS + 1) / 2 * PITCH
for cx in (-ends, ends):
    dummy(cx)
port("Metal1", "gnd", -ends - 0.8, Y_Q - 6.3, -ends + 0.8, Y_Q - 4.7)

left, right = columns[0][1] - 20.0, columns[-1][1] + 20.0
box("TopMetal1", left, Y_DRV[0], right, Y_DRV[1])
box("TopMetal2", left, Y_COL[0], right, Y_COL[1])
port("TopMetal1", "drv", -3.0, Y_DRV[0], 3.0, Y_DRV[1])
port("TopMetal2", "col", -3.0, Y_COL[0], 3.0, Y_COL[1])

#------------------------------------------------------------------------------
# Feedback from the collector bus to the drive line, at the centre
#------------------------------------------------------------------------------
pcell("cmim", -26.75, Y_FB, w="53.5u", l="53.5u")
box("Metal5", -1.0, Y_FB + 53.0, 1.0, Y_DRV[1] - 1.0)          # C_FB bottom plate to drv
stack("Metal5", "TopMetal1", 0.0, Y_DRV[0] + 2.5)
pcell("rppd", -1.0, Y_FB - 12.0, w="2u", l="3.6u")
box("Metal1", -0.98, Y_FB - 8.37, 0.98, Y_FB - 5.0)            # fbx end
stack("Metal1", "TopMetal1", 0.0, Y_FB - 5.5)
box("TopMetal1", -1.5, Y_FB - 6.5, 1.5, Y_FB + 2.0)
box("Metal1", -0.98, Y_FB - 15.5, 0.98, Y_FB - 12.13)          # col end
stack("Metal1", "TopMetal2", 0.0, Y_FB - 14.5, vn_columns=4, vn_rows=4, vt1_columns=2, vt1_rows=2)
box("TopMetal2", -1.0, Y_FB - 15.5, 1.0, Y_COL[1])

ly.write(OUT)
print(f"pa_array: {OUT}")
