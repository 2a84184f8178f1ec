"""INTEG1's switch row (cell gailad_integ1_switches): cells/gailad_integ1.sp's 17 HV switches, their
phase lines and the row's substrate tie.

    from integ1_switches import draw, SWITCHES    (layout/gailad_integ1.py places it)

Origin: x = 0 on INTEG1's symmetry axis, y = 0 at the lower edge of the phase lines' band.
Bottom to top:
- the band: Metal4 lines along the row, VSS at both edges, P1 and P2 lowest (they go on down to
  the OTA's pins), then P1D, P2D, CALH, CALBH;
- the row's substrate tie (ptap1, Metal1 drawn out to the cell's ends for the VSS rails);
- the switches (sg13_hv_nmos, one ThickGateOx over the row), gates contacted below their active:
  a Metal2 stub straight down to the gate's phase line (Via2, Via3);
- each source and drain on its Metal1 strip up to a Via1 with a Metal2 pad, where the
  integrator's channel straps go on (TERMINALS).
The P side's switches stand at the left, each N twin at its mirror image and drawn mirrored,
its nets the P twin's with the side swapped. The three P-N shorting switches (their charge is
common-mode) stand on and beside the axis. Where a net from above goes down across the band to
the OTA (the summing nodes, the outputs, VOCM: descents, given by the caller), the row leaves a gap
and the band has a VSS Metal3 plate between the phase lines and the descent's Metal2.
"""
from kit import Kit, db
from integ1_array import Nets

CELL = "gailad_integ1_switches"

# name, x of the centre, w (um), gate, left strip's net, right strip's net (P side and the shorting
# switches; the N side is made from the P side). Sizes: cells/gailad_integ1.sp (L = 0.45 um).
SWITCHES = [
    ("XICP", -31.0, 2.0, "CALBH", "INP", "XIP"),
    ("XIVP", -28.0, 2.0, "CALH", "VOCM", "XIP"),
    ("XISP", -23.0, 2.0, "P2D", "XIP", "BIP"),
    ("XFSP", -20.0, 1.0, "P2D", "OUTN", "BFP"),
    ("XVSP", -17.0, 1.0, "P2D", "V2N", "BVP"),
    ("XTSP", -11.0, 2.0, "P2", "VCMI", "TPP"),
    ("XTTP", -8.5, 2.0, "P1", "TPP", "SUMP"),
    ("XIHS", -2.7, 0.3, "P1D", "BIP", "BIN"),
    ("XFHS", 0.0, 0.3, "P1D", "BFP", "BFN"),
    ("XVHS", 2.7, 0.3, "P1D", "BVP", "BVN"),
]
L = 0.45

# y (um) of the band's lines and of the row
BAND = [("VSS", 0.5), ("P1", 1.3), ("P2", 2.1), ("P1D", 2.9), ("P2D", 3.7), ("CALH", 4.5), ("CALBH", 5.3), ("VSS", 6.1)]
LINE_W = 0.3
TIE = (7.0, 8.0)          # ptap1 active, under the row
Y_ACT = 9.6               # the switches' active bottom: ThickGateOx from 8.4, 0.4 above the tie (TGO.b 0.27)
Y_SD = Y_ACT + 2.45       # Via1 of every source and drain
X_END = 53.0              # the tie's and VSS lines' Metal1/Metal4 reach (the integrator's VSS rails)
CUT = 0.19


def swap(net):
    if net[-1] in "PN" and net not in ("P1", "P2", "P1D", "P2D") and len(net) > 1:
        return net[:-1] + {"P": "N", "N": "P"}[net[-1]]
    return net


def devices():
    """Every switch as (name, x, w, gate, left net, right net, mirrored)."""
    out = []
    for name, x, w, g, a, b in SWITCHES:
        out.append((name, x, w, g, a, b, False))
        if x < 0 and name[-1] == "P":
            out.append((name[:-1] + "N", -x, w, g, swap(b), swap(a), True))
    return sorted(out, key=lambda d: d[1])


