#!/usr/bin/env python3
"""Margins of two kit rules on a drawn block, measured on its GDS (klayout.db; run with $PYTHON_EXE).

    $PYTHON_EXE scripts/layout_margins.py build/gds/gailad_integ1.gds [CELL]      (`make margins`)

LU.b: every part of N+ outside a well lies within 20 um of a substrate tie. N+ is Activ (1/0) not
under pSD (14/0) and outside NWell (31/0); a substrate tie is Activ under pSD, outside NWell, with
a Cont (6/0) on it. The margin is 20 um less the largest distance from a point of N+ to its nearest
tie, taken over every vertex of N+, points 0.05 um apart on its edges and a 0.25 um grid inside.

Wide-line spacing: the space beside a line wider than W, over a parallel run longer than R, is at
least S: Metal1 (8/0) W 0.3, R 1, S 0.22; Metal2 to Metal5 (10, 30, 50, 67/0) W 0.39, R 1, S 0.24
and W 10, R 10, S 0.6; TopMetal2 (134/0) W 5, R 50, S 5. A line is wide where the layer survives
an opening by half of W (plus 1 nm); the space is the projected distance from its edges to any
edge of the layer (another shape or the same one) facing them with a run longer than R. The margin is the smallest such space
less S, searched within S + 5 um; none there is printed as a margin above 5 um.

Prints one line a rule, "NAME_margin_um = VALUE" where measured. Exits 1 when a margin is
negative, and 1 with no figure when the GDS or the cell can't be read, the cell is empty, or
there is N+ outside a well and no substrate tie.
"""
import math
import sys

import klayout.db as db
import numpy as np

