"""INTEG1's capacitor array (cell gailad_integ1_array), drawn from the literal map MAP.

    from integ1_array import draw, MAP, PX, PY      (layout/gailad_integ1.py places it)

One character a unit (cap_cmim 7.5 x 7.5 um, the unit of cells/gen_arrays.py), capitals the P side,
small letters the N side: C/c C1 (top plate on the summing node, bottom plate on the output), I/i
the Vin branch, F/f the V1 feedback branch, V/v the V2 branch (top plates TPP/TPN, bottom plates
BIP/BIN, BFP/BFN, BVP/BVN); D a dummy (both plates on VSS). The cell's origin is the array's
centre, which is INTEG1's symmetry axis: unit (i, j), i and j from -5 to 5, has its MIM centred at
(i * PX, j * PY), one pitch in x and one in y throughout.

Why this map:
- The inner grid is 9 x 9 (odd), so every coordinate is a whole number of pitches and a group of
  5 can have its sums of x and of y both zero without the centre cell. The ring around it (i or
  j = +-5) and the centre column (i = 0) are dummies.
- The N side is the P side mirrored about the axis: the unit at (-i, j) is the unit at (i, j) with
  its side swapped. Every group of each side has its centroid on the centre: C1 lies in the odd
  rows, 4 units of a side in each (x sums 1+2+3+4 on the right in rows 3 and -3, on the left in
  rows 1 and -1); the branches lie in the even rows, one unit of each a row, and their x sums are
  I: 2+4-1-3-2, F: 3+3-2-1-3, V: 4+2-3-2-1, all zero (sets of 5 that are not point-symmetric).
  With the three branch units of a row on one side, the x sums' parity puts that row's spare cell
  (a dummy) at |i| = 1 in rows 4 and 2 and at |i| = 4 in rows 0, -2 and -4.
- In each row all P units lie on one side of the axis and the N units on the other, so each row's
  top-plate line (P and N on one track, each in its own half) and bottom-plate lines are exact
  mirror images, and no P line crosses an N line.
Wiring, by layer:
- TopMetal1: each unit's top plate; a tab from its lower edge to the row's top-plate line.
- Metal5: the bottom plates; the top-plate lines, one track in the gap below each row (TopVia1
  from the tab), from the farthest unit to the net's trunk at the centre.
- Metal4: the bottom-plate lines under their own row (Via4 from each plate straight down), one
  track a group, the Metal5 plates above them: C1's to the output trunks at the centre, the
  branches' to the trunks under the dummy columns at the edges of their own half.
- Metal3: the trunks, vertical, under the dummy columns (centre: SUMP, SUMN, TPP, TPN, OUTP,
  OUTN, two of each, one for the rows whose P units are at the left and one for those at the
  right; edges: the bottom plates BIP ... BVN), shielded from above by the dummies' VSS plates.
  They end at the array's lower edge, where the integrator's straps go on.
- Dummies: the ring's and the centre column's neighbours are joined on Metal5 and TopMetal1, with a
  TopVia1 in each join (top plate to bottom plate), into one VSS frame; the level above ties it.
- Fill exclusion (the kit's nofill layers, datatype 23, of Activ, GatPoly, Metal1-5, TopMetal1,
  TopMetal2) over the whole array, so that chip fill lands nowhere among the units.
"""
import os
import re

from kit import Kit, db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "gailad_integ1_array"

# j = 5 (top) to -5; i = -5 to 5 left to right
MAP = """
DDDDDDDDDDD
DvfiDDDIFVD
DccccDCCCCD
DifvDDDVFID
DCCCCDccccD
DDVFIDifvDD
DCCCCDccccD
DDIVFDfviDD
DccccDCCCCD
DDFIVDvifDD
DDDDDDDDDDD
"""

UNIT = 7.5            # cap_cmim w = l (cells/gen_arrays.py's UNIT, checked below)
PX = 9.3              # x pitch: MIM space 1.8 (TopMetal1 1.74 apart, Metal5 plates 0.6)
PY = 11.1             # y pitch: the gap below a row holds its top-plate line (Metal5 0.62, 0.34 from the
                      # plate) and the tabs down to it; the next row's TopMetal1 stays 1.64 below a tab
PLATE = 0.6           # Metal5 beyond the MIM (the PCell's)
LINE_DY = 1.25        # top-plate line's centre below its row's MIM (0.1 over the wide-metal space)
LINE_W = 0.62         # TopVia1 0.42 + 2 x 0.1
TAB_W = 1.64          # TopMetal1 least width; 0.42 around the TopVia1
TV1 = 0.42
CUT = 0.19            # Via1-Via4
TRUNK_W = 0.2
EDGE_W = 0.3
BLINE_W = 0.3         # bottom-plate lines (Metal4)