def draw(layout, descents, drops):
    """Draw the row into a new cell. descents {net: x}: gaps in the row, VSS plates in the band;
    drops {phase: x}: that band line's Via3 and Metal3 down to y = 0. Returns (cell, info):
    info['terminals'] [(x, y, net)] (each source's and drain's Metal2 pad), info['top'] (the cell's
    upper edge), info['nets'] (the shapes drawn on each net, for the wiring estimate)."""
    cell = layout.create_cell(CELL)
    k = Kit(layout, cell)
    nets = Nets(k)
    lines = dict((n, y) for n, y in BAND if n != "VSS")
    devs = devices()
    for _, x, _, _, _, _, _ in devs:
        for net, xd in descents.items():
            if abs(x - xd) < 1.9:
                raise SystemExit("the %s descent at x %.2f runs through a switch at %.2f" % (net, xd, x))
    terminals = []
    x_lo, x_hi = min(d[1] for d in devs) - 1.5, max(d[1] for d in devs) + 1.5
    for name, x, w, gate, left, right, mirror in devs:
        made = k.pcell("nmosHV", w="%gu" % w, l="%gu" % L, ng="1")
        act = made.dbbox_per_layer(layout.layer(1, 0))
        # the PCell's active spans x 0 .. 1.13: centred at x, mirrored for an N twin
        x0 = x + act.center().x if mirror else x - act.center().x
        k.place(made, x0, Y_ACT - act.bottom, mirror)
        strips = [b for b in _boxes(layout, made, (8, 0)) if b.height() >= w - 1e-6]
        xs = sorted((x0 - b.center().x) if mirror else (x0 + b.center().x) for b in strips)
        if len(xs) != 2:
            raise SystemExit("%s: the PCell drew %d source/drain strips" % (name, len(xs)))
        for xsd, net in zip(xs, (left, right)):
            k.box("Metal1", xsd - 0.08, Y_ACT + w - 0.05, xsd + 0.08, Y_SD)
            k.box("Metal1", xsd - 0.145, Y_SD - 0.145, xsd + 0.145, Y_SD + 0.145)
            nets.cut("Via1", xsd, Y_SD)
            nets.box(net, "Metal2", xsd - 0.145, Y_SD - 0.145, xsd + 0.145, Y_SD + 0.145)
            terminals.append((xsd, Y_SD, net))
        # gate: poly on down to a contact, Metal1 to a Via1, Metal2 down to the phase line
        k.box("GatPoly", x - L / 2, Y_ACT - 0.55, x + L / 2, Y_ACT - 0.1)
        k.box("Cont", x - 0.08, Y_ACT - 0.475, x + 0.08, Y_ACT - 0.315)
        k.box("Metal1", x - 0.13, Y_ACT - 1.045, x + 0.13, Y_ACT - 0.265)
        nets.cut("Via1", x, Y_ACT - 0.85)
        yl = lines[gate]
        nets.box(gate, "Metal2", x - 0.1, yl - 0.145, x + 0.1, Y_ACT - 0.85 + 0.145)
        nets.cut("Via2", x, yl)
        nets.box(gate, "Metal3", x - 0.19, yl - 0.19, x + 0.19, yl + 0.19)
        nets.cut("Via3", x, yl)
    # one ThickGateOx over the row (its PCells' own boxes merge into it), clear of the tie by 0.4
    k.box("ThickGateOx", x_lo, TIE[1] + 0.4, x_hi, Y_ACT + 2.0 + 0.52)
    # substrate tie under the row, its Metal1 drawn out to both rails
    tie = k.pcell("ptap1", w="%gu" % round(x_hi - x_lo, 2), l="%gu" % (TIE[1] - TIE[0]))
    k.place(tie, x_lo, TIE[0])
    nets.box("VSS", "Metal1", -X_END, TIE[0] + 0.1, X_END, TIE[1] - 0.1)
    # the band: phase lines along the row, a VSS line at each edge drawn out to the rails
    for net, y in BAND:
        x1, x2 = (-X_END, X_END) if net == "VSS" else (x_lo, x_hi)
        nets.box(net, "Metal4", x1, y - LINE_W / 2, x2, y + LINE_W / 2)
    # VSS plates (Metal3) between the phase lines and each descent, tied to the edge lines
    y_lo, y_hi = BAND[0][1], BAND[-1][1]
    for net, xd in descents.items():
        nets.box("VSS", "Metal3", xd - 0.6, y_lo - 0.19, xd + 0.6, y_hi + 0.19)
        for y in (y_lo, y_hi):
            nets.cut("Via3", xd - 0.35, y)
            nets.cut("Via3", xd + 0.35, y)
    for net, xp in drops.items():
        yl = lines[net]
        nets.cut("Via3", xp, yl)
        nets.box(net, "Metal3", xp - 0.15, 0.0, xp + 0.15, yl + 0.145)
    return cell, dict(terminals=terminals, top=Y_SD + 0.145, x_span=(x_lo, x_hi), nets=nets.shapes)


def _boxes(layout, made, layer):
    region = db.Region(made.begin_shapes_rec(layout.layer(*layer))).merged()
    return [p.bbox().to_dtype(layout.dbu) for p in region.each()]
