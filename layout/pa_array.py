#==============================================================================
# pa_array.py    Output array of Leybal drawn from the kit's PCells
#==============================================================================
"""Draw pa_array into build/pa_array.gds: `$PYTHON_EXE layout/pa_array.py [OUT]`.

Also writes OUT with .paths.json for its suffix: the via counts and wire widths of one half's paths,
read by tools/path_table.py, and prints the counts and the array's size."""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/pa_array.gds"
PATHS = OUT[:-4] + ".paths.json" if OUT.endswith(".gds") else OUT + ".paths.json"

#------------------------------------------------------------------------------
# Floor plan in um
#------------------------------------------------------------------------------
# Two rows of eight half-columns about the collector bus on y = 0. Row A (y > 0) holds half a
# of cells 0 to 7 from left to right; row B is row A turned by 180 degrees about the origin and
# holds the b halves, so each cell's two halves sit at points mirrored through the centre.
PITCH = 70.0                  # half-column pitch, set by C_E and its plate margins
FBW = 44.0                    # feedback column at the centre of each row
COL_Y = 9.0                   # collector bus, TopMetal2, from -COL_Y to COL_Y
TRACK0, TRACK_PITCH = -3.15, 0.9  # b0 to b7 tracks, Metal3, under the collector bus
TRACK_W = 0.5
RAIL_Y = (3.9, 4.6)           # substrate-tie rail, Metal1, in each row
# TopMetal2 keeps 5 um from the buses and the plane's bands, which are all wider than 5 um and run
# for more than 50 um (SG13G2 Layout Rules, section 5.25, TM2.bR)
SHIELD_Y = (14.0, 16.0)       # ground shield, TopMetal2, between the collector and drive buses
DRV_Y = (21.0, 33.0)          # drive bus, TopMetal2, in each row
TRUNK_X = 8.3                 # drive trunk, TopMetal1, from -TRUNK_X to TRUNK_X, joining the rows
GND_Y = 38.0                  # ground plane, TopMetal2, from here to the edge of each row
EDGE_Y = 126.0                # outer edge of each row
# the ground plane in bands, none wider than the kit's 30 um without slits (it allows none on MIM)
GND_BANDS = ((GND_Y, 55.5), (60.5, 77.5), (82.5, 99.5), (104.5, EDGE_Y))
FB_PLANE_Y = 82.0             # where the plane begins over the feedback column, above C_FB

XQ = 37.5                     # npn13G2 origin (first emitter) in a half-column
YQ = 14.0                     # and its row, mirrored so the collector bar faces the collector bus
X_CF, Y_CF, W_CF = 0.8, 14.0, 25.5    # C_F
X_RB, Y_RB, L_RB = 27.0, 10.7, 7.47   # R_B, rppd w 1
X_RG, Y_RG, L_RG = 29.5, 17.67, 0.5   # R_G, rppd w 1.35
X_RE, Y_RE, L_RE = 48.5, 15.0, 20.71  # R_E
W_RE = 2.2                    # its width: 0.93 mA/um in its contacts at a half's 2.0 mA
X_CE, Y_CE, W_CE = 2.0, 41.5, 65.8    # C_E
W_CFB = 37.83                 # each half of C_FB, 2.15 pF
L_RFB = 3.6                   # each half of R_FB, rppd w 1, 1 kohm

X_END = 4 * PITCH + FBW / 2           # end of the live columns, 302
X_DUMMY = X_END + 6.0                 # dummy npn13G2 origin at each row end
GND_X = (X_END + 24.0, X_END + 68.0)  # ground verticals at both ends, TopMetal1 and TopMetal2
RING_X = (X_END + 62.0, X_END + 65.0)  # substrate-tie ring, Metal1, its sides
RING_Y = (EDGE_Y - 3.0, EDGE_Y)       # and its top and bottom

CELLS = 8

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pa_array")

