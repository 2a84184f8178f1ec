#!/usr/bin/env python3
"""Layout of gailad_ota (the folded-cascode OTA with its SC CMFB), drawn by hand as a klayout.db script.

    $PYTHON_EXE layout/gailad_ota.py [OUT.gds]      (default build/gds/gailad_ota.gds; `make ota-layout`)
    from gailad_ota import draw, WIDTH, HEIGHT, PINS  (a script that instances it: draw(layout) -> cell)

Every coordinate is chosen here, for matching; no netlist is read (LVS against cells/gailad_ota.sp
proves that the drawing is the circuit). The sizes below are that file's, as literals.

Outline: the symmetry axis at x = 0, the bottom edge at y = 0; WIDTH x HEIGHT um. The P half of the
circuit (INN, FP, GP, DP, OUTP, AP, BP) lies at the left, the N half mirrored at the right.
Rows, bottom to top, each centred on the axis:
- VSS rail (Metal1 and Metal2, RAIL um wide, labelled at both ends) on the substrate ring's bottom side;
- N1: the folding sinks MN1/MN2 as one multi-finger device, drains interdigitated ABBA, a
  dummy finger at each end; the booster loads ML2/ML1 and the VBN devices MB2/MB5 mirrored
  about the axis; every source on Metal1 straight down to the VSS rail;
- N2: the NMOS cascodes MN3/MN4 in eight two-finger units ABBAABBA, dummies at the ends;
- a substrate tie strip, then the NWell with its tie ring:
- P1: the PMOS cascodes MP3/MP4 in eight units ABBAABBA, dummies at the ends;
- P2: the PMOS sources MP1/MP2 as one device, drains ABBA, dummy fingers; MB0/MB1 mirrored, MB6;
- VDD rail (Metal2 across the cell, Metal1 over an NWell tie inside the well, labelled at both
  ends), between P2 and P3 so that the tail and the sources draw from it alike on both sides;
- P3: the tail M0 (one device, drains TAIL, dummy fingers), the boosters MG2/MG1 mirrored;
- P4, P5: the input pair as a cross-quad: P4 is A B B A, P5 is B A A B (A = M1, B = M2, a letter
  two 2-finger units), a dummy finger at each row end; both devices' centroids on the axis,
  between the two rows;
- the CMFB at the upper left and right, mirrored: the two CC and two CS units of a side (cap_cmim
  7.5 um) and its four switches, the phase and VOCM lines along the top edge.
Wiring: Metal1 in the devices and gate bars (a gate's bar above its fingers or below them), Metal2
straps over the devices (one a net), Metal3 trunks up and down (the P half's at -x, the N half's
at +x), Metal4 across. Substrate tie ring around the cell, NWell tie ring around the PMOS rows.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Kit, db  # noqa: E402

CELL = "gailad_ota"
WIDTH, HEIGHT = 100.0, 84.0
# where an instancing script's straps land: (x, y, layer) at the pin's outer edge. VDD and VSS are
# rails across the cell, labelled at both ends: PINS gives the left end, the right end is at -x.
PINS = {
    "INN": (-2.5, HEIGHT, "Metal3"), "INP": (2.5, HEIGHT, "Metal3"),
    "OUTP": (-14.0, HEIGHT, "Metal3"), "OUTN": (14.0, HEIGHT, "Metal3"),
    "P1": (-22.5, HEIGHT, "Metal3"), "P2": (22.5, HEIGHT, "Metal3"),
    "VOCM": (-25.5, HEIGHT, "Metal3"), "VDDH": (25.5, HEIGHT, "Metal3"),
    "IBIAS": (0.0, 0.0, "Metal3"),
    "VSS": (-WIDTH / 2, 1.2, "Metal2"), "VDD": (-WIDTH / 2, 50.8, "Metal2"),
}
PIN_W, PIN_L = 0.6, 1.0   # a pin's shape: PIN_W across, PIN_L into the cell (rails: their width)

# ---------------------------------------------------------------- sizes (cells/gailad_ota.sp)
# finger width wf and length l (um) of each device as drawn; fingers = the netlist's ng.
SINK = (8.0, 0.5)     # MN1, MN2: w=32u l=0.5u ng=4 each: one 8-finger device, drains ABBA
CASN = (10.0, 0.5)    # MN3, MN4: w=80u l=0.5u ng=8 each: four 2-finger units each
LOAD = (3.0, 1.0)     # ML1, ML2: w=3u l=1u
MBN = (3.0, 0.5)      # MB2, MB5: w=3u l=0.5u
CASP = (6.0, 1.0)     # MP3, MP4: w=48u l=1u ng=8 each: four 2-finger units each
SRCP = (6.0, 0.5)     # MP1, MP2: w=24u l=0.5u ng=4 each: one 8-finger device, drains ABBA
MBP = (4.0, 0.5)      # MB0, MB1: w=4u l=0.5u
MB6 = (0.6, 0.5)      # MB6: w=0.6u l=0.5u
TAIL = (7.0, 0.5)     # M0: w=56u l=0.5u ng=8: one 8-finger device
PAIR = (8.0, 0.5)     # M1, M2: w=128u l=0.5u ng=16 each: eight 2-finger units each, four a row
BOOST = (5.5, 1.0)    # MG1, MG2: w=11u l=1u ng=2
SWITCH = (0.3, 0.45)  # S1-S8: sg13_hv_nmos w=0.3u l=0.45u
CAP = 7.5             # CC1-CC4, CS1-CS4: cap_cmim w=7.5u l=7.5u
# room kept for the sinks' and the PMOS sources' widths to grow (the outline stays)
SINK_MAX, SRCP_MAX = 12.0, 9.0

# ---------------------------------------------------------------- the floorplan (um)
RAIL = 2.4                     # VSS at y 0..RAIL, VDD at VDD_Y..VDD_Y + RAIL
VDD_Y = 49.6
Y_N1 = 3.2                     # active bottoms (N1, N2, P1, P3, P4, P5) and top (P2)
Y_N2 = Y_N1 + SINK_MAX + 2.0
Y_TIE = 28.6                   # substrate tie strip between the NMOS and the NWell
Y_P1 = 32.6
P2_TOP = VDD_Y - 0.9
Y_P3 = VDD_Y + RAIL + 0.9
Y_P4 = 61.3
Y_P5 = 70.7
WELL = (18.5, 30.64, 80.9)     # NWell tie ring: half width, bottom, top (outer edges of its ties)
RING = (0.7, HEIGHT - 1.0)     # substrate tie ring around the cell: bottom and top
GAP = 0.6                      # between the PCells of a row of units
BAR = 0.36                     # a gate bar's centre from its active edge
STRAP = 0.3                    # Metal2 straps and Metal3/4 lines
CAP_Y = (59.0, 70.4)           # the CMFB's cap rows (MIM bottoms)
Y_SW = 54.6                    # the CMFB switches' active bottom
TOP_LINES = {"P1": 81.4, "P2": 82.1, "VOCM": 82.8}   # Metal4 lines across the top edge
# trunks (Metal3, x of the P half; the N half's at -x) and their nets
X_IN, X_DRN, X_TAIL, X_F, X_G, X_OUT, X_VCP, X_VBN, X_CTRL = 2.5, 3.5, 6.0, 10.0, 12.5, 14.0, 15.3, 17.0, 20.0


# ---------------------------------------------------------------- devices

def size(value):
    return "%gu" % round(value, 4)


def geometry(k, made):
    """x of a MOS PCell's S/D strips and of its fingers' centres, from its own shapes."""
    def boxes(layer):
        region = db.Region(made.begin_shapes_rec(k.ly.layer(*layer))).merged()
        return [p.bbox().to_dtype(k.ly.dbu) for p in region.each()]
    act = max(boxes((1, 0)), key=lambda b: b.area())
    strips = sorted(b.center().x for b in boxes((8, 0)) if b.height() >= act.height() - 1e-6)
    gates = sorted(b.center().x for b in boxes((5, 0)) if b.height() > act.height())
    return strips, gates


class Row:
    """MOS PCells side by side; then (finish) their gate bars and the strips' joins.

    part(): one PCell, its active's lower-left at (x0, y0), len(gates) fingers wf wide and l long;
    strips: each S/D strip's net, left to right; gates: each finger's net; tops: each finger's gate
    bar above its active (True) or below. A bar is poly over the fingers of a run (consecutive
    fingers of one net and side), a contact a finger, and Metal1, which joins the runs of one net
    along the row where no other net's bar lies between them on that side, nor an active.
    finish(rails, straps): a strip whose net is in rails {net: y} runs on Metal1 to y (a rail or a
    tie); one beside a finger whose bar is on its own net runs to that bar (a diode, a dummy);
    straps {net: (y, [x...])}: that net's other strips join on a Metal2 strap at y, drawn out to
    the x given (trunks). A Metal1 run that would cross another net's bar stops the script."""

    def __init__(self, k):
        self.k, self.strips, self.fingers, self.bars, self.straps = k, [], [], [], {}

    def part(self, kind, x0, y0, wf, l, strips, gates, tops):
        if len(strips) != len(gates) + 1 or len(tops) != len(gates):
            raise SystemExit("a part needs one strip more than fingers: %s %s" % (strips, gates))
        made = self.k.pcell(kind, w=size(wf * len(gates)), l=size(l), ng=str(len(gates)))
        self.k.place(made, x0, y0)
        sx, gx = geometry(self.k, made)
        if len(sx) != len(strips) or len(gx) != len(gates):
            raise SystemExit("%s: %d strips and %d fingers drawn, %d and %d wanted" % (kind, len(sx), len(gx), len(strips), len(gates)))
        first = len(self.fingers)
        for i, (x, net, top) in enumerate(zip(gx, gates, tops)):
            self.fingers.append(dict(x=x0 + x, net=net, top=top, l=l, y=y0 + wf + BAR if top else y0 - BAR,
                                     edge=y0 + wf if top else y0, part=first))
        for j, (x, net) in enumerate(zip(sx, strips)):
            beside = [self.fingers[first + i] for i in (j - 1, j) if 0 <= i < len(gates)]
            self.strips.append(dict(x=x0 + x, net=net, y0=y0, y1=y0 + wf, beside=beside))

    def finish(self, rails=None, straps=None):
        k, rails, straps = self.k, rails or {}, straps or {}
        # poly bars by runs within a part, one contact a finger
        runs = []
        for f in self.fingers:
            last = runs[-1][-1] if runs else None
            if last and last["part"] == f["part"] and last["net"] == f["net"] and last["top"] == f["top"]:
                runs[-1].append(f)
            else:
                runs.append([f])
        for run in runs:
            a, b, f = run[0], run[-1], run[0]
            lo, hi = (f["edge"] + 0.17, f["edge"] + BAR + 0.18) if f["top"] else (f["edge"] - BAR - 0.18, f["edge"] - 0.17)
            k.box("GatPoly", a["x"] - a["l"] / 2, lo, b["x"] + b["l"] / 2, hi)
            for g in run:
                k.box("Cont", g["x"] - 0.08, g["y"] - 0.08, g["x"] + 0.08, g["y"] + 0.08)
        # Metal1 bars: fingers of one side and height in x order, merged while the net stays
        for key in sorted({(f["top"], round(f["y"], 4)) for f in self.fingers}):
            line = sorted((f for f in self.fingers if (f["top"], round(f["y"], 4)) == key), key=lambda f: f["x"])
            for f in line:
                last = self.bars[-1] if self.bars and self.bars[-1]["key"] == key else None
                clear = last and not any(last["x2"] < s["x"] < f["x"] and s["y0"] - 0.3 < f["y"] < s["y1"] + 0.3
                                         for s in self.strips)
                if clear and last["net"] == f["net"]:
                    self.bars[-1]["x2"] = f["x"] + 0.13
                else:
                    self.bars.append(dict(key=key, net=f["net"], top=f["top"], y=f["y"], x1=f["x"] - 0.13, x2=f["x"] + 0.13))
                f["bar"] = self.bars[-1]
        # strips to rails or to their own bars
        for s in self.strips:
            own = [f for f in s["beside"] if f["net"] == s["net"]]
            if s["net"] in rails:
                target = rails[s["net"]]
            elif own:
                target = own[0]["y"]
            else:
                continue
            for f in own:
                f["bar"]["x1"], f["bar"]["x2"] = min(f["bar"]["x1"], s["x"] - 0.08), max(f["bar"]["x2"], s["x"] + 0.08)
            up = target > s["y1"]
            lo, hi = (s["y1"], target) if up else (target, s["y0"])
            for bar in self.bars:
                if bar["net"] != s["net"] and bar["top"] == up and lo - 0.31 < bar["y"] < hi + 0.31 \
                        and bar["x1"] - 0.26 < s["x"] < bar["x2"] + 0.26:
                    raise SystemExit("the %s strip at x %.2f would cross the %s bar" % (s["net"], s["x"], bar["net"]))
            k.box("Metal1", s["x"] - 0.08, lo - (0.0 if up else 0.1), s["x"] + 0.08, hi + (0.1 if up else 0.0))
        for bar in self.bars:
            k.box("Metal1", bar["x1"], bar["y"] - 0.13, bar["x2"], bar["y"] + 0.13)
        # Metal2 straps
        for net, (y, extra) in straps.items():
            xs = [s["x"] for s in self.strips if s["net"] == net]
            if not xs:
                raise SystemExit("no %s strip for its strap" % net)
            for x in xs:
                k.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                k.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            x1, x2 = min(xs + list(extra)) - 0.15, max(xs + list(extra)) + 0.15
            k.box("Metal2", x1, y - STRAP / 2, x2, y + STRAP / 2)
            self.straps[net] = (x1, x2, y)
        return self

    def bar(self, net, top=None, x=None):
        """The Metal1 bar of net (on that side; the one that spans x)."""
        found = [b for b in self.bars if b["net"] == net and top in (None, b["top"])
                 and (x is None or b["x1"] <= x <= b["x2"])]
        if len(found) != 1:
            raise SystemExit("%d bars of %s (top %s, x %s)" % (len(found), net, top, x))
        return found[0]


