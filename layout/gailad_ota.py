#!/usr/bin/env python3
"""Layout of gailad_ota (the folded-cascode OTA with its SC CMFB), drawn by hand as a klayout.db script.

    $PYTHON_EXE layout/gailad_ota.py [OUT.gds]      (default build/gds/gailad_ota.gds; `make ota-layout`)
    from gailad_ota import draw, WIDTH, HEIGHT, PINS  (a script that instances it: draw(layout) -> cell)

Every coordinate is chosen here, for matching; no netlist is read (LVS against cells/gailad_ota.sp
proves that the drawing is the circuit). The sizes below are that file's, as literals.

Outline: the symmetry axis at x = 0, the bottom edge at y = 0; WIDTH x HEIGHT um. The P half of the
circuit (INN, FP, GP, DP, OUTP, AP, BP) lies at the left, the N half mirrored at the right.
Rows, bottom to top, each centred on the axis; a unit is two fingers around one drain:
- VSS rail (Metal1 and Metal2, RAIL um wide, labelled at both ends) on the substrate ring's bottom side;
- N1a, N1b: the folding sinks MN1 (A) and MN2 (B), eight units a row, N1a ABBAABBA and N1b
  BAABBAAB, each row one shared-source device with a dummy finger at each end and two more
  fingers beyond: dummies, but at N1b's right end MR1 (the VBR replica's sink finger) and a dummy
  beyond it; their gate bars (VCTRL) face each other as one Metal1 plate; N1a's sources run down
  to the VSS rail, N1b's up to a substrate tie (Metal2 over it, as over the rail: N1b's straps are
  the mirror image of N1a's); beside N1a the booster loads ML2/ML1 and MB2/MB5, mirrored about the
  axis, and MR4 (the replica booster's load) beside MB5;
- N2: the NMOS cascodes MN3 (A) / MN4 (B) in twelve units ABABBBAAABAB (A at one end, B at the
  other: the row's mirror image swaps them), dummies at the ends; MR2 (the replica's cascode)
  beside it at the right;
- a substrate tie strip, then the NWell with its tie ring:
- P1a, P1b: the PMOS cascodes MP3 (A) / MP4 (B), six units a row, P1a ABBAAB and P1b BAABBA,
  a VDD strap in each and their straps in alternate orders; MB4 (the replica's cascode) left of P1b;
- P2: the PMOS sources MP1/MP2 as one device, drains ABBABAAB, dummy fingers; MB3 and MB0 left,
  MB1 and MB6 right;
- VDD rail (Metal2 across the cell, Metal1 over an NWell tie inside the well, labelled at both
  ends), between P2 and P3 so that the tail and the sources draw from it alike on both sides;
- P3: the tail M0 (one device, drains TAIL, dummy fingers), the boosters MG2/MG1 and the
  replica's pair halves MR6/MR5 mirrored, the replica booster MR3 at the right;
- P4, P5: the input pair as a cross-quad: P4 is A B B A, P5 is B A A B (A = M1, B = M2, a letter
  two units), a dummy finger at each row end; both devices' centroids on the axis, between the
  two rows;
- the CMFB at the upper left and right, mirrored: the two CC and two CS units of a side (cap_cmim
  7.5 um) and its four switches, their gates contacted 1 um below them and dropped straight to the
  phase lines (Metal4) along the row's foot, drains and sources leaving upwards; S9 (the dummy
  switch on VCS) on the N side alone, its Metal3 and Metal4 wiring mirrored on the P side; VSS
  shields on Metal4 between the phase lines and VCTRL's and VBR's lines, and between the A plates'
  line and the phase and VOCM lines along the top edge.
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
SINK = (2.5, 0.5)     # MN1, MN2: w=40u l=0.5u ng=16 each: rows N1a, N1b of 16 fingers, drains ABBAABBA / BAABBAAB
CASN = (10.0, 0.5)    # MN3, MN4: w=120u l=0.5u ng=12 each: six 2-finger units each, ABBAABBAABBA
LOAD = (2.4, 1.5)     # ML1, ML2: w=2.4u l=1.5u
MBN = (3.0, 0.5)      # MB2, MB5: w=3u l=0.5u
CASP = (7.0, 1.25)    # MP3, MP4: w=84u l=1.25u ng=12 each: rows P1a, P1b of six units, ABBAAB / BAABBA
SRCP = (4.5, 0.5)     # MP1, MP2: w=36u l=0.5u ng=8 each: one 16-finger device, drains ABBAABBA
MBP = (4.0, 0.5)      # MB0, MB1: w=4u l=0.5u
MB3 = (2.25, 0.5)     # MB3 (the replica's PMOS source, 1/16 of MP1): w=2.25u l=0.5u
MB4 = (5.25, 1.25)    # MB4 (its cascode, 1/16 of MP3): w=5.25u l=1.25u
MB6 = (0.6, 0.5)      # MB6: w=0.6u l=0.5u
TAIL = (7.0, 0.5)     # M0: w=56u l=0.5u ng=8: one 8-finger device
PAIR = (8.0, 0.5)     # M1, M2: w=128u l=0.5u ng=16 each: eight 2-finger units each, four a row
BOOST = (5.5, 1.0)    # MG1, MG2: w=11u l=1u ng=2
MR3 = (3.6, 1.0)      # MR3 (the replica booster): w=3.6u l=1u
MR56 = (4.0, 0.5)     # MR5, MR6 (the replica's pair halves): w=4u l=0.5u
MR1 = (2.5, 0.5)      # MR1 (one sink finger): w=2.5u l=0.5u
MR2 = (6.65, 0.5)     # MR2 (the replica's NMOS cascode): w=13.3u l=0.5u ng=2
MR4 = (0.8, 1.5)      # MR4 (the replica booster's load, 1/3 of ML1): w=0.8u l=1.5u
SWITCH = (0.3, 0.45)  # S1-S8: sg13_hv_nmos w=0.3u l=0.45u
DUMMY_SW = (0.4, 0.45)  # S9, the dummy switch on VCS: w=0.4u l=0.45u
CAP = 7.5             # CC1-CC4, CS1-CS4: cap_cmim w=7.5u l=7.5u

# ---------------------------------------------------------------- the floorplan (um)
RAIL = 2.4                     # VSS at y 0..RAIL, VDD at VDD_Y..VDD_Y + RAIL
VDD_Y = 49.6
Y_N1A, Y_N1B = 3.2, 7.0        # active bottoms of the rows (P2: all its devices' bottoms)
Y_TIE1 = 10.2                  # substrate tie over N1b (its sources run up to it)
Y_N2 = 12.4
Y_TIE = 23.8                   # substrate tie strip between the NMOS and the NWell
Y_P1A, Y_P1B = 27.5, 35.7
P2_TOP = VDD_Y - 0.9
Y_P3 = VDD_Y + RAIL + 0.9
Y_P4 = 61.3
Y_P5 = 70.7
WELL = (18.5, 25.6, 80.9)      # NWell tie ring: half width, bottom, top (outer edges of its ties)
RING = (0.7, HEIGHT - 1.0)     # substrate tie ring around the cell: bottom and top
N1_FINGERS = 22                # the sink rows: 16 sink fingers, a dummy at each end, two more fingers at each end
X_JOG, Y_JOG = 13.4, 7.4       # MR1's gate line: right at its bar, up at X_JOG, on to the VBR trunk at Y_JOG
GAP = 0.6                      # between the PCells of a row of units (0.4 in N2 and the PMOS cascodes' rows)
BAR = 0.36                     # a gate bar's centre from its active edge
STRAP = 0.3                    # Metal2 straps and Metal3/4 lines
CAP_Y = (59.0, 70.4)           # the CMFB's cap rows (MIM bottoms)
Y_SW = 54.6                    # the CMFB switches' active bottom
SW_BAR, SW_PAD = 1.0, 0.45     # their gate contacts this far below the active, drain/source vias above it
Y_PHASE = {"P1": Y_SW - SW_BAR, "P2": Y_SW - SW_BAR - 0.7}   # Metal4 phase lines along the switches' foot
Y_SHIELD = (56.4, 80.3)        # VSS lines on Metal4 beside the phase lines (cmfb)
# unit orders of the single-row pairs: A and B each other's mirror image (A at one end, B at the
# other), each device's centroid on the axis, so that FN/FP and DN/DP see the same neighbours
N2_ORDER = "ABABBBAAABAB"      # MN3 (A), MN4 (B)
P2_ORDER = "ABBABAAB"          # MP1 (A, drains DN), MP2 (B)
X_S9 = 36.0                    # S9 (N side): under the outer CC unit, 6 um from S7's OUTN strip
TOP_LINES = {"P1": 81.4, "P2": 82.1, "VOCM": 82.8}   # Metal4 lines across the top edge
# trunks (Metal3, x of the P half; the N half's at -x) and their nets
X_IN, X_DRN, X_TAIL, X_F, X_G, X_OUT, X_CTRL = 2.5, 3.5, 6.0, 10.0, 12.5, 14.0, 20.8
X_VCP, X_VBN, X_VBR, X_GR, X_XR = 15.3, 16.3, 17.2, 18.1, 19.0   # VCP, GR, XR: right only
# Metal4 lines across the NMOS rows: VBN (left to right), VCTRL, VBR (left to right)
Y4_VBN, Y4_CTRL, Y4_VBR = 1.2, 8.25, 9.0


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
    straps {net: (y, [x...])}: that net's other strips that span y join on a Metal2 strap at y,
    drawn out to the x given (trunks). A Metal1 run that would cross another net's bar stops the script."""

    def __init__(self, k, bar=None):
        self.k, self.strips, self.fingers, self.bars, self.straps, self.boxes = k, [], [], [], {}, []
        self.bar_gap = BAR if bar is None else bar   # the gate bars' centres from the active's edge

    def part(self, kind, x0, y0, wf, l, strips, gates, tops):
        if len(strips) != len(gates) + 1 or len(tops) != len(gates):
            raise SystemExit("a part needs one strip more than fingers: %s %s" % (strips, gates))
        made = self.k.pcell(kind, w=size(wf * len(gates)), l=size(l), ng=str(len(gates)))
        self.k.place(made, x0, y0)
        self.boxes.append((x0, y0, x0 + act(len(gates), l), y0 + wf))
        sx, gx = geometry(self.k, made)
        if len(sx) != len(strips) or len(gx) != len(gates):
            raise SystemExit("%s: %d strips and %d fingers drawn, %d and %d wanted" % (kind, len(sx), len(gx), len(strips), len(gates)))
        first = len(self.fingers)
        for i, (x, net, top) in enumerate(zip(gx, gates, tops)):
            self.fingers.append(dict(x=x0 + x, net=net, top=top, l=l, y=y0 + wf + self.bar_gap if top else y0 - self.bar_gap,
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
            gap = self.bar_gap
            lo, hi = (f["edge"] + 0.17, f["edge"] + gap + 0.18) if f["top"] else (f["edge"] - gap - 0.18, f["edge"] - 0.17)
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
            if bar["x2"] - bar["x1"] < 0.36:   # a single finger's: widened to Metal1's least area
                c = (bar["x1"] + bar["x2"]) / 2
                bar["x1"], bar["x2"] = min(bar["x1"], c - 0.18), max(bar["x2"], c + 0.18)
            k.box("Metal1", bar["x1"], bar["y"] - 0.13, bar["x2"], bar["y"] + 0.13)
        # Metal2 straps
        for net, (y, extra) in straps.items():
            xs = [s["x"] for s in self.strips if s["net"] == net and s["y0"] + 0.2 <= y <= s["y1"] - 0.2]
            if not xs:
                raise SystemExit("no %s strip for its strap" % net)
            for x in xs:
                k.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                k.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            x1, x2 = min(xs + list(extra)) - 0.15, max(xs + list(extra)) + 0.15
            k.box("Metal2", x1, y - STRAP / 2, x2, y + STRAP / 2)
            self.straps[net] = (x1, x2, y)
        return self

    def implant(self):
        """pSD over the whole row (its PCells' own implants stand 0.24 um apart where they are 0.6
        um apart, under pSD.b's 0.31)."""
        x1, y1 = min(b[0] for b in self.boxes), min(b[1] for b in self.boxes)
        x2, y2 = max(b[2] for b in self.boxes), max(b[3] for b in self.boxes)
        self.k.box("pSD", x1 - 0.18, y1 - 0.3, x2 + 0.18, y2 + 0.3)

    def bar(self, net, top=None, x=None):
        """The Metal1 bar of net (on that side; the one that spans x)."""
        found = [b for b in self.bars if b["net"] == net and top in (None, b["top"])
                 and (x is None or b["x1"] <= x <= b["x2"])]
        if len(found) != 1:
            raise SystemExit("%d bars of %s (top %s, x %s)" % (len(found), net, top, x))
        return found[0]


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


def row_of_units(pattern, a, b, dummy, width, dummy_width, gap):
    """The PCells of a centred row: a dummy, the units of pattern ('ABBAAB'), a dummy, gap apart.
    Returns [(x0, part)] with part one of a, b, dummy."""
    parts = [dummy] + [a if c == "A" else b for c in pattern] + [dummy]
    widths = [dummy_width] + [width] * len(pattern) + [dummy_width]
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    out = []
    for w, part in zip(widths, parts):
        out.append((x, part))
        x += w + gap
    return out


def shared_row(order, source, drain_a, drain_b, gate_a, gate_b, dummy_gate):
    """Strips and gates of a multi-finger device of 2-finger units sharing their sources: a
    dummy finger at each end, units in order ('ABBAABBA'). Returns (strips, gates)."""
    strips, gates = [source, source], [dummy_gate]
    for letter in order:
        strips += [drain_a if letter == "A" else drain_b, source]
        gates += [gate_a if letter == "A" else gate_b] * 2
    return strips + [source], gates + [dummy_gate]


def rows(k):
    """The MOS rows, their straps and the trunks' vias. Returns {(net, x): [y ...]}, where each
    Metal3 trunk meets what it joins."""
    trunks = {}

    def meet(net, x, y, strap=False):
        """The trunk of net at x reaches y; strap: it meets a Metal2 strap there (Via2)."""
        trunks.setdefault((net, x), []).append(y)
        if strap:
            k.via(x, y, 2, 3)

    # ---- N1a, N1b: the folding sinks, MN1 (A: drain FN) and MN2 (B: drain FP), 2-finger units,
    # N1a ABBAABBA and N1b BAABBAAB (cross-coupled rows), a dummy finger at each end; the gate bars
    # (VCTRL) face each other and are one Metal1 plate; N1a's sources run down to the VSS rail,
    # N1b's up to a substrate tie whose Metal1 runs down to the rail at both ends
    # Each row has two more fingers at each end: dummies, but at N1b's right end MR1 (the CMFB
    # reference's replica of one sink finger, gate VBR, drain XR, its bar below) with a dummy
    # beyond it (gate, drain and source on XR: a shorted device), so that it sits in the sinks' own
    # active with a finger on either side.
    wf, l = SINK
    for y0, order, up in ((Y_N1A, "ABBAABBA", False), (Y_N1B, "BAABBAAB", True)):
        strips, gates = shared_row(order, "VSS", "FN", "FP", "VCTRL", "VCTRL", "VSS")
        tops = [up] + [not up] * 16 + [up]
        if up:
            strips, gates, tops = ["VSS"] * 2 + strips + ["XR", "XR"], ["VSS"] * 2 + gates + ["VBR", "XR"], [up] * 3 + tops[1:] + [not up, up]
        else:
            strips, gates, tops = ["VSS"] * 2 + strips + ["VSS"] * 2, ["VSS"] * 2 + gates + ["VSS"] * 2, [up] * 2 + tops + [up] * 2
        r = Row(k)
        r.part("nmos", -act(N1_FINGERS, l) / 2, y0, wf, l, strips, gates, tops)
        ys = {"FN": y0 + 0.8, "FP": y0 + 1.8} if not up else {"FN": y0 + 0.7, "FP": y0 + 1.7}   # mirror images
        straps = {n: (y, [-X_F, X_F]) for n, y in ys.items()}
        if up:
            straps["XR"] = (y0 + wf - 0.2, [X_XR])   # MR1's drain, above FP's strap
        r.finish(rails={"VSS": Y_TIE1 if up else RAIL}, straps=straps)
        meet("FN", X_F, ys["FN"], True)
        meet("FP", -X_F, ys["FP"], True)
        if not up:
            ctrl = r.bar("VCTRL", True)
        else:
            top = r.bar("VCTRL", False)
            k.box("Metal1", ctrl["x1"], ctrl["y"], ctrl["x2"], top["y"])   # the two bars as one plate
            meet("XR", X_XR, y0 + wf - 0.2, True)
            mr1 = r.bar("VBR", False)   # MR1's gate: Metal2 right, over the loads, to the VBR trunk
            xg = (mr1["x1"] + mr1["x2"]) / 2
            k.via(xg, mr1["y"], 1, 2)
            wire(k, "Metal2", xg, mr1["y"], X_JOG, mr1["y"])
            wire(k, "Metal2", X_JOG, mr1["y"], X_JOG, Y_JOG)
            wire(k, "Metal2", X_JOG, Y_JOG, X_VBR, Y_JOG)
            meet("VBR", X_VBR, Y_JOG, True)
    y_ctrl = (ctrl["y"] + top["y"]) / 2
    half = act(N1_FINGERS, l) / 2 + 0.62   # its Metal1 legs 0.17 um beyond the rows' ends
    k.place(k.pcell("ptap1", w=size(2 * half), l="1u"), -half, Y_TIE1)
    k.via(0.0, Y_TIE1 + 0.5, 1, 2, w=2 * half - 0.6, h=0.8)   # Metal2 over it: N1b's straps see what N1a's see below
    for s in (-1, 1):
        k.box("Metal1", s * (half - 0.45), RAIL - 0.1, s * (half - 0.15), Y_TIE1 + 0.5)
    for s in (-1, 1):   # VCTRL: the plate to Metal4, across to its trunks
        k.via(s * 2.2, y_ctrl, 1, 4)
        wire(k, "Metal4", s * 2.2, y_ctrl, s * 2.2, Y4_CTRL)
        k.via(s * X_CTRL, Y4_CTRL, 3, 4)
        meet("VCTRL", s * X_CTRL, Y4_CTRL)
    wire(k, "Metal4", -X_CTRL, Y4_CTRL, X_CTRL, Y4_CTRL)

    # ---- beside N1a: the booster loads ML2/ML1 and MB2/MB5 mirrored, gates VBN, sources to VSS
    n1 = {-1: Row(k), 1: Row(k)}   # one a side: their VBN bars are joined on Metal4, not across the sinks
    n1[-1].part("nmos", -X_VCP - 0.15, Y_N1A, MBN[0], MBN[1], ["VBN", "VSS"], ["VBN"], [True])
    y_load = Y_N1A + MBN[0] - LOAD[0]   # top-aligned with MB2/MB5: one VBN bar a side
    n1[-1].part("nmos", -X_G - 0.15, y_load, LOAD[0], LOAD[1], ["GP", "VSS"], ["VBN"], [True])
    n1[1].part("nmos", X_G + 0.15 - act(1, LOAD[1]), y_load, LOAD[0], LOAD[1], ["VSS", "GN"], ["VBN"], [True])
    n1[1].part("nmos", X_VCP + 0.15 - act(1, MBN[1]), Y_N1A, MBN[0], MBN[1], ["VSS", "VCP"], ["VBN"], [True])
    # MR4 (the replica booster's load, 1/3 of ML1) beside MB5, top-aligned with ML1
    n1[1].part("nmos", X_VCP + 0.55, Y_N1A + MBN[0] - MR4[0], MR4[0], MR4[1], ["VSS", "GR"], ["VBN"], [True])
    for side in n1.values():
        side.finish(rails={"VSS": RAIL})
    y_small = y_load + LOAD[0] / 2
    for net, x in (("GP", -X_G), ("GN", X_G), ("VCP", X_VCP)):
        k.via(x, y_small, 1, 3)
        meet(net, x, y_small)
    for s in (-1, 1):   # VBN: each side's bar to its trunk stub, joined across on Metal4 over the rail
        bar = n1[s].bar("VBN", True, s * X_G)
        extend(k, bar, s * X_VBN)
        k.via(s * X_VBN, bar["y"], 1, 3)
        meet("VBN", s * X_VBN, bar["y"])
        k.via(s * X_VBN, Y4_VBN, 3, 4)
        meet("VBN", s * X_VBN, Y4_VBN)

    # MR4's drain to the GR trunk on Metal2
    gr = [st["x"] for st in n1[1].strips if st["net"] == "GR"][0]
    y_gr = Y_N1A + MBN[0] - MR4[0] / 2
    k.via(gr, y_gr, 1, 2)
    wire(k, "Metal2", gr, y_gr, X_GR, y_gr)
    meet("GR", X_GR, y_gr, True)
    wire(k, "Metal4", -X_VBN, Y4_VBN, X_VBN, Y4_VBN)   # VBN across, over the VSS rail
    for s in (-1, 1):   # VBR across, left trunk to right
        k.via(s * X_VBR, Y4_VBR, 3, 4)
        meet("VBR", s * X_VBR, Y4_VBR)
    wire(k, "Metal4", -X_VBR, Y4_VBR, X_VBR, Y4_VBR)

    # ---- N2: cascodes MN3 (A) / MN4 (B) in units ABBAABBAABBA, dummies; GN bars above, GP below
    wf, l = CASN
    n2 = Row(k)
    placed = row_of_units(N2_ORDER, "A", "B", "D", act(2, l), act(1, l), 0.4)
    for x0, part in placed:
        if part == "D":
            n2.part("nmos", x0, Y_N2, wf, l, ["VSS", "VSS"], ["VSS"], [True])
        elif part == "A":
            n2.part("nmos", x0, Y_N2, wf, l, ["FN", "OUTN", "FN"], ["GN", "GN"], [True, True])
        else:
            n2.part("nmos", x0, Y_N2, wf, l, ["FP", "OUTP", "FP"], ["GP", "GP"], [False, False])
    ys = {"FN": Y_N2 + 1.0, "FP": Y_N2 + 1.8, "OUTN": Y_N2 + wf - 1.8, "OUTP": Y_N2 + wf - 1.0}
    n2.finish(rails={"VSS": Y_TIE}, straps={"FN": (ys["FN"], [-X_F, X_F]), "FP": (ys["FP"], [-X_F, X_F]),
                                           "OUTN": (ys["OUTN"], [-X_OUT, X_OUT]), "OUTP": (ys["OUTP"], [-X_OUT, X_OUT])})
    for net, x in (("FN", X_F), ("FP", -X_F), ("OUTN", X_OUT), ("OUTP", -X_OUT)):
        meet(net, x, ys[net], True)
    for net, top, x in (("GN", True, X_G), ("GP", False, -X_G)):
        bar = n2.bar(net, top)
        extend(k, bar, x)
        k.via(x, bar["y"], 1, 3)
        meet(net, x, bar["y"])
    # MR2 (the replica's NMOS cascode) beside the cascodes' row at the right, bottom-aligned with it,
    # under the VBR, GR and XR trunks
    x_mr2 = placed[-1][0] + act(1, l) + 0.4
    mr2 = Row(k)
    mr2.part("nmos", x_mr2, Y_N2, MR2[0], MR2[1], ["XR", "VBR", "XR"], ["GR", "GR"], [True, True])
    mr2.finish(straps={"XR": (Y_N2 + 1.0, [X_XR]), "VBR": (Y_N2 + 2.0, [X_VBR])})
    meet("XR", X_XR, Y_N2 + 1.0, True)
    meet("VBR", X_VBR, Y_N2 + 2.0, True)
    bar = mr2.bar("GR", True)
    extend(k, bar, X_GR)
    k.via(X_GR, bar["y"], 1, 3)
    meet("GR", X_GR, bar["y"])

    # ---- P1a, P1b: PMOS cascodes MP3 (A) / MP4 (B), six units a row, P1a ABBAAB, P1b BAABBA
    # (cross-coupled rows), dummies; VCP bars above. P1a's dummies run down to the NWell ties,
    # P1b's join a VDD strap to the tie ring's sides. MB4 (the replica's cascode) left of P1b.
    wf, l = CASP
    for y0, order in ((Y_P1A, "ABBAAB"), (Y_P1B, "BAABBA")):
        r = Row(k)
        placed = row_of_units(order, "A", "B", "D", act(2, l), act(1, l), 0.4)
        if y0 == Y_P1B:
            r.part("pmos", placed[0][0] - 0.4 - act(1, MB4[1]), y0 + wf - MB4[0], MB4[0], MB4[1], ["VBR", "DR"], ["VCP"], [True])
        for x0, part in placed:
            if part == "D":
                r.part("pmos", x0, y0, wf, l, ["VDD", "VDD"], ["VDD"], [False])
            elif part == "A":
                r.part("pmos", x0, y0, wf, l, ["DN", "OUTN", "DN"], ["VCP", "VCP"], [True, True])
            else:
                r.part("pmos", x0, y0, wf, l, ["DP", "OUTP", "DP"], ["VCP", "VCP"], [True, True])
        ys = {"DN": y0 + 1.4, "DP": y0 + 2.2, "OUTN": y0 + wf - 1.8, "OUTP": y0 + wf - 1.0}
        if y0 == Y_P1B:   # the other row's order of straps: DN and DP, OUTN and OUTP take turns nearest VDD
            ys = {"DP": ys["DN"], "DN": ys["DP"], "OUTP": ys["OUTN"], "OUTN": ys["OUTP"]}
        straps = {"DN": (ys["DN"], []), "DP": (ys["DP"], []), "OUTN": (ys["OUTN"], [-X_OUT, X_OUT]),
                  "OUTP": (ys["OUTP"], [-X_OUT, X_OUT])}
        straps["VDD"] = (y0 + 0.6, [-(WELL[0] - 0.5), WELL[0] - 0.5])   # both rows alike
        for s in (-1, 1):
            k.via(s * (WELL[0] - 0.5), y0 + 0.6, 1, 2)
        r.finish(rails={"VDD": WELL[1] + 1.0} if y0 == Y_P1A else {}, straps=straps)
        for net, x in (("DN", X_DRN), ("DP", -X_DRN), ("OUTN", X_OUT), ("OUTP", -X_OUT)):
            meet(net, x, ys[net], True)
        r.implant()
        vcp = r.bar("VCP", True, placed[1][0] + act(2, l) / 2)
        extend(k, vcp, X_VCP)
        k.via(X_VCP, vcp["y"], 1, 3)
        meet("VCP", X_VCP, vcp["y"])
    mb4 = {st["net"]: st["x"] for st in r.strips[:2]}   # MB4's drain (VBR) to the left VBR trunk
    k.via(mb4["VBR"], Y_P1B + 2.3, 1, 2)
    wire(k, "Metal2", mb4["VBR"], Y_P1B + 2.3, -X_VBR, Y_P1B + 2.3)
    meet("VBR", -X_VBR, Y_P1B + 2.3, True)

    # ---- P2: PMOS sources MP1/MP2 (ABBAABBA drains, dummies), MB3 and MB0 left, MB1, MB6 right;
    # sources up to the VDD rail
    wf, l = SRCP
    y2 = P2_TOP - wf
    p2 = Row(k)
    strips, gates = shared_row(P2_ORDER, "VDD", "DN", "DP", "IBIAS", "IBIAS", "VDD")
    x_mb0 = -act(18, l) / 2 - GAP - act(1, MBP[1])
    p2.part("pmos", mb4["DR"] - 0.15, y2, MB3[0], MB3[1], ["DR", "VDD"], ["IBIAS"], [False])
    p2.part("pmos", x_mb0, y2, MBP[0], MBP[1], ["IBIAS", "VDD"], ["IBIAS"], [False])
    p2.part("pmos", -act(18, l) / 2, y2, wf, l, strips, gates, [True] + [False] * 16 + [True])
    p2.part("pmos", -x_mb0 - act(1, MBP[1]), y2, MBP[0], MBP[1], ["VDD", "VBN"], ["IBIAS"], [False])
    p2.part("pmos", -x_mb0 + 1.05, y2, MB6[0], MB6[1], ["VDD", "VCP"], ["VCP"], [False])
    ys = {"DN": y2 + 0.8, "DP": y2 + 1.6, "VBN": y2 + 2.6}
    p2.finish(rails={"VDD": VDD_Y}, straps={"DN": (ys["DN"], [-X_DRN, X_DRN]), "DP": (ys["DP"], [-X_DRN, X_DRN]),
                                            "VBN": (ys["VBN"], [X_VBN])})
    for net, x in (("DN", X_DRN), ("DP", -X_DRN), ("VBN", X_VBN)):
        meet(net, x, ys[net], True)
    p2.implant()
    ib = p2.bar("IBIAS", False)
    k.via(0.0, ib["y"], 1, 3)
    meet("IBIAS", 0.0, ib["y"])
    mb6 = p2.bar("VCP", False)   # MB6's diode to the cascodes' gate bar below, on Metal2
    xj = mb6["x1"] + 0.13   # its finger's centre
    k.via(xj, mb6["y"], 1, 2)
    k.via(xj, vcp["y"], 1, 2)
    wire(k, "Metal2", xj, vcp["y"], xj, mb6["y"])
    k.via(mb4["DR"], y2 + 1.0, 1, 2)   # DR: MB3's drain down to MB4's source
    k.via(mb4["DR"], Y_P1B + CASP[0] - 0.4, 1, 2)   # above P1b's straps, which pass over MB4
    wire(k, "Metal2", mb4["DR"], Y_P1B + CASP[0] - 0.4, mb4["DR"], y2 + 1.0)

    # ---- P3: tail M0 (dummies), boosters MG2/MG1 mirrored, the replica's pair halves MR6/MR5
    # mirrored outside them, the replica booster MR3 at the right; M0's sources to VDD
    wf, l = TAIL
    p3 = Row(k)
    p3.part("pmos", -12.2, Y_P3, MR56[0], MR56[1], ["XR", "TAIL"], ["INN"], [True])
    p3.part("pmos", -9.5, Y_P3, BOOST[0], BOOST[1], ["TAIL", "GP", "TAIL"], ["FP", "FP"], [True, True])
    p3.part("pmos", -act(10, l) / 2, Y_P3, wf, l,
            ["VDD", "VDD", "TAIL", "VDD", "TAIL", "VDD", "TAIL", "VDD", "TAIL", "VDD", "VDD"],
            ["VDD"] + ["IBIAS"] * 8 + ["VDD"], [False] + [True] * 8 + [False])
    p3.part("pmos", 9.5 - act(2, BOOST[1]), Y_P3, BOOST[0], BOOST[1], ["TAIL", "GN", "TAIL"], ["FN", "FN"], [True, True])
    p3.part("pmos", 12.2 - act(1, MR56[1]), Y_P3, MR56[0], MR56[1], ["TAIL", "XR"], ["INP"], [True])
    p3.part("pmos", 12.8, Y_P3, MR3[0], MR3[1], ["TAIL", "GR"], ["XR"], [True])
    ys = {"TAIL": Y_P3 + 1.0, "G": Y_P3 + 2.2, "XR": Y_P3 + 3.0}
    p3.finish(rails={"VDD": VDD_Y + RAIL}, straps={"TAIL": (ys["TAIL"], [-X_TAIL, X_TAIL]), "XR": (ys["XR"], [X_XR]),
                                                   "GP": (ys["G"], [-X_G]), "GN": (ys["G"], [X_G]), "GR": (ys["G"], [X_GR])})
    for net, x, y in (("TAIL", -X_TAIL, ys["TAIL"]), ("TAIL", X_TAIL, ys["TAIL"]), ("GP", -X_G, ys["G"]),
                      ("GN", X_G, ys["G"]), ("GR", X_GR, ys["G"]), ("XR", X_XR, ys["XR"])):
        meet(net, x, y, True)
    p3.implant()
    ib = p3.bar("IBIAS", True)
    k.via(0.0, ib["y"], 1, 3)
    meet("IBIAS", 0.0, ib["y"])
    for net, s in (("FP", -1), ("FN", 1)):
        bar = p3.bar(net, True)
        extend(k, bar, s * X_F)
        k.via(s * X_F, bar["y"], 1, 3)
        meet(net, s * X_F, bar["y"])
    for net, s in (("INN", -1), ("INP", 1)):   # the replica's pair halves' gates to the inputs' trunks
        bar = p3.bar(net, True)
        xg = bar["x1"] + 0.13 if s > 0 else bar["x2"] - 0.13
        k.via(xg, bar["y"], 1, 2)
        wire(k, "Metal2", xg, bar["y"], s * X_IN, bar["y"])
        meet(net, s * X_IN, bar["y"], True)
    bar = p3.bar("XR", True)   # MR3's gate down to the XR strap
    k.via(bar["x1"] + 0.13, bar["y"], 1, 2)
    wire(k, "Metal2", bar["x1"] + 0.13, bar["y"], bar["x1"] + 0.13, ys["XR"])

    # ---- P4, P5: the input pair, cross-quad (P4: A B B A, P5: B A A B; a letter = two 2-finger
    # units; A = M1: gate INP, drain FN; B = M2: gate INN, drain FP), a dummy finger at each end
    wf, l = PAIR
    for y0, order in ((Y_P4, "ABBA"), (Y_P5, "BAAB")):
        strips, gates = shared_row("".join(c * 2 for c in order), "TAIL", "FN", "FP", "INP", "INN", "TAIL")
        tops = [True] + [g == "INP" for g in gates[1:-1]] + [True]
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
    and 33.0; the switches S6/S8, S2/S4, S1/S3, S5/S7 in a row under them (u 22 to 30), and S9 on
    the N side alone, under the outer CC unit, 6 um from the nearest output strip. Each switch's
    gate runs down on poly to a contact SW_BAR below its active and straight down to its phase line
    along the row's foot; its drain and source leave upwards, from SW_PAD above the active, to their
    nets' lines: the phase wiring stays 1.7 um from the plates' and VCTRL's. A substrate tie runs
    under the phase lines."""
    a, b, out = ("AP", "BP", "OUTP") if s < 0 else ("AN", "BN", "OUTN")
    pins = {}
    for y0, top_net, bottom_net in ((CAP_Y[0], out, "VCTRL"), (CAP_Y[1], a, b)):
        for u_in in (23.7, 33.0):
            x0 = u_in if s > 0 else -(u_in + CAP)
            bottom, top = cap(k, x0, y0, s)
            pins.setdefault(bottom_net, []).append(bottom)
            pins.setdefault(top_net, []).append(top)
    # the switches: (u0, (w, l), gate, inner strip's net, outer strip's net)
    sw = Row(k, bar=SW_BAR)
    switches = [(22.0, SWITCH, "P2", b, "VCTRL"), (24.4, SWITCH, "P1", "VBR", b), (26.8, SWITCH, "P1", "VOCM", a),
                (29.2, SWITCH, "P2", a, out)]
    if s > 0:   # S9, the dummy switch on VCS (one device, on the N side)
        switches.append((X_S9, DUMMY_SW, "P1", "VCTRL", "VCTRL"))
    for u0, (w, l), gate, inner, outer in switches:
        x0 = u0 if s > 0 else -(u0 + act(1, l))
        sw.part("nmosHV", x0, Y_SW, w, l, [inner, outer] if s > 0 else [outer, inner], [gate], [False])
    sw.finish()
    k.box("ThickGateOx", s * 21.6, Y_SW - SW_BAR - 0.3, s * (X_S9 + 1.5), Y_SW + 1.15)
    # Metal4 lines: (net, y, u of its trunk); the switch strips rise on Metal3 to their net's line
    lines = {"VBR": (57.5, X_VBR), "VCTRL": (CAP_Y[0] - 0.3, X_CTRL), out: (pins[out][0][1], X_OUT),
             b: (CAP_Y[1] - 0.3, None), a: (pins[a][0][1], None), "VOCM": (TOP_LINES["VOCM"], None)}
    ends = {net: [abs(p[0]) for p in pins.get(net, [])] for net in lines}
    for st in sw.strips:
        net, x = st["net"], st["x"]
        y, yp = lines[net][0], st["y1"] + SW_PAD
        k.box("Metal1", x - 0.08, st["y1"] - 0.05, x + 0.08, yp)
        k.via(x, yp, 1, 3)
        wire(k, "Metal3", x, yp, x, y)
        k.via(x, y, 3, 4)
        ends[net].append(abs(x))
    if s < 0:   # S9's Metal3 and Metal4 wiring mirrored on the P side (no device there): VCTRL's
        # wiring is the same on both sides, so OUTP and OUTN couple to it alike
        made = k.pcell("nmosHV", w=size(DUMMY_SW[0]), l=size(DUMMY_SW[1]), ng="1")
        for dx in geometry(k, made)[0]:
            x, yp = -(X_S9 + dx), Y_SW + DUMMY_SW[0] + SW_PAD
            wire(k, "Metal3", x, yp, x, lines["VCTRL"][0])   # from its Metal3 pad's level
            k.via(x, lines["VCTRL"][0], 3, 4)
            ends["VCTRL"].append(abs(x))
    for net, (y, trunk) in lines.items():
        if net == "VOCM":
            continue   # the top line, drawn across the cell
        us = ends[net] + ([trunk] if trunk else [])
        wire(k, "Metal4", s * min(us), y, s * max(us), y)
        if trunk:
            k.via(s * trunk, y, 3, 4)
            meet(net, s * trunk, y)
    # phases: each gate's contact straight down to its line (P1's line at the contacts' level), the
    # lines along the foot to the outer edge, up to the top lines
    drops = {"P1": [], "P2": []}
    for f in sw.fingers:
        x, yb = f["x"], f["bar"]["y"]
        if f["net"] == "P1":
            k.via(x, yb, 1, 4)
        else:
            k.via(x, yb, 1, 3)
            wire(k, "Metal3", x, yb, x, Y_PHASE["P2"])
            k.via(x, Y_PHASE["P2"], 3, 4)
        drops[f["net"]].append(abs(x))
    for gate, u_up in (("P1", 47.6), ("P2", 47.0)):
        y_line = Y_PHASE[gate]
        wire(k, "Metal4", s * min(drops[gate]), y_line, s * u_up, y_line)
        k.via(s * u_up, y_line, 3, 4)
        wire(k, "Metal3", s * u_up, y_line, s * u_up, TOP_LINES[gate])
        k.via(s * u_up, TOP_LINES[gate], 3, 4)
    # VSS shields on Metal4 (Magic's halo couples lines 5 um apart): between the phase lines and
    # VCTRL's and VBR's lines, and between the A plates' line and the top lines
    for y in Y_SHIELD:
        wire(k, "Metal4", s * 21.6, y, s * 49.3, y)
        k.via(s * 49.3, y, 1, 4)   # on the substrate ring's side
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