LAYERS = {"Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
IDENT = db.DCplxTrans()
TURN = db.DCplxTrans(1, 180, False, 0, 0)
_variants = {}


def pcell(frame, name, x, y, mirror=False, **params):
    # one PCell variant a size, placed in um through the row's frame
    key = (name, tuple(sorted(params.items())))
    if key not in _variants:
        _variants[key] = ly.create_cell(name, "SG13_dev", params).cell_index()
    top.insert(db.DCellInstArray(_variants[key], frame * db.DCplxTrans(1, 0, mirror, x, y)))


def box(frame, layer, x1, y1, x2, y2):
    top.shapes(ly.layer(LAYERS[layer], 0)).insert(db.DBox(x1, y1, x2, y2).transformed(frame))


def label(frame, layer, text, x, y):
    # a net's name, text only: the extraction keeps the schematic's names for the benches' probes
    top.shapes(ly.layer(LAYERS[layer], 25)).insert(db.DText(text, db.DTrans(frame * db.DPoint(x, y))))


def port(layer, text, x1, y1, x2, y2):
    # pin shape and label on the metal, in the top cell
    top.shapes(ly.layer(LAYERS[layer], 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(LAYERS[layer], 25)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def stack(frame, bottom, upper, x, y, vn=(2, 2), vt1=(1, 1), vt2=(1, 1)):
    pcell(frame, "via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=vn[0], vn_rows=vn[1],
          vt1_columns=vt1[0], vt1_rows=vt1[1], vt2_columns=vt2[0], vt2_rows=vt2[1])


def span(n, size, pitch):
    # length of an array of n cuts
    return n * size + (n - 1) * (pitch - size)


#------------------------------------------------------------------------------
# Via arrays, columns by rows: Via1 to Via4 0.19 um at 0.48 um across and 0.41 um up, TopVia1
# 0.42 um at 0.84 um, TopVia2 0.9 um at 1.96 um
#------------------------------------------------------------------------------
V_COL = (15, 6)      # collector riser, the bar's full 7.4 um
T1_COL, T2_COL = (8, 3), (3, 2)
V_EM = (14, 14)      # emitter strap up to Metal5, over the device
T1_EM = (7, 7)       # and on to TopMetal1, C_E's top plate
V_RE = (11, 9)       # R_E's emitter end, Via1
RE_VIAS_X = 49.6     # and its centre in the half-column
V_REG = (23, 7)      # R_E's ground end, up to the ground plane
T1_REG, T2_REG = (13, 3), (5, 2)
T1_CE = (77, 4)      # C_E's bottom plate to the ground rail, the plate's width
T2_CE = (32, 3)      # ground rail to the ground plane
T2_CF = (11, 6)      # drive bus to C_F's top plate, the plate's width
V_CF = (10, 10)      # C_F's bottom plate down to R_G
T2_DRV = (11, 6)     # drive island to each row's drive bus
RING_CONTS = 18      # contacts on each side of every npn13G2's tie ring


#------------------------------------------------------------------------------
# One npn13G2 with its tie ring contacted and strapped to the row's rail
#------------------------------------------------------------------------------
def hbt(frame, xq):
    pcell(frame, "npn13G2", xq, YQ, mirror=True, Nx=4)
    for x1 in (xq - 3.15, xq + 8.2):                  # the ring's two sides, 0.5 um of p+ Activ
        for i in range(RING_CONTS):
            y = YQ - 3.58 + 0.17 + i * 0.36
            box(frame, "Cont", x1 + 0.17, y, x1 + 0.33, y + 0.16)
        box(frame, "Metal1", x1, RAIL_Y[0], x1 + 0.5, YQ + 3.13)  # down to the rail


def dummy(frame, xq):
    """An npn13G2 with collector, base and emitter on its own tie ring."""
    hbt(frame, xq)
    box(frame, "Metal1", xq - 2.65, YQ - 1.46, xq - 0.6, YQ - 1.02)   # collector bar to the ring
    box(frame, "Metal1", xq - 2.65, YQ + 1.02, xq - 0.7, YQ + 1.26)   # base bar to the ring
    box(frame, "Metal2", xq - 3.2, YQ - 0.77, xq - 0.5, YQ + 0.785)   # emitter strap to the ring
    stack(frame, "Metal1", "Metal2", xq - 2.9, YQ, vn=(1, 3))


#------------------------------------------------------------------------------
# One half-cell: npn13G2, R_E and C_E, R_B, C_F and R_G
#------------------------------------------------------------------------------
def half(frame, name):
    hbt(frame, XQ)
    label(frame, "Metal2", f"e{name}", 48.0, 11.5)
    label(frame, "Metal1", f"bb{name}", 35.5, 18.8)
    label(frame, "Metal1", f"f{name}", 30.1, 16.8)
    xe = XQ + 2.775                                    # centre of the emitter strap

    # collector riser over the bar's full width, into the collector bus
    box(frame, "Metal1", XQ - 0.925, 5.6, XQ + 6.475, YQ - 1.02)
    stack(frame, "Metal1", "TopMetal2", xe, 6.9, vn=V_COL, vt1=T1_COL, vt2=T2_COL)

    # emitter strap widened over the collector bar's end and the base, and out to R_E; a stack up
    # to C_E's top plate
    box(frame, "Metal2", XQ - 0.925, YQ - 0.77, XQ + 6.475, 22.0)
    box(frame, "Metal2", XQ - 0.925, 11.0, 52.6, 17.0)
    stack(frame, "Metal2", "TopMetal1", xe, 18.0, vn=V_EM, vt1=T1_EM)
    box(frame, "TopMetal1", 36.0, 15.0, 45.0, Y_CE + 3.0)

    # R_E, its ends on pads wide enough for the via arrays
    pcell(frame, "rsil", X_RE, Y_RE, w=f"{W_RE}u", l=f"{L_RE}u")
    box(frame, "Metal1", 46.6, 11.0, 52.6, Y_RE - 0.07)
    stack(frame, "Metal1", "Metal2", RE_VIAS_X, 12.97, vn=V_RE)
    box(frame, "Metal1", 46.6, Y_RE + L_RE + 0.07, 58.5, 40.0)
    stack(frame, "Metal1", "TopMetal2", 52.4, 37.93, vn=V_REG, vt1=T1_REG, vt2=T2_REG)
    box(frame, "Metal5", 46.6, 36.0, 58.5, Y_CE)                      # and into C_E's bottom plate

    # C_E: top plate on the emitter, bottom plate to the ground rail across its whole width
    pcell(frame, "cmim", X_CE, Y_CE, w=f"{W_CE}u", l=f"{W_CE}u")
    y_out = Y_CE + W_CE
    box(frame, "Metal5", X_CE - 0.6, y_out, X_CE + W_CE + 0.6, y_out + 5.7)
    stack(frame, "Metal5", "TopMetal1", X_CE + W_CE / 2, y_out + 3.4, vt1=T1_CE)
    stack(frame, "TopMetal1", "TopMetal2", X_CE + W_CE / 2, y_out + 8.2, vt2=T2_CE)

    # base: the bar out over the ring to bb, where R_B and R_G meet
    box(frame, "Metal1", XQ - 0.5, YQ + 1.02, XQ + 6.0, 19.3)
    box(frame, "Metal1", X_RB + 0.02, 18.3, XQ + 6.0, 19.3)
    pcell(frame, "rppd", X_RB, Y_RB, w="1u", l=f"{L_RB}u")
    box(frame, "Metal1", X_RB + 0.02, 9.5, X_RB + 0.98, Y_RB - 0.13)
    stack(frame, "Metal1", "Metal2", X_RB + 0.5, 9.9, vn=(1, 1))
    pcell(frame, "rppd", X_RG, Y_RG, w="1.35u", l=f"{L_RG}u")

    # C_F: top plate on the drive bus, bottom plate down to R_G
    pcell(frame, "cmim", X_CF, Y_CF, w=f"{W_CF}u", l=f"{W_CF}u")
    stack(frame, "TopMetal1", "TopMetal2", X_CF + W_CF / 2, sum(DRV_Y) / 2, vt2=T2_CF)
    box(frame, "Metal5", X_CF + W_CF, 12.4, 33.8, 17.2)
    stack(frame, "Metal1", "Metal5", 31.4, 14.8, vn=V_CF)
    box(frame, "Metal1", X_RG + 0.02, 16.5, X_RG + 1.33, Y_RG - 0.13)


#------------------------------------------------------------------------------
# Feedback half at the centre of a row: R_FB from the collector bus, C_FB to the drive bus
#------------------------------------------------------------------------------
def feedback(frame, h):
    x = 11.0
    label(frame, "TopMetal1", f"fbx{h}", x + 1.0, 30.0)
    pcell(frame, "rppd", x, 10.9, w="1u", l=f"{L_RFB}u")
    box(frame, "Metal1", x + 0.02, 5.6, x + 0.98, 10.9 - 0.13)
    stack(frame, "Metal1", "TopMetal2", x + 0.5, 6.9, vn=(2, 6), vt1=(2, 3), vt2=(1, 2))
    y_top = 10.9 + L_RFB
    box(frame, "Metal1", x + 0.02, y_top + 0.13, x + 0.98, 17.6)
    stack(frame, "Metal1", "TopMetal1", x + 0.5, 16.5, vn=(2, 4), vt1=(2, 2))
    box(frame, "TopMetal1", x - 1.0, 15.45, x + 3.0, 43.0)             # fbx to C_FB's top plate

    pcell(frame, "cmim", -W_CFB / 2, 41.0, w=f"{W_CFB}u", l=f"{W_CFB}u")
    box(frame, "Metal5", -W_CFB / 2 - 0.6, 19.0, -4.0, 41.0)         # bottom plate to the drive bus
    stack(frame, "Metal5", "TopMetal1", -11.5, 27.0, vt1=(14, 10))
    box(frame, "TopMetal1", -18.6, DRV_Y[0] + 0.5, TRUNK_X, DRV_Y[1] - 0.5)  # drive island, on the trunk
    stack(frame, "TopMetal1", "TopMetal2", -5.35, sum(DRV_Y) / 2, vt2=T2_DRV)


#------------------------------------------------------------------------------
# Row A; row B is its image turned about the origin
#------------------------------------------------------------------------------
def x_column(c):
    return -X_END + c * PITCH if c < CELLS // 2 else FBW / 2 + (c - CELLS // 2) * PITCH


def row(frame, h):
    for c in range(CELLS):
        half(frame * db.DCplxTrans(1, 0, False, x_column(c), 0), f"{c}{h}")
    feedback(frame, h)
    for xq in (-X_END - 16.0, X_DUMMY):
        dummy(frame, xq)

    # buses along the row
    box(frame, "TopMetal2", -X_END, 0.0, X_END, COL_Y)
    box(frame, "TopMetal2", -X_END, DRV_Y[0], X_END, DRV_Y[1])
    box(frame, "TopMetal2", -GND_X[1], SHIELD_Y[0], GND_X[1], SHIELD_Y[1])
    # ground plane in its bands, bridged between C_Es, at the row's ends and over the feedback column
    for y1, y2 in GND_BANDS:
        if y1 < FB_PLANE_Y:
            for x1, x2 in ((-GND_X[1], -FBW / 2), (FBW / 2, GND_X[1])):
                box(frame, "TopMetal2", x1, y1, x2, y2)
        else:
            box(frame, "TopMetal2", -GND_X[1], y1, GND_X[1], y2)
    for (_, y1), (y2, _) in zip(GND_BANDS, GND_BANDS[1:]):
        bridges = [x_column(c) + PITCH - 1.5 for c in range(CELLS)] + [-X_END - 10.0, X_DUMMY + 10.0]
        if y1 > FB_PLANE_Y:
            bridges.append(0.0)
        for x in bridges:
            box(frame, "TopMetal2", x - 1.5, y1, x + 1.5, y2)
    box(frame, "TopMetal1", -GND_X[1], Y_CE + W_CE + 1.64 + 0.02, GND_X[1], EDGE_Y)
    box(frame, "Metal1", -RING_X[1], RAIL_Y[0], RING_X[1], RAIL_Y[1])

    # substrate-tie ring along the row's edge, with taps, and up to the ground plane
    box(frame, "Metal1", -RING_X[1], RING_Y[0], RING_X[1], RING_Y[1])
    for c in range(CELLS):
        x = x_column(c)
        pcell(frame, "ptap1", x + 5.0, RING_Y[0] + 0.5, w="2u", l="2u")
        stack(frame, "Metal1", "TopMetal2", x + 20.0, RING_Y[0] + 1.5, vn=(4, 4), vt1=(2, 2))


for frame, h in ((IDENT, "a"), (TURN, "b")):
    row(frame, h)

# ground verticals at both ends, joining the rows' ground planes, with the ring's sides beneath
for sign in (-1, 1):
    x1, x2 = sorted((sign * GND_X[0], sign * GND_X[1]))
    t1, t2 = sorted((sign * (GND_X[1] - 28.0), sign * GND_X[1]))
    box(IDENT, "TopMetal1", t1, -EDGE_Y, t2, EDGE_Y)
    # two TopMetal2 strips, 14.5 and 26.5 um, bridged every 22 um
    g1, g2 = sorted((sign * (GND_X[0] + 14.5), sign * (GND_X[0] + 17.5)))
    box(IDENT, "TopMetal2", x1, -EDGE_Y, g1, EDGE_Y)
    box(IDENT, "TopMetal2", g2, -EDGE_Y, x2, EDGE_Y)
    for i in range(-5, 6):
        box(IDENT, "TopMetal2", g1, i * 22.0 - 1.5, g2, i * 22.0 + 1.5)
    r1, r2 = sorted((sign * RING_X[0], sign * RING_X[1]))
    box(IDENT, "Metal1", r1, -EDGE_Y, r2, EDGE_Y)
    for i in range(-3, 4):
        y = i * 30.0
        pcell(IDENT, "ptap1", (r1 + r2) / 2 - 1.0, y + 4.0, w="2u", l="2u")
        stack(IDENT, "Metal1", "TopMetal2", (r1 + r2) / 2, y + 12.0, vn=(4, 4), vt1=(2, 2))

# drive trunk joining the two rows' drive buses under the collector bus
box(IDENT, "TopMetal1", -TRUNK_X, -DRV_Y[0] - 0.5, TRUNK_X, DRV_Y[0] + 0.5)

# b0 to b7: each cell's two R_B joined by its own track under the collector bus
for k in range(CELLS):
    xa = x_column(k) + X_RB + 0.5
    t = TRACK0 + k * TRACK_PITCH
    box(IDENT, "Metal3", -abs(xa) - 0.25, t - TRACK_W / 2, abs(xa) + 0.25, t + TRACK_W / 2)
    box(IDENT, "Metal2", xa - 0.2, t - 0.25, xa + 0.2, 10.05)
    box(IDENT, "Metal2", -xa - 0.2, -10.05, -xa + 0.2, t + 0.25)
    stack(IDENT, "Metal2", "Metal3", xa, t, vn=(1, 1))
    stack(IDENT, "Metal2", "Metal3", -xa, t, vn=(1, 1))
    port("Metal3", f"b{k}", -0.5, t - TRACK_W / 2, 0.5, t + TRACK_W / 2)

port("TopMetal2", "col", -3.0, -COL_Y, 3.0, COL_Y)
port("TopMetal2", "drv", -3.0, DRV_Y[0], 3.0, DRV_Y[1])
port("TopMetal2", "gnd", -10.0, EDGE_Y - 10.0, 10.0, EDGE_Y)

ly.write(OUT)


#------------------------------------------------------------------------------
# One half's paths, from the via arrays and wire widths drawn above
#------------------------------------------------------------------------------
def n(array):
    return array[0] * array[1]


def wire(part, layer, length, width, halves=1):
    return {"part": part, "layer": layer, "length_um": round(length, 3), "width_um": round(width, 3), "halves": halves}


def vias(part, layer, count, halves=1):
    return {"part": part, "layer": layer, "count": count, "halves": halves}


def stack_vias(part, array, layers, halves=1):
    return [vias(f"{part}, {layer}", layer, n(array), halves) for layer in layers]


# Currents of a half, from the cell currents of rf_p1db in `signoff run signoff/leybal.toml` on this
# drawing: 2.0 mA at DC, the largest average over the drive sweep (1.99 mA, fast_hot, 85 C; 1.91 mA
# quiescent), and 4.4 mA at the RF peak, the largest instant (4.33 mA, fast_hot, -20 C). C_E and
# C_F carry no DC; C_F's RF current is bounded by the drive's 1.2 V peak across R_G alone. R_E
# carries the DC and what C_E leaves it of the RF: the 2.4 mA of RF amplitude across C_E's
# 10 ohm at 2.45 GHz, over R_E's 69 ohm, is 0.35 mA, so 2.4 mA at its peak (a hand estimate).
DC, RF_PEAK, RF_FEED, RF_RE = 2.0, 4.4, 1.2 / 0.147, 2.4
PCELL_VIA1 = 32                      # the npn13G2 PCell's Via1 from its emitter fingers to its strap
PLANE_W = sum(y2 - y1 for y1, y2 in GND_BANDS)                      # the ground plane's bands, TopMetal2
PLANE_FB = sum(y2 - y1 for y1, y2 in GND_BANDS if y1 > FB_PLANE_Y)  # and over the feedback column
VERT_W = GND_X[1] - GND_X[0] - 3.0                                    # each ground vertical's two strips
VERT_L = 2 * (GND_Y + PLANE_W / 2)   # from one row's plane to the other's, centre to centre
ce_bottom = [wire("C_E bottom plate", "Metal5", W_CE, W_CE),
             vias("bottom plate to the ground rail", "TopVia1", n(T1_CE)),
             wire("ground rail", "TopMetal1", 4.8, span(T1_CE[0], 0.42, 0.84)),
             vias("ground rail to the ground plane", "TopVia2", n(T2_CE))]
paths = [
    {"name": "C_E branch", "limit_ohm": 1.0, "currents_ma": {"dc": 0, "rf_peak": RF_PEAK}, "segments": [
        vias("emitter fingers to strap, in the PCell", "Via1", PCELL_VIA1),
        wire("emitter strap to its stack", "Metal2", 18.0 - YQ, 7.4),
        *stack_vias("emitter stack", V_EM, ("Via2", "Via3", "Via4")),
        vias("emitter stack, TopVia1", "TopVia1", n(T1_EM)),
        wire("emitter strap up to C_E", "TopMetal1", Y_CE - 18.0, 9.0),
        *ce_bottom]},
    {"name": "emitter DC path", "limit_ohm": 1.0, "currents_ma": {"dc": DC, "rf_peak": RF_RE}, "segments": [
        vias("emitter fingers to strap, in the PCell", "Via1", PCELL_VIA1),
        wire("emitter strap to R_E", "Metal2", RE_VIAS_X - span(V_RE[0], 0.19, 0.48) / 2 - (XQ + 2.775), 6.0),
        vias("R_E emitter end", "Via1", n(V_RE)),
        wire("R_E emitter-end contact, in the PCell", "Metal1", 0.26, W_RE - 0.04),
        wire("R_E ground-end contact, in the PCell", "Metal1", 0.26, W_RE - 0.04),
        wire("R_E ground-end pad to its stack", "Metal1", 52.4 - 49.5, 40.0 - Y_RE - L_RE - 0.07),
        *stack_vias("R_E ground end", V_REG, ("Via1", "Via2", "Via3", "Via4")),
        vias("R_E ground end, TopVia1", "TopVia1", n(T1_REG)),
        vias("R_E ground end, TopVia2", "TopVia2", n(T2_REG))]},
    {"name": "RF feed", "limit_ohm": 2.0, "currents_ma": {"dc": 0, "rf_peak": RF_FEED}, "segments": [
        vias("drive bus to row A's island", "TopVia2", n(T2_DRV), 8),
        wire("drive trunk to row B", "TopMetal1", 2 * DRV_Y[0] + 1.0, 2 * TRUNK_X, 8),
        vias("row B's island to its drive bus", "TopVia2", n(T2_DRV), 8),
        wire("drive bus to the first half", "TopMetal2", FBW / 2 + X_CF + W_CF / 2, DRV_Y[1] - DRV_Y[0], 4),
        *[wire(f"drive bus, half {k + 2} from the centre", "TopMetal2", PITCH, DRV_Y[1] - DRV_Y[0], 3 - k) for k in range(3)],
        vias("drive bus to C_F's top plate", "TopVia2", n(T2_CF)),
        wire("C_F bottom plate", "Metal5", W_CF / 2, W_CF),
        wire("C_F bottom plate to its stack", "Metal5", 31.4 - X_CF - W_CF, 4.8),
        *stack_vias("C_F stack", V_CF, ("Via4", "Via3", "Via2", "Via1")),
        wire("stack to R_G", "Metal1", 1.0, 1.31)]},
    {"name": "collector riser", "limit_ohm": None, "segments": [
        wire("collector bar to its stack", "Metal1", YQ - 1.02 - 8.2, 7.4),
        *stack_vias("collector stack", V_COL, ("Via1", "Via2", "Via3", "Via4")),
        vias("collector stack, TopVia1", "TopVia1", n(T1_COL)),
        vias("collector stack, TopVia2", "TopVia2", n(T2_COL))]},
    # the half of row B next to the centre, whose current goes round an end to the gnd port
    {"name": "ground bus, the farthest half to the gnd port", "limit_ohm": None, "segments": [
        *[wire(f"row B's ground plane, half {k + 1} to {k + 2} from the centre", "TopMetal2", PITCH, PLANE_W, k + 1)
          for k in range(3)],
        wire("row B's ground plane to the end", "TopMetal2", GND_X[0] + VERT_W / 2 - X_END + PITCH / 2, PLANE_W, 4),
        wire("ground vertical, row B to row A", "TopMetal2", VERT_L, VERT_W, 4),
        wire("row A's ground plane, the end to its last half", "TopMetal2", GND_X[0] + VERT_W / 2 - X_END + PITCH / 2,
             PLANE_W, 4),
        *[wire(f"row A's ground plane, half {4 - k} to {3 - k} from the centre", "TopMetal2", PITCH, PLANE_W, 5 + k)
          for k in range(3)],
        wire("row A's ground plane to the feedback column", "TopMetal2", PITCH / 2, PLANE_W, 8),
        wire("ground plane over the feedback column to the port", "TopMetal2", FBW / 2, PLANE_FB, 8)]},
]
Path(PATHS).write_text(json.dumps({"generator": "layout/pa_array.py", "every_half_alike": True,
                                   "currents_ma": {"dc": DC, "rf_peak": RF_PEAK}, "paths": paths}, indent=1) + "\n")

bbox = top.dbbox()
print(f"pa_array: {OUT}, {bbox.width():.1f} by {bbox.height():.1f} um, {bbox.area() * 1e-6:.3f} mm2, "
      f"aspect {bbox.width() / bbox.height():.2f}")
print(f"pa_array: per half, Via1 {n(V_RE)} at R_E's emitter end, {n(V_REG)} a level at its ground end; "
      f"emitter stack {n(V_EM)} a level and {n(T1_EM)} TopVia1; C_E bottom plate {n(T1_CE)} TopVia1 and "
      f"{n(T2_CE)} TopVia2; R_E's ground end {n(V_REG)} a level, {n(T1_REG)} TopVia1, {n(T2_REG)} TopVia2; C_F {n(T2_CF)} TopVia2 and {n(V_CF)} a level; collector {n(V_COL)} a level, "
      f"{n(T1_COL)} TopVia1, {n(T2_COL)} TopVia2; {2 * RING_CONTS} tie-ring contacts an npn13G2")
print(f"pa_array: {PATHS}")