LU_B_UM = 20.0
WINDOW_UM = 5.0
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0)}
# (rule name, layer name, GDS layer, [(width above, run above, space), ...])
WIDE_RULES = [("M1.e", "metal1", (8, 0), [(0.30, 1.0, 0.22)]),
              ("M2.e/f", "metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
              ("M3.e/f", "metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
              ("M4.e/f", "metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
              ("M5.e/f", "metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
              ("TM2.bR", "topmetal2", (134, 0), [(5.0, 50.0, 5.0)])]


class MarginError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError on a garbled file
        raise MarginError("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if cell_name:
        if not layout.has_cell(cell_name):
            raise MarginError("%s holds no cell %s" % (path, cell_name))
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MarginError("%s has %d top cells: name one" % (path, len(tops)))
        cell = tops[0]
    if cell.bbox().empty():
        raise MarginError("cell %s is empty" % cell.name)
    return layout, cell


def region(layout, cell, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(index))
    if layout.dbu != 0.001:
        r.transform(db.ICplxTrans(layout.dbu / 0.001))
    return r.merged()


# ---------------------------------------------------------------- LU.b

def sample_points(reg, step_edge=0.05, step_grid=0.25):
    """Points (um) of a region: its vertices, points along its edges, a grid inside."""
    pts = []
    for edge in reg.edges().each():
        x1, y1, x2, y2 = (v * 1e-3 for v in (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
        n = max(1, int(math.ceil(math.hypot(x2 - x1, y2 - y1) / step_edge)))
        for k in range(n + 1):
            pts.append((x1 + (x2 - x1) * k / n, y1 + (y2 - y1) * k / n))
    for poly in reg.each():
        box = poly.bbox()
        xs = np.arange(box.left * 1e-3, box.right * 1e-3 + 1e-9, step_grid)
        ys = np.arange(box.bottom * 1e-3, box.top * 1e-3 + 1e-9, step_grid)
        for x in xs:
            for y in ys:
                if poly.inside(db.Point(int(round(x * 1000)), int(round(y * 1000)))):
                    pts.append((x, y))
    return np.array(pts, dtype=float)


def distance_to_edges(points, segs):
    """Each point's distance (um) to the nearest of the segments (N x 4, um)."""
    best = np.full(len(points), np.inf)
    px, py = points[:, 0:1], points[:, 1:2]
    for start in range(0, len(segs), 256):
        s = segs[start:start + 256]
        x1, y1, x2, y2 = s[:, 0], s[:, 1], s[:, 2], s[:, 3]
        dx, dy = x2 - x1, y2 - y1
        length2 = np.where(dx * dx + dy * dy > 0, dx * dx + dy * dy, 1.0)
        t = np.clip(((px - x1) * dx + (py - y1) * dy) / length2, 0.0, 1.0)
        d = np.hypot(px - (x1 + t * dx), py - (y1 + t * dy))
        best = np.minimum(best, d.min(axis=1))
    return best


def lu_b(layout, cell):
    """(largest distance from N+ outside a well to a substrate tie, its place), or None: no such N+."""
    activ, psd, nwell, cont = (region(layout, cell, LAYERS[k]) for k in ("activ", "psd", "nwell", "cont"))
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return None
    ties = ((activ & psd) - nwell).interacting(cont)
    if ties.is_empty():
        raise MarginError("N+ outside a well and no substrate tie in the cell")
    points = sample_points(nplus)
    segs = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], dtype=float) * 1e-3
    dist = distance_to_edges(points, segs)
    # a point of N+ inside a tie (Activ under pSD) can't be: N+ is Activ not under pSD
    k = int(np.argmax(dist))
    return float(dist[k]), (float(points[k, 0]), float(points[k, 1]))


# ---------------------------------------------------------------- wide-line spacing

def on_wide(edge, wide):
    """Whether the metal beside the edge (2 nm to either side of its middle) is a wide line."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return False
    mx, my = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    nx, ny = dy / length * 2, -dx / length * 2
    probes = db.Region()
    for sgn in (1, -1):
        x, y = int(round(mx + sgn * nx)), int(round(my + sgn * ny))
        probes.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    return not probes.interacting(wide).is_empty()


def wide_space(reg, width, run, space):
    """(smallest space beside a line wider than width over a run longer than run, its place), or
    None when nothing lies within space + WINDOW_UM. Values in um."""
    half = int(round(width * 1000 / 2)) + 1
    wide = reg.sized(-half).sized(half) & reg
    if wide.is_empty():
        return None
    window = int(round((space + WINDOW_UM) * 1000))
    pairs = reg.space_check(window, False, db.Metrics.Projection, None, int(round(run * 1000)) + 1, None)
    best = None
    for pair in pairs.each():
        if not (on_wide(pair.first, wide) or on_wide(pair.second, wide)):
            continue
        d = pair.distance() * 1e-3
        if best is None or d < best[0]:
            c = pair.bbox().center()
            best = (d, (c.x * 1e-3, c.y * 1e-3))
    return best


def measure(path, cell_name=None):
    """[(figure name, margin or None, words)] for the GDS's cell."""
    layout, cell = load(path, cell_name)
    out = []
    found = lu_b(layout, cell)
    if found is None:
        out.append(("lu_b", None, "no N+ outside a well: nothing to measure"))
    else:
        dist, (x, y) = found
        out.append(("lu_b", LU_B_UM - dist, "farthest N+ %.3f um from a substrate tie, at (%.2f, %.2f)" % (dist, x, y)))
    for rule, name, gds_layer, classes in WIDE_RULES:
        reg = region(layout, cell, gds_layer)
        for width, run, space in classes:
            fig = "%s_wide%g_space" % (name, width)
            if reg.is_empty():
                out.append((fig, None, "%s: no shapes on %d/%d" % (rule, gds_layer[0], gds_layer[1])))
                continue
            found = wide_space(reg, width, run, space)
            if found is None:
                out.append((fig, None, "%s: no line wider than %g um with a neighbour over a run above %g um "
                                        "within %g um (margin above %g um)" % (rule, width, run, space + WINDOW_UM, WINDOW_UM)))
            else:
                d, (x, y) = found
                out.append((fig, d - space, "%s: %.3f um beside a line wider than %g um, run above %g um, at (%.2f, %.2f); "
                                            "rule %g um" % (rule, d, width, run, x, y, space)))
    return out


def main(argv):
    if len(argv) < 2:
        print("usage: layout_margins.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        rows = measure(argv[1], argv[2] if len(argv) > 2 else None)
    except MarginError as error:
        print("layout_margins: FAIL: %s" % error, file=sys.stderr)
        return 1
    rc = 0
    for fig, margin, words in rows:
        if margin is None:
            print("%s: %s" % (fig, words))
        else:
            print("%s_margin_um = %.3f    (%s)" % (fig, margin, words))
            if margin < 0:
                rc = 1
    if rc:
        print("layout_margins: a margin is negative", file=sys.stderr)
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
