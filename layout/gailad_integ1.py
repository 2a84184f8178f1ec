#!/usr/bin/env python3
"""Layout of gailad_integ1 (INTEG1: its OTA, switches and capacitor arrays), a klayout.db script.

    $PYTHON_EXE layout/gailad_integ1.py [OUT.gds]      (default build/gds/gailad_integ1.gds; `make layout`)

Every device and its size comes from the netlists: cells/gailad_integ1.sp and cells/gailad_ota.sp
(MOS w, l, ng; the OTA's CMFB units) and cells/gen_arrays.py's UNIT (the arrays' cap_cmim unit).
Nothing is sized here; the script only places the kit's PCells (SG13_dev, one variant at a time)
and wires them.

Plan, top to bottom:
- the capacitor array: C1 and the three branch capacitors of both sides in one grid of units,
  each side's groups common-centroid (P in cells (i, j) and (C-1-i, R-1-j), N in the x-mirrored
  cells, so P and N interleave), the odd units of the 5-unit groups in the innermost cells,
  a ring of dummy units around it (both plates on VSS);
- the OTA's CMFB units; the HV switches; the OTA's NMOS; its PMOS in one NWell.
Every row of devices has a wiring channel below it: one Metal3 track a net, which each terminal
reaches by a vertical stub (Metal2 from a MOS, Metal4 from a capacitor plate). A net that spans
rows has a vertical Metal2 trunk that joins its tracks, the P side's nets at the left of the
block and the N side's mirrored at the right; ports are labelled on the trunks (or on the track
of a net that stays in one channel). The rows are centred, and each row's N devices stand where
their P twins' mirror images do, so that both sides get the same wiring capacitance: the row
integ1_transfer is sensitive to a difference between them (notes/failures.md, Layout). In the
channels the summing nodes and top plates, the bottom plates and the outputs lie in groups with
VSS shields between (Y_SEQUENCE).
The OTA's CMFB nodes are kept from the clock phases and see both outputs alike: the phase lines
(P1, P1D, P2, P2D) that drive the switch row's gates have a channel of their own above that row,
under a VSS shield track, so that their stubs run up while the drains' and sources' run down;
every N side device is drawn x-mirrored; a VSS trunk stands beyond each output's trunk; the
control node VCTRL has a trunk at each side and its track last in each channel. Figures:
scripts/cmfb_coupling.py on the extraction, notes/layout.md.
Substrate ties (ptap1) above every NMOS row, NWell ties (ntap1) above the PMOS row.
A device that the script can't draw (another model, an m= multiplier, an element that is not an
X line) stops it with an error.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's PCell library registers itself through pya)
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "gailad_integ1"
PORTS = "INP INN V2P V2N OUTP OUTN SUMP SUMN CALH CALBH VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS".split()


# Channel tracks, top to bottom, groups apart by GROUP_GAP with a VSS shield between and at both
# edges: the summing nodes and top plates, the bottom plates, the outputs. The P and N nets of a
# group lie at the same depth, so every unit's stubs are alike on both sides. A coupling from a
# bottom plate to its top plate adds to that branch's Cu, one from an output to a summing node or
# top plate adds to C1: shields lie between those groups. Couplings among the bottom plates, or
# from an output to a bottom plate, move no differential charge (the bottom plates are shorted P
# to N while they float), nor do those between the summing nodes and top plates.
Y_SEQUENCE = [("VSS#0",), ("SUMP", "TPP", "TPN", "SUMN"), ("VSS",), ("BIP", "BFP", "BVP", "BVN", "BFN", "BIN"),
              ("VSS#3",), ("OUTP", "OUTN"), ("VSS#5",)]
# Trunks, from the block outwards on each side (P side's at the left, N side's at the right)
# and, beyond the outputs' trunks, a VSS trunk on each side (TRUNK_SHIELDS, no tracks) between them and
# the OTA's inner nets: the CMFB's control node VCTRL has its trunk at the left beside OUTP's, and
# its plates AP/BP and AN/BN at the left and right, so without them OUTP coupled 5.1 fF into VCTRL
# and OUTN 2.3 fF (notes/failures.md, Layout).
X_SEQUENCE = [("SUMP", "TPP", "SUMN", "TPN"), ("VSS#0", "VSS#5"), ("BIP", "BFP", "BVP", "BIN", "BFN", "BVN"),
              ("VSS", "VSS#3"), ("OUTP", "OUTN"), ("VSS#6", "VSS#7")]
SHIELDS = ("VSS#0", "VSS", "VSS#3", "VSS#5")
TRUNK_SHIELDS = ("VSS#6", "VSS#7")
BOTH_SIDES = {"VCTRL", "VCS", "VCG"}
PHASES = {"P1", "P1D", "P2", "P2D"}     # the clock phases: 0 to VDDH edges
ARRAY_NETS = {"SUMP", "SUMN", "OUTP", "OUTN", "TPP", "TPN", "BIP", "BIN", "BFP", "BFN", "BVP", "BVN"}


def _rank(net, sequence):
    base = net.split("_")[-1]
    for k, names in enumerate(sequence):
        if (net in SHIELDS and net in names) or (net not in SHIELDS and base in names):
            return (k, names.index(net if net in SHIELDS else base), "")
    return (len(sequence), 0, net)


def both_sides(net):
    """A net that both sides reach alike (the CMFB's control node): its trunks stand at the left and
    mirrored at the right, so that OUTP and OUTN couple into it equally (notes/failures.md, Layout)."""
    return net.split("_")[-1] in BOTH_SIDES


def rank(net):
    """A track's place in its channel: the CMFB's control node last, below the OTA's other nets."""
    if both_sides(net):
        return (len(Y_SEQUENCE) + 1, 0, net)
    return _rank(net, Y_SEQUENCE)


def xrank(net):
    """A trunk's place, counted outwards."""
    return _rank(net, X_SEQUENCE)


P_NETS = {"SUMP", "TPP", "BIP", "BFP", "BVP", "OUTP", "INP", "V2P", "XIP", "FP", "GP", "DP", "AP", "BP", "VSS", "VSS#0",
          "VSS#6"}
N_NETS = {"SUMN", "TPN", "BIN", "BFN", "BVN", "OUTN", "INN", "V2N", "XIN", "FN", "GN", "DN", "AN", "BN", "VSS#3", "VSS#5",
          "VSS#7"}


def side(net):
    """-1: the P side's net (its trunk at the left), +1: the N side's (at the right), 0: neither (left)."""
    if net in SHIELDS:
        return -1 if net in P_NETS else 1
    base = net.split("_")[-1]
    return -1 if base in P_NETS else (1 if base in N_NETS else 0)


def where(e):
    """-1: a device of the P side, +1: of the N side, 0: one that joins the two sides or belongs to
    neither (a supply counts for no side here, so that the bias devices on VSS stand between the
    sides and the P and N twins at mirror positions)."""
    sup = lambda n: 0 if n in ("VSS", "VDD") else side(n)
    dside, sside = sup(e[2][0]), sup(e[2][2] if len(e[2]) > 2 else e[2][1])
    return 0 if dside * sside < 0 and e[2][0][:-1] == e[2][2][:-1] else (dside or sside)


def mirrored(devices):
    """A row's devices with the P side's at the left, the N side's mirrored at the right, and the
    devices that join the two sides (the bottom plates' shorting switches, the tail) between: each
    N device stands where its P twin's mirror image does, and is drawn x-mirrored, so the two
    sides' wires are alike."""
    ps = [e for e in devices if where(e) < 0]
    ns = [e for e in devices if where(e) > 0]
    return ps + [e for e in devices if where(e) == 0] + ns[::-1]


# GDS layers (layer, datatype)
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
     "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
     "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
     "m2text": (10, 25), "m3text": (30, 25)}