# the nets of each character: (top plate, bottom plate)
NETS = {"C": ("SUMP", "OUTP"), "c": ("SUMN", "OUTN"), "I": ("TPP", "BIP"), "i": ("TPN", "BIN"),
        "F": ("TPP", "BFP"), "f": ("TPN", "BFN"), "V": ("TPP", "BVP"), "v": ("TPN", "BVN"), "D": ("VSS", "VSS")}
GROUPS = {"C": "C1", "I": "Vin", "F": "V1 feedback", "V": "V2"}
# bottom-plate track of each group, above the row's MIM bottom (um): one track a group
BTRACK = {"I": 1.25, "F": 3.0, "V": 4.75, "C": 6.5}

# trunks: (net, half of the units it serves) -> x. Centre column (under dummies), inside out; the
# N side's at the mirror of the P side's.
TRUNK_X = {("SUMP", -1): -1.45, ("SUMN", -1): -1.95, ("TPP", -1): -2.45, ("TPN", -1): -2.95,
           ("OUTP", -1): -3.45, ("OUTN", -1): -3.95}
EDGE_X = {("BIP", -1): -43.0, ("BFP", -1): -43.7, ("BVP", -1): -44.4,
          ("BIN", -1): -45.1, ("BFN", -1): -45.8, ("BVN", -1): -46.5}


def other(net):
    """The other side's net: SUMP <-> SUMN, BIP <-> BIN ..."""
    return net[:-1] + {"P": "N", "N": "P"}[net[-1]]


for table in (TRUNK_X, EDGE_X):
    for (net, half), x in list(table.items()):
        table[(other(net), -half)] = -x
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]


def grid():
    """{(i, j): character} from MAP; stops on a map that is not 11 x 11 or holds another letter."""
    rows = [r for r in MAP.split("\n") if r.strip()]
    n = len(rows)
    if n != 11 or any(len(r) != n for r in rows):
        raise SystemExit("the array map is not 11 x 11")
    half = n // 2
    out = {}
    for r, row in enumerate(rows):
        for c, ch in enumerate(row):
            if ch not in NETS:
                raise SystemExit("the array map holds %r" % ch)
            out[(c - half, half - r)] = ch
    return out


def unit_size():
    text = open(os.path.join(ROOT, "cells", "gen_arrays.py")).read()
    m = re.search(r'^UNIT = "cap_cmim w=([0-9.]+)u l=([0-9.]+)u', text, re.M)
    if not m or float(m.group(1)) != UNIT or float(m.group(2)) != UNIT:
        raise SystemExit("cells/gen_arrays.py's UNIT is not the %g um cap_cmim drawn here" % UNIT)