def units(pattern, a, b, dummy, width, dummy_width):
    """x0 of each PCell of a centred row: a dummy, the units of pattern ('ABBAABBA'), a dummy.
    Returns [(x0, 'D' or 'A' or 'B')]."""
    widths = [dummy_width] + [width] * len(pattern) + [dummy_width]
    x = -(sum(widths) + GAP * (len(widths) - 1)) / 2
    out = []
    for w, kind in zip(widths, "D" + pattern + "D"):
        out.append((x, kind))
        x += w + GAP
    return out


def act(ng, l):
    """Width of a MOS PCell's active: ng fingers of length l."""
    return ng * (l + 0.38) + 0.3


def wire(k, layer, x1, y1, x2, y2, w=STRAP):
    """A straight wire w wide from (x1, y1) to (x2, y2), its ends w/2 beyond them."""
    if abs(y1 - y2) > 1e-9 and abs(x1 - x2) > 1e-9:
        raise SystemExit("a wire is straight: (%g, %g) to (%g, %g)" % (x1, y1, x2, y2))
    k.box(layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def extend(k, bar, x):
    """Metal1 of a gate bar drawn out to x (for a via there)."""
    k.box("Metal1", min(bar["x1"], x - 0.145), bar["y"] - 0.13, max(bar["x2"], x + 0.145), bar["y"] + 0.13)


def cap(k, x0, y0, outer):
    """A cap_cmim unit, its MIM's lower-left at (x0, y0). Its pins on Metal4: the bottom plate's by
    a Via4 in the plate's margin below the MIM at the outer corner (outer: -1 left, +1 right), the
    top plate's by a TopMetal1 tab up past the plate to a Metal5 island, TopVia1 and Via4 there.
    Returns ((x, y) bottom, (x, y) top)."""
    k.place(k.pcell("cmim", w=size(CAP), l=size(CAP)), x0, y0)
    xb = x0 + 0.3 if outer < 0 else x0 + CAP - 0.3
    k.via(xb, y0 - 0.3, 4, 5)
    xc, yi = x0 + CAP / 2, y0 + CAP + 0.6 + 0.3 + 0.31
    k.box("TopMetal1", xc - 0.82, y0 + CAP - 0.2, xc + 0.82, yi + 0.63)
    k.via(xc, yi, 4, 6)
    return (xb, y0 - 0.3), (xc, yi)


# ---------------------------------------------------------------- the cell

PAIR_GATES = []   # (net, x, y) of each input-pair finger's centre, for the centroid check


def rows(k):
    """The MOS rows, their straps and the trunks' vias. Returns {(net, x): [y ...]}, where each
    Metal3 trunk meets what it joins."""
    trunks = {}   # (net, x) -> [y ...] where the trunk meets a strap or a bar

    def meet(net, x, y, strap=False):
        """The trunk of net at x reaches y; strap: it meets a Metal2 strap there (Via2)."""
        trunks.setdefault((net, x), []).append(y)
        if strap:
            k.via(x, y, 2, 3)

    # ---- N1: sinks (ABBA drains, dummies), loads ML2/ML1 and MB2/MB5 mirrored; sources to VSS
    wf, l = SINK
    n1 = Row(k)
    n1.part("nmos", -act(10, l) / 2, Y_N1, wf, l,
            ["VSS", "VSS", "FN", "VSS", "FP", "VSS", "FP", "VSS", "FN", "VSS", "VSS"],
            ["VSS"] + ["VCTRL"] * 8 + ["VSS"], [False] + [True] * 8 + [False])
    n1.part("nmos", -X_G - 0.15, Y_N1, LOAD[0], LOAD[1], ["GP", "VSS"], ["VBN"], [True])
    n1.part("nmos", X_G + 0.15 - act(1, LOAD[1]), Y_N1, LOAD[0], LOAD[1], ["VSS", "GN"], ["VBN"], [True])
    n1.part("nmos", -X_VCP - 0.15, Y_N1, MBN[0], MBN[1], ["VBN", "VSS"], ["VBN"], [True])
    n1.part("nmos", X_VCP + 0.15 - act(1, MBN[1]), Y_N1, MBN[0], MBN[1], ["VSS", "VCP"], ["VBN"], [True])
    n1.finish(rails={"VSS": RAIL}, straps={"FN": (Y_N1 + 1.2, [-X_F, X_F]), "FP": (Y_N1 + 2.4, [-X_F, X_F])})
    meet("FN", X_F, Y_N1 + 1.2, True)
    meet("FP", -X_F, Y_N1 + 2.4, True)
    y_small = Y_N1 + LOAD[0] / 2
    for net, x in (("GP", -X_G), ("GN", X_G), ("VCP", X_VCP)):
        k.via(x, y_small, 1, 3)
        meet(net, x, y_small)
    for s in (-1, 1):   # VBN: the loads' and MB2/MB5's bar out to the trunks, joined across on Metal4
        bar = n1.bar("VBN", True, s * X_G)
        extend(k, bar, s * X_VBN)
        k.via(s * X_VBN, bar["y"], 1, 4)
        meet("VBN", s * X_VBN, bar["y"])
    wire(k, "Metal4", -X_VBN, bar["y"], X_VBN, bar["y"])
    ctrl = n1.bar("VCTRL", True)   # VCTRL: the sinks' gate bar to Metal4, across to its trunks
    for s in (-1, 1):
        k.via(s * 2.2, ctrl["y"], 1, 4)
        k.via(s * X_CTRL, ctrl["y"], 3, 4)
        meet("VCTRL", s * X_CTRL, ctrl["y"])
    wire(k, "Metal4", -X_CTRL, ctrl["y"], X_CTRL, ctrl["y"])

    # ---- N2: cascodes MN3 (A) / MN4 (B) in units ABBAABBA, dummies; GN bars above, GP below
    wf, l = CASN
    n2 = Row(k)
    for x0, kind in units("ABBAABBA", "A", "B", "D", act(2, l), act(1, l)):
        if kind == "D":
            n2.part("nmos", x0, Y_N2, wf, l, ["VSS", "VSS"], ["VSS"], [True])
        elif kind == "A":
            n2.part("nmos", x0, Y_N2, wf, l, ["FN", "OUTN", "FN"], ["GN", "GN"], [True, True])
        else:
            n2.part("nmos", x0, Y_N2, wf, l, ["FP", "OUTP", "FP"], ["GP", "GP"], [False, False])
    ys = {"FN": Y_N2 + 1.0, "FP": Y_N2 + 1.8, "OUTN": Y_N2 + wf - 1.8, "OUTP": Y_N2 + wf - 1.0}
    n2.finish(rails={"VSS": Y_TIE}, straps={"FN": (ys["FN"], [-X_F, X_F]), "FP": (ys["FP"], [-X_F, X_F]),
                                           "OUTN": (ys["OUTN"], [-X_OUT, X_OUT]), "OUTP": (ys["OUTP"], [-X_OUT, X_OUT])})
    for net, x in (("FN", X_F), ("FP", -X_F), ("OUTN", X_OUT), ("OUTP", -X_OUT)):
        meet(net, x, ys[net], True)
    for net, top, xv, xt in (("GN", True, 9.6, X_G), ("GP", False, -7.0, -X_G)):
        bar = n2.bar(net, top)
        k.via(xv, bar["y"], 1, 2)
        wire(k, "Metal2", xv, bar["y"], xt, bar["y"])
        k.via(xt, bar["y"], 2, 3)
        meet(net, xt, bar["y"])

    # ---- P1: PMOS cascodes MP3 (A) / MP4 (B) in units ABBAABBA, dummies; VCP bars above
    wf, l = CASP
    p1 = Row(k)
    for x0, kind in units("ABBAABBA", "A", "B", "D", act(2, l), act(1, l)):
        if kind == "D":
            p1.part("pmos", x0, Y_P1, wf, l, ["VDD", "VDD"], ["VDD"], [False])
        elif kind == "A":
            p1.part("pmos", x0, Y_P1, wf, l, ["DN", "OUTN", "DN"], ["VCP", "VCP"], [True, True])
        else:
            p1.part("pmos", x0, Y_P1, wf, l, ["DP", "OUTP", "DP"], ["VCP", "VCP"], [True, True])
    ys = {"DN": Y_P1 + 1.0, "DP": Y_P1 + 1.8, "OUTN": Y_P1 + wf - 1.8, "OUTP": Y_P1 + wf - 1.0}
    p1.finish(rails={"VDD": WELL[1] + 1.0}, straps={"DN": (ys["DN"], []), "DP": (ys["DP"], []),
                                                    "OUTN": (ys["OUTN"], [-X_OUT, X_OUT]), "OUTP": (ys["OUTP"], [-X_OUT, X_OUT])})
    for net, x in (("DN", X_DRN), ("DP", -X_DRN), ("OUTN", X_OUT), ("OUTP", -X_OUT)):
        meet(net, x, ys[net], True)
    edge = units("ABBAABBA", "A", "B", "D", act(2, l), act(1, l))[0][0]
    k.box("pSD", edge - 0.18, Y_P1 - 0.3, -edge + 0.18, Y_P1 + wf + 0.3)   # one implant (units 0.6 um apart)
    vcp = p1.bar("VCP", True)
    extend(k, vcp, X_VCP)
    k.via(X_VCP, vcp["y"], 1, 3)
    meet("VCP", X_VCP, vcp["y"])

    # ---- P2: PMOS sources MP1/MP2 (ABBA drains, dummies), MB0/MB1 mirrored, MB6; sources to VDD
    wf, l = SRCP
    y2 = P2_TOP - wf
    p2 = Row(k)
    p2.part("pmos", -act(10, l) / 2, y2, wf, l,
            ["VDD", "VDD", "DN", "VDD", "DP", "VDD", "DP", "VDD", "DN", "VDD", "VDD"],
            ["VDD"] + ["IBIAS"] * 8 + ["VDD"], [True] + [False] * 8 + [True])
    p2.part("pmos", -6.82 - act(1, MBP[1]), y2, MBP[0], MBP[1], ["IBIAS", "VDD"], ["IBIAS"], [False])
    p2.part("pmos", 6.82, y2, MBP[0], MBP[1], ["VDD", "VBN"], ["IBIAS"], [False])
    p2.part("pmos", 11.4, y2, MB6[0], MB6[1], ["VDD", "VCP"], ["VCP"], [False])
    ys = {"DN": y2 + 1.0, "DP": y2 + 1.8, "VBN": y2 + 2.8}
    p2.finish(rails={"VDD": VDD_Y}, straps={"DN": (ys["DN"], [-X_DRN, X_DRN]), "DP": (ys["DP"], [-X_DRN, X_DRN]),
                                            "VBN": (ys["VBN"], [X_VBN])})
    for net, x in (("DN", X_DRN), ("DP", -X_DRN), ("VBN", X_VBN)):
        meet(net, x, ys[net], True)
    ib = p2.bar("IBIAS", False)
    k.via(0.0, ib["y"], 1, 3)
    meet("IBIAS", 0.0, ib["y"])
    mb6 = p2.bar("VCP", False)   # MB6's diode to the cascodes' gate bar below, on Metal2
    xj = mb6["x1"] + 0.13   # its finger's centre
    k.via(xj, mb6["y"], 1, 2)
    k.via(xj, vcp["y"], 1, 2)
    wire(k, "Metal2", xj, vcp["y"], xj, mb6["y"])

    # ---- P3: tail M0 (dummies), boosters MG2/MG1 mirrored; M0's sources to VDD
    wf, l = TAIL
    p3 = Row(k)
    p3.part("pmos", -act(10, l) / 2, Y_P3, wf, l,
            ["VDD", "VDD", "TAIL", "VDD", "TAIL", "VDD", "TAIL", "VDD", "TAIL", "VDD", "VDD"],
            ["VDD"] + ["IBIAS"] * 8 + ["VDD"], [False] + [True] * 8 + [False])
    p3.part("pmos", -9.5, Y_P3, BOOST[0], BOOST[1], ["TAIL", "GP", "TAIL"], ["FP", "FP"], [True, True])
    p3.part("pmos", 9.5 - act(2, BOOST[1]), Y_P3, BOOST[0], BOOST[1], ["TAIL", "GN", "TAIL"], ["FN", "FN"], [True, True])
    ys = {"TAIL": Y_P3 + 1.0, "G": Y_P3 + 2.2}
    p3.finish(rails={"VDD": VDD_Y + RAIL}, straps={"TAIL": (ys["TAIL"], [-X_TAIL, X_TAIL]),
                                                   "GP": (ys["G"], [-X_G]), "GN": (ys["G"], [X_G])})
    for net, x, y in (("TAIL", -X_TAIL, ys["TAIL"]), ("TAIL", X_TAIL, ys["TAIL"]), ("GP", -X_G, ys["G"]), ("GN", X_G, ys["G"])):
        meet(net, x, y, True)
    ib = p3.bar("IBIAS", True)
    k.via(0.0, ib["y"], 1, 3)
    meet("IBIAS", 0.0, ib["y"])
    for net, s in (("FP", -1), ("FN", 1)):
        bar = p3.bar(net, True)
        extend(k, bar, s * X_F)
        k.via(s * X_F, bar["y"], 1, 3)
        meet(net, s * X_F, bar["y"])

    # ---- P4, P5: the input pair, cross-quad (P4: A B B A, P5: B A A B; a letter = two 2-finger
    # units; A = M1: gate INP, drain FN; B = M2: gate INN, drain FP), a dummy finger at each end
    wf, l = PAIR
    for y0, order in ((Y_P4, "ABBA"), (Y_P5, "BAAB")):
        strips, gates, tops = ["TAIL", "TAIL"], ["TAIL"], [True]
        for letter in order:
            drain, gate = ("FN", "INP") if letter == "A" else ("FP", "INN")
            strips += [drain, "TAIL", drain, "TAIL"]
            gates += [gate] * 4
            tops += [gate == "INP"] * 4
        strips += ["TAIL"]
        gates += ["TAIL"]
        tops += [True]
        pr = Row(k)
        pr.part("pmos", -act(18, l) / 2, y0, wf, l, strips, gates, tops)
        PAIR_GATES.extend((f["net"], f["x"], y0 + wf / 2) for f in pr.fingers if f["net"] in ("INP", "INN"))
        first, second = ("FN", "FP") if order == "ABBA" else ("FP", "FN")
        ys = {"TAIL": y0 + 1.0, first: y0 + 4.0, second: y0 + 7.0}
        pr.finish(straps={"TAIL": (ys["TAIL"], [-X_TAIL, X_TAIL]), "FN": (ys["FN"], [-X_F, X_F]), "FP": (ys["FP"], [-X_F, X_F])})
        for net, x in (("TAIL", -X_TAIL), ("TAIL", X_TAIL), ("FN", X_F), ("FP", -X_F)):
            meet(net, x, ys[net], True)
        for net, top, x in (("INP", True, X_IN), ("INN", False, -X_IN)):
            bar = pr.bar(net, top)
            k.via(x, bar["y"], 1, 3)
            meet(net, x, bar["y"])
    return trunks


def cmfb(k, s, meet):
    """One side's CMFB, s = -1: the P side (left), +1: the N side, mirrored. u is the distance from
    the axis. Caps: the CC pair (OUT / VCTRL) below, the CS pair (A / B) above, columns from u 23.7
    and 33.0; the switches S6/S8, S2/S4, S1/S3, S5/S7 in a row under them (u 22 to 30), their
    gates on the phase lines along the row's foot, a substrate tie under those."""
    a, b, out = ("AP", "BP", "OUTP") if s < 0 else ("AN", "BN", "OUTN")
    pins = {}
    for y0, top_net, bottom_net in ((CAP_Y[0], out, "VCTRL"), (CAP_Y[1], a, b)):
        for u_in in (23.7, 33.0):
            x0 = u_in if s > 0 else -(u_in + CAP)
            bottom, top = cap(k, x0, y0, s)
            pins.setdefault(bottom_net, []).append(bottom)
            pins.setdefault(top_net, []).append(top)
    # the switches: (u0, gate, inner strip's net, outer strip's net)
    sw = Row(k)
    for u0, gate, inner, outer in ((22.0, "P2", b, "VCTRL"), (24.4, "P1", "VBN", b), (26.8, "P1", "VOCM", a), (29.2, "P2", a, out)):
        x0 = u0 if s > 0 else -(u0 + act(1, SWITCH[1]))
        sw.part("nmosHV", x0, Y_SW, SWITCH[0], SWITCH[1], [inner, outer] if s > 0 else [outer, inner], [gate], [False])
    sw.finish()
    k.box("ThickGateOx", s * 21.6, Y_SW - 1.05, s * 31.4, Y_SW + 0.95)
    # Metal4 lines: (net, y, u from, u to); the switch strips rise on Metal3 to their net's line
    lines = {"VBN": (57.5, X_VBN), "VCTRL": (CAP_Y[0] - 0.3, X_CTRL), out: (pins[out][0][1], X_OUT),
             b: (CAP_Y[1] - 0.3, None), a: (pins[a][0][1], None), "VOCM": (TOP_LINES["VOCM"], None)}
    ends = {net: [abs(p[0]) for p in pins.get(net, [])] for net in lines}
    for st in sw.strips:
        net, x = st["net"], st["x"]
        y = lines[net][0]
        k.box("Metal1", x - 0.15, Y_SW + SWITCH[0] / 2 - 0.18, x + 0.15, Y_SW + SWITCH[0] / 2 + 0.18)   # least area
        k.via(x, Y_SW + SWITCH[0] / 2, 1, 3)
        wire(k, "Metal3", x, Y_SW + SWITCH[0] / 2, x, y)
        k.via(x, y, 3, 4)
        ends[net].append(abs(x))
    for net, (y, trunk) in lines.items():
        if net == "VOCM":
            continue   # the top line, drawn across the cell
        us = ends[net] + ([trunk] if trunk else [])
        wire(k, "Metal4", s * min(us), y, s * max(us), y)
        if trunk:
            k.via(s * trunk, y, 3, 4)
            meet(net, s * trunk, y)
    # phases: drops from the bars to the lines along the foot, up the outer edge to the top lines
    for gate, u_drops, y_line, u_up in (("P1", [26.165], Y_SW - 1.3, 47.6), ("P2", [21.5, 31.0], Y_SW - 2.0, 47.0)):
        for u in u_drops:
            bar = sw.bar(gate, False, None if gate == "P1" else s * (22.565 if u < 25 else 29.765))
            extend(k, bar, s * u)
            k.via(s * u, bar["y"], 1, 3)
            wire(k, "Metal3", s * u, bar["y"], s * u, y_line)
            k.via(s * u, y_line, 3, 4)
        wire(k, "Metal4", s * min(u_drops), y_line, s * u_up, y_line)
        k.via(s * u_up, y_line, 3, 4)
        wire(k, "Metal3", s * u_up, y_line, s * u_up, TOP_LINES[gate])
        k.via(s * u_up, TOP_LINES[gate], 3, 4)
    # substrate tie under the switches, its Metal1 to the substrate ring
    tie_half = WIDTH / 2 - 0.2 - 1.0
    k.place(k.pcell("ptap1", w=size(tie_half - 0.5 - 21.0), l="0.8u"), 21.0 if s > 0 else -(tie_half - 0.5), Y_SW - 2.4)
    k.box("Metal1", s * 21.2, Y_SW - 2.37, s * (tie_half + 0.03), Y_SW - 1.63)


def draw(layout):
    """Draws gailad_ota into layout (dbu 1 nm) as one flat cell, and returns it. The kit's PCell
    variants it used stay in the layout, unplaced (PCell variants are shared within a layout, so
    the caller prunes what is left over when it is done)."""
    top = layout.create_cell(CELL)
    k = Kit(layout, top)
    del PAIR_GATES[:]
    trunks = rows(k)

    def meet(net, x, y):
        trunks.setdefault((net, x), []).append(y)

    # rails: VSS over the substrate ring's bottom side; VDD on Metal2 across, Metal1 over an NWell
    # tie inside the well (the substrate ring's sides are Metal1 too)
    w2 = WIDTH / 2
    for layer in ("Metal1", "Metal2"):
        k.box(layer, -w2, 0.0, w2, RAIL)
    k.via(0.0, RAIL / 2, 1, 2, w=WIDTH - 1.0, h=RAIL - 0.2)
    inner = WELL[0] - 1.3
    k.box("Metal2", -w2, VDD_Y, w2, VDD_Y + RAIL)
    k.box("Metal1", -(WELL[0] - 0.03), VDD_Y, WELL[0] - 0.03, VDD_Y + RAIL)
    k.via(0.0, VDD_Y + RAIL / 2, 1, 2, w=2 * WELL[0] - 1.0, h=RAIL - 0.2)
    k.place(k.pcell("ntap1", w=size(2 * inner), l="1u"), -inner, VDD_Y + (RAIL - 1.0) / 2)
    # tie rings and the NWell; the substrate tie strip between the NMOS rows and the well
    k.ring("ptap1", -w2 + 0.2, RING[0], w2 - 0.2, RING[1], 1.0)
    k.ring("ntap1", -WELL[0], WELL[1], WELL[0], WELL[2], 1.0)
    k.box("NWell", -WELL[0] - 0.24, WELL[1] - 0.24, WELL[0] + 0.24, WELL[2] + 0.24)
    half = w2 - 2.5
    k.place(k.pcell("ptap1", w=size(2 * half), l="1u"), -half, Y_TIE)
    for s in (-1, 1):
        k.box("Metal1", s * (half - 0.5), Y_TIE + 0.03, s * (w2 - 1.2 + 0.03), Y_TIE + 0.97)
    # the CMFB, both sides
    for s in (-1, 1):
        cmfb(k, s, meet)
    # top edge: the phase and VOCM lines across, the pins' stubs
    for net, y in TOP_LINES.items():
        u = {"P1": 47.6, "P2": 47.0, "VOCM": 26.95}[net]
        wire(k, "Metal4", -u, y, u, y)
        x = PINS[net][0]
        k.via(x, y, 3, 4)
        meet(net, x, y)
        meet(net, x, HEIGHT - 0.15)
    for net in ("INN", "INP", "OUTP", "OUTN"):
        meet(net, PINS[net][0], HEIGHT - 0.15)
    meet("IBIAS", 0.0, 0.15)
    for (net, x), ys in trunks.items():
        wire(k, "Metal3", x, min(ys), x, max(ys))
    k.box("Metal3", PINS["VDDH"][0] - PIN_W / 2, HEIGHT - PIN_L, PINS["VDDH"][0] + PIN_W / 2, HEIGHT)
    # ports
    for net, (x, y, layer) in PINS.items():
        if net in ("VDD", "VSS"):
            for e in (-1, 1):
                k.label(net, e * w2 - (PIN_L if e > 0 else 0), y - RAIL / 2, e * w2 + (PIN_L if e < 0 else 0), y + RAIL / 2, layer)
        else:
            inward = PIN_L if y < HEIGHT / 2 else -PIN_L
            k.label(net, x - PIN_W / 2, min(y, y + inward), x + PIN_W / 2, max(y, y + inward), layer)
    top.flatten(-1, False)
    return top


def centroids():
    """(x, y) of the input pair's INP and INN finger centres' mean, as drawn."""
    out = {}
    for net in ("INP", "INN"):
        pts = [(x, y) for n, x, y in PAIR_GATES if n == net]
        out[net] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    return out


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other)   # the PCell variants, flattened into it
    box = cell.dbbox()
    if abs(box.left + WIDTH / 2) > 1e-6 or abs(box.right - WIDTH / 2) > 1e-6 or box.bottom < -1e-6 or box.top > HEIGHT + 1e-6:
        raise SystemExit("the drawing %s leaves the outline %g x %g" % (box, WIDTH, HEIGHT))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    c = centroids()
    print("%s: %s, %.1f x %.1f um = %.0f um2 (outline %g x %g)" % (path, CELL, box.width(), box.height(),
                                                              box.width() * box.height(), WIDTH, HEIGHT))
    print("input pair centroids: INP (%.4f, %.4f), INN (%.4f, %.4f) um" % (c["INP"] + c["INN"]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                            "build", "gds", CELL + ".gds"))