# rule values (um) that the wiring uses: via 0.19 on every level, its endcap 0.05
VIA, ENDCAP = 0.19, 0.05
STUB_W, TRACK_W, TRACK_PITCH = 0.2, 0.3, 1.0
TRUNK_PITCH = 1.0
GROUP_GAP = 2.0       # between groups of tracks or trunks (see group())
DEVICE_GAP = 1.6      # between MOS PCells in a row
MIM_GAP = 1.8         # between MIM plates: TopMetal1 1.64, Metal5 plates 2 x 0.6 + 0.6 (wide lines)


def um(text):
    """'5.2u' -> 5.2 (um)."""
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n|m)?", text.strip().lower())
    if not m:
        raise SystemExit("cannot read the size %r" % text)
    return float(m.group(1)) * {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[m.group(2)]


# ---------------------------------------------------------------- netlists

def read_subckts(*paths):
    subs = {}
    for path in paths:
        text = open(os.path.join(ROOT, path)).read()
        text = re.sub(r"\n\+", " ", text)
        cur = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cur = subs.setdefault(words[1].lower(), {"ports": [w.upper() for w in words[2:]], "elems": []})
            elif words[0].lower() == ".ends":
                cur = None
            elif cur is not None and words[0][0] in "Xx":
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                if params.get("m", "1") != "1":
                    raise SystemExit("%s: %s has m=%s: the script draws one device a line" % (path, words[0], params["m"]))
                cur["elems"].append((words[0].upper(), [n.upper() for n in nodes[:-1]], nodes[-1].lower(), params))
            elif cur is not None and not words[0].startswith("."):
                raise SystemExit("%s: %s is not an X line: the script does not draw it" % (path, words[0]))
    return subs


def flatten(subs, name, mapping=None, prefix=""):
    """Kit devices of subcircuit `name` as (instance, model, nodes, params); cparasitic wire loads skipped."""
    sub = subs[name]
    mapping = mapping or {p: p for p in sub["ports"]}
    out = []
    for inst, nodes, model, params in sub["elems"]:
        nets = [mapping.get(n, n if n in ("0",) else prefix + n) for n in nodes]
        nets = ["VSS" if n == "0" else n for n in nets]
        if model == "cparasitic":
            continue
        if model in subs:
            out += flatten(subs, model, dict(zip(subs[model]["ports"], nets)), prefix + inst + "_")
        else:
            out.append((prefix + inst, model, nets, params))
    return out


def unit_size():
    """w, l of the array's unit from cells/gen_arrays.py's UNIT."""
    text = open(os.path.join(ROOT, "cells", "gen_arrays.py")).read()
    m = re.search(r'^UNIT\s*=\s*"([^"]+)"', text, re.M)
    if not m:
        raise SystemExit("cells/gen_arrays.py has no UNIT")
    p = dict(w.split("=", 1) for w in m.group(1).split()[1:] if "=" in w)
    return um(p["w"]), um(p["l"])


# ---------------------------------------------------------------- drawing helpers

class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(CELL)
        self.layers = {k: self.ly.layer(*v) for k, v in L.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, s, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(s, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        """One variant of a kit PCell, made once and placed as often as needed."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit("the kit has no PCell %s" % name)
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, mirror=False):
        """An instance at (x, y); mirror: x-mirrored (about its origin's vertical)."""
        t = db.DTrans(db.DTrans.M90, db.DVector(x, y)) if mirror else db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))

    def shapes_of(self, cell, layer):
        """Bounding boxes (um) of the merged shapes of a layer in a cell."""
        return [db.DBox(p.bbox().left * 1e-3, p.bbox().bottom * 1e-3, p.bbox().right * 1e-3, p.bbox().top * 1e-3)
                for p in db.Region(cell.begin_shapes_rec(self.layers[layer])).merged().each()]


# ---------------------------------------------------------------- devices -> pins

def mos(d, x, y, model, nets, params, mirror=False):
    """A MOS PCell with its lower-left active corner at (x, y): gate bar above, S/D pads below.
    mirror: drawn x-mirrored within the same extent (source strip and gate pin at the right), as
    an N side's device is, so that its wires are the mirror image of its P twin's.
    Returns (pins [(x, y_via1, net, 'm2')], right edge, bottom edge, top edge)."""
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    w, l, ng = params["w"], params["l"], params.get("ng", "1")
    cell = d.pcell(kind, {"w": w, "l": l, "ng": ng})
    bb = cell.dbbox()
    d.place(cell, x + bb.left + bb.right if mirror else x, y, mirror)
    fx = (lambda lx: x + bb.left + bb.right - lx) if mirror else (lambda lx: x + lx)
    act = d.shapes_of(cell, "activ")
    act = max(act, key=lambda b: b.area())
    polys = sorted((b for b in d.shapes_of(cell, "poly") if b.height() > act.height()), key=lambda b: b.left)
    m1 = sorted((b for b in d.shapes_of(cell, "m1") if b.height() >= act.height() - 1e-6), key=lambda b: b.left)
    top, bottom = y + act.top, y + act.bottom
    pins = []
    dnet, gnet, snet = nets[0], nets[1], nets[2]
    # S/D columns alternate, source first: extend each strip down to a Via1 pad
    pad_y = bottom - 0.45
    for k, strip in enumerate(m1):
        xc = fx(strip.center().x)
        d.box("m1", xc - 0.08, pad_y - 0.15, xc + 0.08, bottom + 0.1)
        d.box("m1", xc - 0.13, pad_y - VIA / 2 - ENDCAP, xc + 0.13, pad_y + VIA / 2 + ENDCAP)
        d.via("via1", xc, pad_y)
        pins.append((xc, pad_y, snet if k % 2 == 0 else dnet))
    # gate: poly bar above the fingers, one contact a finger, Metal1 bar to a Via1 left of the device
    # (right of it if mirrored)
    gy0, gy1 = top + 0.18, top + 0.55
    left = min(p.left for p in polys)
    right = max(p.right for p in polys)
    for p in polys:
        d.box("poly", fx(p.left), y + p.top - 0.01, fx(p.right), gy1)
    d.box("poly", fx(left), gy0, fx(right), gy1)
    cy = (gy0 + gy1) / 2 + 0.03
    for p in polys:
        xc = fx(p.center().x)
        d.box("cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
    gx = act.left - 0.55
    d.box("m1", fx(gx - VIA / 2 - ENDCAP), cy - 0.13, fx(right + 0.0), cy + 0.13)
    d.via("via1", fx(gx), cy)
    pins.append((fx(gx), cy, gnet))
    return [(px, py, n, "m2") for px, py, n in pins], x + bb.right, min(y + bb.bottom, pad_y - 0.3), max(y + bb.top, gy1 + 0.1)


def cap_unit(d, x0, y0, w, l, top_net, bot_net, mirror=False):
    """A cap_cmim PCell with its MIM's lower-left corner at (x0, y0); pins on Metal4 below it,
    the bottom plate's at the unit's left (right if mirror: an N side's unit)."""
    cell = d.pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l})
    d.place(cell, x0, y0)
    pins = []
    # bottom plate: Via4 in the plate's margin below the MIM
    bx, by = (x0 + w - 0.3 if mirror else x0 + 0.3), y0 - 0.3
    d.box("m4", bx - 0.1, by - VIA / 2 - ENDCAP, bx + 0.1, by + VIA / 2 + ENDCAP)
    d.via("via4", bx, by)
    pins.append((bx, by, bot_net, "m4"))
    # top plate: TopMetal1 down past the plate to a Metal5 island, TopVia1, Via4
    xc = x0 + w / 2
    iy = y0 - 0.6 - 0.3 - 0.31
    d.box("tm1", xc - 0.82, iy - 0.21 - 0.42, xc + 0.82, y0 + 0.2)
    d.box("m5", xc - 0.31, iy - 0.31, xc + 0.31, iy + 0.31)
    d.via("topvia1", xc, iy, 0.42)
    d.box("m4", xc - 0.1, iy - VIA / 2 - ENDCAP, xc + 0.1, iy + VIA / 2 + ENDCAP)
    d.via("via4", xc, iy)
    pins.append((xc, iy, top_net, "m4"))
    return pins


# ---------------------------------------------------------------- common-centroid assignment

def centroid_grid(groups):
    """groups: [(P name, N name, units)], equal units per side. Returns (C, R, {(i, j): name}) of the
    inner grid: P pairs in (i, j) and (C-1-i, R-1-j), N pairs in (C-1-i, j) and (i, R-1-j)."""
    total = 2 * sum(n for _, _, n in groups)
    side = 2
    while side * side < total:
        side += 2
    C = R = side
    quads = sorted(((i, j) for i in range(C // 2) for j in range(R // 2)),
                   key=lambda q: ((q[0] - (C - 1) / 2) ** 2 + (q[1] - (R - 1) / 2) ** 2, q))
    grid = {}
    singles = [(p, n) for p, n, k in groups if k % 2]
    qi = 0
    while singles:
        i, j = quads[qi]
        a, b, c, e = (i, j), (C - 1 - i, j), (i, R - 1 - j), (C - 1 - i, R - 1 - j)
        for (pp, nn), (cp, cn) in zip(singles[:2], ((a, b), (e, c))):
            grid[cp], grid[cn] = pp, nn
        singles = singles[2:]
        qi += 1
    order = sorted(((k + 0.5) / (n // 2), gi) for gi, (_, _, n) in enumerate(groups) for k in range(n // 2))
    for _, gi in order:
        while all(cell in grid for cell in quad_cells(quads[qi], C, R)):
            qi += 1
        i, j = quads[qi]
        p, n, _ = groups[gi]
        grid[(i, j)] = grid[(C - 1 - i, R - 1 - j)] = p
        grid[(C - 1 - i, j)] = grid[(i, R - 1 - j)] = n
        qi += 1
    return C, R, grid


def quad_cells(q, C, R):
    i, j = q
    return [(i, j), (C - 1 - i, j), (i, R - 1 - j), (C - 1 - i, R - 1 - j)]


# ---------------------------------------------------------------- rows and channels

class Rows:
    """Rows of devices, each with its channel of Metal3 tracks below; trunks join the channels."""

    def __init__(self, d, x_left):
        self.d = d
        self.x_left = x_left
        self.tracks = {}   # net -> [(y, x_min, x_max)]

    def channel(self, pins, y_top, up=False, shields=()):
        """Tracks for the pins' nets below y_top, with the nets `shields` (pinless tracks that span
        the channel) among them; the stubs run down from pins above the channel, or up (up=True)
        from pins below it. Returns the channel's bottom."""
        d = self.d
        nets = {p[2] for p in pins} | set(shields)
        if {n.split("_")[-1] for n in nets} & ARRAY_NETS:
            nets |= set(SHIELDS)
        nets = sorted(nets, key=rank)
        ys, y = {}, y_top - 0.4
        for k, net in enumerate(nets):
            if k and rank(net)[0] != rank(nets[k - 1])[0]:
                y -= GROUP_GAP - TRACK_PITCH
            ys[net] = y
            y -= TRACK_PITCH
        for x, y, net, kind in pins:
            ty = ys[net]
            layer, via = ("m2", "via2") if kind == "m2" else ("m4", "via3")
            lo, hi = (y, ty) if up else (ty, y)
            d.box(layer, x - STUB_W / 2, lo - VIA / 2 - ENDCAP, x + STUB_W / 2, hi + VIA / 2 + ENDCAP)
            d.via(via, x, ty)
        for net in nets:
            xs = [p[0] for p in pins if p[2] == net] or [p[0] for p in pins]  # a shield spans the channel
            self.tracks.setdefault(net, []).append([ys[net], min(xs), max(xs)])
        return min(ys.values()) - 0.6 if ys else y_top

    def finish(self, ports, x_right):
        """Trunks on Metal2 for nets in more than one channel, the P side's and the others at the
        left, the N side's mirrored at the right (x_right); tracks drawn; ports labelled."""
        d = self.d
        xs, twins = {}, {}   # trunk x of each net (left or right); twins: the right trunk of a BOTH_SIDES net
        for where, x, step in ((-1, self.x_left - 1.0, -1), (1, x_right + 1.0, 1)):
            nets = sorted([n for n, t in self.tracks.items() if len(t) > 1
                           and ((side(n) > 0) == (where > 0) or (where > 0 and both_sides(n)))]
                          + [n for n in TRUNK_SHIELDS if (side(n) > 0) == (where > 0)], key=xrank)
            for k, net in enumerate(nets):
                if k and xrank(net)[0] != xrank(nets[k - 1])[0]:
                    x += step * (GROUP_GAP - TRUNK_PITCH)
                (twins if net in xs else xs)[net] = x
                x += step * TRUNK_PITCH
        for net, tracks in self.tracks.items():
            trunks = [t[net] for t in (xs, twins) if net in t]
            for ty, x1, x2 in tracks:
                for tx in trunks:
                    x1, x2 = min(x1, tx), max(x2, tx)
                    d.via("via2", tx, ty)
                x2 = max(x2, x1 + 0.5)  # Metal3 area
                d.box("m3", x1 - 0.15, ty - TRACK_W / 2, x2 + 0.15, ty + TRACK_W / 2)
            for tx in trunks:
                y1 = min(t[0] for t in tracks) - 0.15
                y2 = max(t[0] for t in tracks) + 0.15
                d.box("m2", tx - 0.15, y1, tx + 0.15, y2)
        # the shields' trunks joined to VSS's by a Metal3 strap below every track; the trunk shields
        # run from the strap to the highest track
        shields = [xs[n] for n in SHIELDS + TRUNK_SHIELDS if n in xs]
        if len(shields) > 1:
            ys = min(t[0] for ts in self.tracks.values() for t in ts) - 1.5
            y_high = max(t[0] for ts in self.tracks.values() for t in ts) + 0.15
            for n in SHIELDS + TRUNK_SHIELDS:
                if n in xs:
                    y2 = y_high if n in TRUNK_SHIELDS else min(t[0] for t in self.tracks[n])
                    d.box("m2", xs[n] - 0.15, ys - 0.15, xs[n] + 0.15, y2)
                    d.via("via2", xs[n], ys)
            d.box("m3", min(shields) - 0.15, ys - TRACK_W / 2, max(shields) + 0.15, ys + TRACK_W / 2)
        labelled = set()
        for net in ports:
            if net in xs:
                y = min(t[0] for t in self.tracks[net])
                d.text("m2text", net, xs[net], y)
                labelled.add(net)
            elif net in self.tracks:
                ty, x1, _ = self.tracks[net][0]
                d.text("m3text", net, x1, ty)
                labelled.add(net)
        return labelled, (min(xs.values()) - 1.0 if xs else self.x_left)


# ---------------------------------------------------------------- the block

def build(out):
    """Draw once to learn each row's width, then again with every row centred on the widest, so
    that the P side's trunks (left) and the N side's (right) are equally far from their pins."""
    widths = draw(None)
    widest = max(widths)
    draw([(widest - w) / 2 for w in widths], out)


def draw(offsets, out=None):
    """Draw the block with each row shifted right by offsets[k] (None: no shift); returns the
    rows' widths; writes the GDS to out."""
    shift = (lambda k: offsets[k]) if offsets else (lambda k: 0.0)
    widths = []
    subs = read_subckts("cells/gailad_integ1.sp", "cells/gailad_ota.sp")
    devices = flatten(subs, "gailad_integ1")
    uw, ul = unit_size()
    d = Drawing()
    rows = Rows(d, 0.0)

    drawn = {"cap_cmim", "sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos"}
    if others := sorted({e[1] for e in devices} - drawn):
        raise SystemExit("the script draws no %s" % ", ".join(others))
    caps = [e for e in devices if e[1] == "cap_cmim"]
    array = [e for e in caps if not e[0].startswith("XOTA_")]
    ota_caps = [e for e in caps if e[0].startswith("XOTA_")]
    for e in array:
        if (um(e[3]["w"]), um(e[3]["l"])) != (uw, ul):
            raise SystemExit("%s is not the unit of cells/gen_arrays.py" % e[0])

    # groups of the array by (top, bottom) net; the P group of each pair is the one on SUMP/TPP
    by = {}
    for inst, _, nets, _ in array:
        by.setdefault((nets[0], nets[1]), []).append(inst)
    groups, seen = [], set()
    for (t, b), insts in sorted(by.items(), key=lambda kv: (-len(kv[1]), kv[0])):
        if (t, b) in seen or not t.endswith("P"):
            continue
        mate = (t[:-1] + "N", b[:-1] + "N")
        if mate not in by or len(by[mate]) != len(insts):
            raise SystemExit("array group %s/%s has no equal N group" % (t, b))
        groups.append(((t, b), mate, len(insts)))
        seen |= {(t, b), mate}
    if len(seen) != len(by):
        raise SystemExit("array groups without a P/N mate: %s" % sorted(set(by) - seen))
    C, R, grid = centroid_grid(groups)
    for p, n, k in groups:
        if sum(v == p for v in grid.values()) != k or sum(v == n for v in grid.values()) != k:
            raise SystemExit("the common-centroid grid lost units of %s/%s" % (p, n))

    pitch_x, y = uw + MIM_GAP, 0.0
    for j in range(R + 1, -1, -1):
        pins = []
        for i in range(C + 2):
            inner = (i - 1, j - 1)
            t, b = grid.get(inner, ("VSS", "VSS")) if 0 < i <= C and 0 < j <= R else ("VSS", "VSS")
            pins += cap_unit(d, shift(0) + i * pitch_x, y, uw, ul, t, b)
        y = rows.channel(pins, y - 1.84 - 0.3) - 0.6 - ul
    widths.append((C + 2) * pitch_x - MIM_GAP)
    y += ul
    # the OTA's CMFB units
    y -= ul + 0.6
    pins = []
    for k, e in enumerate(mirrored(ota_caps)):
        inst, _, nets, p = e
        w, l = um(p["w"]), um(p["l"])
        pins += cap_unit(d, shift(1) + k * (w + MIM_GAP), y, w, l, nets[0], nets[1], where(e) > 0)
    widths.append(len(ota_caps) * (w + MIM_GAP) - MIM_GAP)
    y = rows.channel(pins, y - 1.84 - 0.3) - 1.0

    # MOS rows: HV switches, NMOS, PMOS
    hv = [e for e in devices if e[1] == "sg13_hv_nmos"]
    nm = [e for e in devices if e[1] == "sg13_lv_nmos"]
    pm = [e for e in devices if e[1] == "sg13_lv_pmos"]
    for k, (row, tie) in enumerate(((mirrored(hv), "ptap1"), (mirrored(nm), "ptap1"), (mirrored(pm), "ntap1"))):
        y, width = mos_row(d, rows, row, tie, y, shift(2 + k))
        widths.append(width)
    if out is None:
        return widths

    labelled, x_min = rows.finish(PORTS, d.top.dbbox().right)
    # ports that no device uses inside (VDDH: the switch gates come from P1/P2): a labelled stub
    for k, net in enumerate(p for p in PORTS if p not in labelled):
        x = x_min - k * TRUNK_PITCH
        d.box("m2", x - 0.15, 0.0, x + 0.15, 2.0)
        d.text("m2text", net, x, 1.0)
    d.top.flatten(-1, True)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    d.ly.write(out)
    bb = d.top.dbbox()
    print("%s: %s, %.1f x %.1f um = %.0f um2, %d devices, array %dx%d units with the dummy ring"
          % (out, CELL, bb.width(), bb.height(), bb.width() * bb.height(), len(devices), C + 2, R + 2))
    return widths


def mos_row(d, rows, row, tie, y_top, x0):
    """One row of MOS PCells under y_top from x0, its tie strip above them, its channel below.
    Returns the channel's bottom and the row's width."""
    # heights: active tops aligned
    cells = []
    for inst, model, nets, p in row:
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}[model]
        c = d.pcell(kind, {"w": p["w"], "l": p["l"], "ng": p.get("ng", "1")})
        act = max(d.shapes_of(c, "activ"), key=lambda b: b.area())
        cells.append((act, c))
    # the phase lines that drive gates in this row get a channel of their own above it, under a VSS
    # shield track: their stubs run up from the gates, the drains' and sources' down, so that no
    # phase stub runs beside a CMFB node's (notes/failures.md, Layout)
    phases = sorted({nets[1] for _, _, nets, _ in row} & PHASES, key=rank)
    if phases:
        up_bottom = y_top - 0.4 - GROUP_GAP - (len(phases) - 1) * TRACK_PITCH - 0.6
        y_top = up_bottom
    # tie strip
    tie_y = y_top - 1.2
    act_top = tie_y - 2.15 - 0.5
    x = x0 + 2.0
    pins, up_pins, bottoms, right = [], [], [], x
    for (inst, model, nets, p), (act, c) in zip(row, cells):
        x += 0.8
        ps, right, bottom, _ = mos(d, x - act.left, act_top - act.top, model, nets, p, where((inst, model, nets, p)) > 0)
        up_pins += [q for q in ps if q[2] in phases and q[1] > act_top - 1e-6]
        pins += [q for q in ps if not (q[2] in phases and q[1] > act_top - 1e-6)]
        bottoms.append(bottom)
        x = right + DEVICE_GAP
    width = right - x0
    bulk = "VDD" if tie == "ntap1" else "VSS"
    tc = d.pcell(tie, {"w": "%gu" % round(width - 1.0, 2), "l": "1u"})
    tb = tc.dbbox()
    tx, ty = x0 + 0.5 - tb.left, tie_y - tb.top + 0.2
    d.place(tc, tx, ty)
    # tie to its net: Via1 at its left end, Metal2 stub down beside the devices
    vx, vy = tx + 0.5, ty + 0.5
    d.via("via1", vx, vy)
    pins.append((vx, vy, bulk, "m2"))
    ybot = min(bottoms)
    if tie == "ntap1":
        d.box("nwell", tx + tb.left - 0.1, ybot + 0.3, tx + tb.right + 0.1, ty + tb.top)
    if any(m == "sg13_hv_nmos" for _, m, _, _ in row):
        d.box("tgo", x0 + 1.0, ybot + 0.2, x0 + width + 0.6, act_top + 0.9)
    if phases:
        top = up_bottom + 0.6 + (len(phases) - 1) * TRACK_PITCH + GROUP_GAP + 0.4
        if abs(rows.channel(up_pins, top, up=True, shields=("VSS",)) - up_bottom) > 1e-6:
            raise SystemExit("the phase lines' channel is not where the row expects it")
    return rows.channel(pins, ybot - 0.2) - 0.8, width


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", CELL + ".gds"))