class Nets:
    """Shapes drawn on a net, kept for the wiring estimate: {net: [(layer, DBox)]}."""

    def __init__(self, k):
        self.k, self.shapes = k, {}

    def box(self, net, layer, x1, y1, x2, y2):
        self.k.box(layer, x1, y1, x2, y2)
        self.shapes.setdefault(net, []).append((layer, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def cut(self, layer, x, y, size=CUT):
        self.k.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def span_check(spans, what):
    """spans: [(x1, x2, net)] on one track; two nets closer than 0.24 um stop the script."""
    spans = sorted(spans)
    for (a1, a2, na), (b1, b2, nb) in zip(spans, spans[1:]):
        if na != nb and b1 - a2 < 0.24:
            raise SystemExit("%s: %s and %s meet on one track (x %.2f to %.2f)" % (what, na, nb, b1, a2))


def draw(layout):
    """Draw the array into a new cell of layout; returns (cell, info). info: nets (Nets.shapes),
    units [(character, (x, y) of its MIM's centre as placed)], trunks [(net, x, width)] (each ends
    at the cell's lower edge, bottom), ring_rows (y of each row's centre), extent (DBox)."""
    unit_size()
    cell = layout.create_cell(CELL)
    k = Kit(layout, cell)
    nets = Nets(k)
    g = grid()
    made = k.pcell("cmim", w="%gu" % UNIT, l="%gu" % UNIT)
    for (i, j), ch in sorted(g.items()):
        k.place(made, i * PX - UNIT / 2, j * PY - UNIT / 2)
    # each unit's MIM centre as placed, with its character (for the check's centroids)
    mim = made.dbbox_per_layer(layout.layer(36, 0))
    units = []
    for inst in cell.each_inst():
        c = inst.dcplx_trans * mim.center()
        units.append((g[(round(c.x / PX), round(c.y / PY))], (c.x, c.y)))

    trunk_top = {}   # (net, x) -> highest y it must reach
    half = lambda i: -1 if i < 0 else (1 if i > 0 else 0)

    for j in range(5, -6, -1):
        yb = j * PY - UNIT / 2
        row = {i: g[(i, j)] for i in range(-5, 6)}
        # ---- top plates: tabs, TopVia1s and the row's line
        yl = yb - LINE_DY
        spans = []
        by_net = {}
        for i, ch in row.items():
            if ch != "D":
                by_net.setdefault(NETS[ch][0], []).append(i)
        for net, cols in sorted(by_net.items()):
            sides = {half(i) for i in cols} - {0}
            if len(sides) != 1:
                raise SystemExit("row %d: the %s units stand on both sides of the axis (or only on it)" % (j, net))
            side = sides.pop()
            xt = TRUNK_X[(net, side)]
            for i in cols:
                ux = i * PX
                nets.box(net, "TopMetal1", ux - TAB_W / 2, yl - TV1 / 2 - 0.42, ux + TAB_W / 2, yb + 0.2)
                nets.cut("TopVia1", ux, yl, TV1)
            xs = [i * PX for i in cols] + [xt]
            x1, x2 = min(xs) - LINE_W / 2, max(xs) + LINE_W / 2
            nets.box(net, "Metal5", x1, yl - LINE_W / 2, x2, yl + LINE_W / 2)
            spans.append((x1, x2, net))
            # down to the trunk: Via4, a Metal4 pad, Via3
            nets.cut("Via4", xt, yl)
            nets.box(net, "Metal4", xt - 0.19, yl - 0.19, xt + 0.19, yl + 0.19)
            nets.cut("Via3", xt, yl)
            trunk_top[(net, xt)] = max(trunk_top.get((net, xt), -1e9), yl + CUT / 2 + 0.05)
        span_check(spans, "row %d's top-plate line" % j)
        # ---- bottom plates: Via4 from each plate to its group's line under the row
        tracks = {}
        for i, ch in row.items():
            if ch != "D":
                tracks.setdefault((ch.upper(), NETS[ch][1]), []).append(i)
        per_track = {}
        for (grp, net), cols in sorted(tracks.items()):
            sides = {half(i) for i in cols} - {0}
            if len(sides) != 1:
                raise SystemExit("row %d: the %s units stand on both sides of the axis (or only on it)" % (j, net))
            side = sides.pop()
            xt = (TRUNK_X if grp == "C" else EDGE_X)[(net, side)]
            yt = yb + BTRACK[grp]
            for i in cols:
                nets.cut("Via4", i * PX, yt)
            xs = [i * PX for i in cols] + [xt]
            x1, x2 = min(xs) - 0.15, max(xs) + 0.15
            nets.box(net, "Metal4", x1, yt - BLINE_W / 2, x2, yt + BLINE_W / 2)
            per_track.setdefault(grp, []).append((x1, x2, net))
            nets.cut("Via3", xt, yt)
            trunk_top[(net, xt)] = max(trunk_top.get((net, xt), -1e9), yt + CUT / 2 + 0.05)
        for grp, spans in per_track.items():
            span_check(spans, "row %d's %s bottom-plate line" % (j, grp))

    # ---- dummies: joins to their dummy neighbours (Metal5, TopMetal1, a TopVia1 in each)
    for (i, j), ch in sorted(g.items()):
        if ch != "D":
            continue
        if g.get((i + 1, j)) == "D":
            xa, xb = i * PX + UNIT / 2, (i + 1) * PX - UNIT / 2
            nets.box("VSS", "Metal5", xa + PLATE - 0.1, j * PY - 1.5, xb - PLATE + 0.1, j * PY + 1.5)
            nets.box("VSS", "TopMetal1", xa - 0.05, j * PY - 1.5, xb + 0.05, j * PY + 1.5)
            nets.cut("TopVia1", (xa + xb) / 2, j * PY, TV1)
        if g.get((i, j + 1)) == "D":
            ya, yb2 = j * PY + UNIT / 2, (j + 1) * PY - UNIT / 2
            nets.box("VSS", "Metal5", i * PX - 0.8, ya + PLATE - 0.1, i * PX + 0.8, yb2 - PLATE + 0.1)
            nets.box("VSS", "TopMetal1", i * PX - 1.0, ya - 0.05, i * PX + 1.0, yb2 + 0.05)
            nets.cut("TopVia1", i * PX, (ya + yb2) / 2, TV1)

    # ---- trunks (Metal3) from their highest connection to the cell's lower edge
    bottom = -5 * PY - UNIT / 2 - PLATE
    trunks = []
    for (net, x), top in sorted(trunk_top.items(), key=lambda kv: kv[0][1]):
        w = EDGE_W if abs(x) > 40 else TRUNK_W
        nets.box(net, "Metal3", x - w / 2, bottom, x + w / 2, top)
        trunks.append((net, x, w))

    # ---- fill exclusion over the whole array
    ext = db.DBox(-5 * PX - UNIT / 2 - PLATE, bottom, 5 * PX + UNIT / 2 + PLATE, -bottom)
    for layer in NOFILL:
        k.box(layer, ext.left, ext.bottom, ext.right, ext.top)
    info = dict(nets=nets.shapes, units=units, trunks=trunks, bottom=bottom, extent=ext,
                ring_rows=[j * PY for j in range(-5, 6)])
    return cell, info
