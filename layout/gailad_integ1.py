#!/usr/bin/env python3
"""Layout of gailad_integ1 (INTEG1: the OTA, its switch row and its capacitor array), klayout.db.

    $PYTHON_EXE layout/gailad_integ1.py [OUT.gds]   (default build/gds/gailad_integ1.gds; `make layout`)

Three cells placed on one symmetry axis (x = 0) and joined by explicit straps:
- gailad_ota (layout/gailad_ota.py) at the bottom, its lower edge at y = 0; its summing-node
  inputs, outputs, P1, P2, VOCM and VDDH pins on its upper edge (PINS), IBIAS on its lower edge,
  its VDD and VSS rails across it;
- gailad_integ1_switches (layout/integ1_switches.py) above it: the phase lines' band, the row's
  tie, the 17 HV switches;
- a channel of Metal3 tracks above the switches, one net a track (a P net and its N twin share one
  where each stays in its own half), where the switches' sources and drains (Metal2 stubs up) meet
  the array's trunks (Metal3 down to the channel's top, Metal2 on down to their tracks);
- gailad_integ1_array (layout/integ1_array.py) on top, its map and reasons in that file.
Summing nodes, outputs and VOCM go down to the OTA across the row (descents, Metal2, with a VSS
Metal3 plate between them and the phase lines), then on Metal3 to the OTA's pins. VDD and VSS: a
rail down each side of the block (VSS Metal2, VDD Metal3, 2.4 um), joined by a bus under the OTA
where each is labelled, so both ends of the OTA's rails are fed alike; VSS also takes the switch
row's tie, the band's and channel's shield lines and the array's dummy frame.
Channel tracks, top to bottom: VSS; the summing nodes and top plates; VSS; the outputs and VCMI;
VSS; the bottom plates; VSS; the input switches' nets; in each group the P net and its N twin
have like neighbours. Couplings from a bottom plate or an output
into a summing node or top plate add to a capacitor's value; the VSS tracks stand between those
groups.

After writing the GDS the script prints its own check (layout/integ1_check.py) from the shapes it
drew: each capacitor group's centroid offset per side, the wiring of the summing nodes, top plates,
outputs and bottom plates per side, the rails' widths and the area; it exits 1 when a budget is
missed (area, summing-node wiring, P and N apart, rails), after writing the GDS.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from kit import Kit, db  # noqa: E402
import gailad_ota as ota  # noqa: E402
import integ1_array as array  # noqa: E402
import integ1_check as check  # noqa: E402
import integ1_switches as switches  # noqa: E402
from integ1_array import Nets  # noqa: E402

ROOT = os.path.dirname(HERE)
CELL = "gailad_integ1"
PORTS = "INP INN V2P V2N OUTP OUTN SUMP SUMN CALH CALBH VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS".split()

Z1 = 1.6                       # between the OTA's upper edge and the band: the jogs to its pins
JOG = 0.8                      # their y above that edge
SUM_X = 5.6                    # the summing nodes' descents (the shorting switches on the axis)
TRACK_PITCH, TRACK_W = 0.8, 0.3
# channel tracks, top to bottom; "A|B" is a P net at the left and its twin at the right on one track
# (each P net's neighbours are its N twin's, mirrored: SUMP and SUMN each beside a shield and its
# own top plate, OUTP and OUTN each beside a shield and VCMI)
TRACKS = ["VSS", "SUMP", "TPP", "TPN", "SUMN", "VSS", "OUTP", "VCMI", "OUTN", "VSS",
          "BIP", "BFP", "BVP", "BVN", "BFN", "BIN", "VSS", "XIP|XIN", "INP|INN", "V2N|V2P", "VOCM", "VSS"]
CHANNEL_GAP = 1.0              # between the channel's top and the array
RAIL_W = 2.4
VSS_X = 51.2                   # the VSS rails' inner edges (Metal2), at +-
VDD_X = 54.0                   # the VDD rails' inner edges (Metal3), at +-
BUS_VSS = (-6.0, -3.6)         # the buses under the OTA (y)
BUS_VDD = (-10.4, -8.0)
CUT = 0.19


def cut(k, layer, x, y):
    k.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


class Placed:
    """Shapes of a cell's nets moved to where the cell is placed."""

    def __init__(self):
        self.shapes = {}

    def add(self, shapes, dx=0.0, dy=0.0):
        for net, items in shapes.items():
            for layer, box in items:
                self.shapes.setdefault(net, []).append((layer, box.moved(db.DVector(dx, dy))))


def build(out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    k = Kit(layout, top)
    nets = Nets(k)
    placed = Placed()
    pins = ota.PINS
    H = ota.HEIGHT

    # ---- the OTA; its supply rails' ends as drawn (Metal2 at the pins on its left edge)
    ota_cell = ota.draw(layout)
    top.insert(db.DCellInstArray(ota_cell.cell_index(), db.DTrans(db.DVector(0, 0))))
    w2 = ota.WIDTH / 2
    m2 = db.Region(ota_cell.begin_shapes_rec(layout.layer(10, 0))).merged()
    ends = {}
    for net in ("VDD", "VSS"):
        x, y, layer = pins[net]
        probe = db.DBox(x, y, x + 0.01, y + 0.01).to_itype(layout.dbu)
        hit = [p.bbox().to_dtype(layout.dbu) for p in m2.each() if p.bbox().overlaps(probe)] if layer == "Metal2" else []
        if len(hit) != 1:
            raise SystemExit("the OTA's %s pin is not at the end of one Metal2 rail" % net)
        ends[net] = (hit[0].bottom, hit[0].top)

    # ---- the switch row and its band
    descents = {"SUMP": -SUM_X, "SUMN": SUM_X, "OUTP": pins["OUTP"][0], "OUTN": pins["OUTN"][0],
                "VOCM": pins["VOCM"][0]}
    drops = {"P1": pins["P1"][0], "P2": pins["P2"][0]}
    sw_cell, sw = switches.draw(layout, descents, drops)
    y_sw = H + Z1
    top.insert(db.DCellInstArray(sw_cell.cell_index(), db.DTrans(db.DVector(0, y_sw))))
    placed.add(sw["nets"], 0, y_sw)

    # ---- the channel's tracks
    y_c_bottom = y_sw + sw["top"] + 0.6
    ys = {}
    y = y_c_bottom + (len(TRACKS) - 1) * TRACK_PITCH
    for name in TRACKS:
        for net in name.split("|"):
            ys.setdefault(net, []).append(y)
        y -= TRACK_PITCH
    y_c_top = y_c_bottom + (len(TRACKS) - 1) * TRACK_PITCH + 0.6
    track = {net: v[0] for net, v in ys.items() if net != "VSS"}

    # ---- the array
    arr_cell, arr = array.draw(layout)
    y_a = y_c_top + CHANNEL_GAP - arr["bottom"]
    top.insert(db.DCellInstArray(arr_cell.cell_index(), db.DTrans(db.DVector(0, y_a))))
    placed.add(arr["nets"], 0, y_a)

    # ---- reaches of each track: the terminals, trunks and descents on it
    reach = {}
    for x, yt, net in sw["terminals"]:
        reach.setdefault(net, []).append(x)
        nets.box(net, "Metal2", x - 0.1, y_sw + yt, x + 0.1, track[net] + CUT / 2 + 0.05)
        cut(k, "Via2", x, track[net])
    for net, x, w in arr["trunks"]:
        reach.setdefault(net, []).append(x)
        nets.box(net, "Metal3", x - w / 2, y_c_top - CUT / 2 - 0.05, x + w / 2, y_a + arr["bottom"])
        cut(k, "Via2", x, y_c_top)
        nets.box(net, "Metal2", x - 0.1, track[net] - CUT / 2 - 0.05, x + 0.1, y_c_top + CUT / 2 + 0.05)
        cut(k, "Via2", x, track[net])
    for net, x in descents.items():
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        x1, x2 = min(xs) - 0.15, max(xs) + 0.15
        nets.box(net, "Metal3", x1, track[net] - TRACK_W / 2, x2, track[net] + TRACK_W / 2)
    # P and N twins sharing a track must stay apart
    for name in TRACKS:
        if "|" in name:
            a, b = name.split("|")
            if max(reach[a]) + 0.15 + 0.3 > min(reach[b]) - 0.15:
                raise SystemExit("the %s and %s reaches meet on their track" % (a, b))
    # VSS tracks across the channel to both rails
    for yv in ys["VSS"]:
        nets.box("VSS", "Metal3", -(VSS_X + RAIL_W / 2 + 0.2), yv - TRACK_W / 2, VSS_X + RAIL_W / 2 + 0.2, yv + TRACK_W / 2)
        for s in (-1, 1):
            k.via(s * (VSS_X + RAIL_W / 2), yv, 2, 3)

    # ---- descents to the OTA's pins: Metal2 from the track down across the row and the band, Metal3
    # from JOG above the OTA's edge to the pin (summing nodes: along to the pin's x)
    target = {"SUMP": "INN", "SUMN": "INP", "OUTP": "OUTP", "OUTN": "OUTN", "VOCM": "VOCM"}
    y_jog = H + JOG
    for net, x in descents.items():
        nets.box(net, "Metal2", x - 0.1, y_jog - CUT / 2 - 0.05, x + 0.1, track[net] + CUT / 2 + 0.05)
        cut(k, "Via2", x, track[net])
        cut(k, "Via2", x, y_jog)
        px = pins[target[net]][0]
        nets.box(net, "Metal3", min(x, px) - 0.15, y_jog - 0.15, max(x, px) + 0.15, y_jog + 0.15)
        nets.box(net, "Metal3", px - 0.15, H - 0.5, px + 0.15, y_jog + 0.15)
    for net, x in drops.items():
        nets.box(net, "Metal3", x - 0.15, H - 0.5, x + 0.15, y_sw + 0.1)

    # ---- supplies: rails down both sides, buses under the OTA
    y_top = y_a + arr["extent"].top
    rails = {}
    for s in (-1, 1):
        xv = (s * VSS_X, s * (VSS_X + RAIL_W))
        nets.box("VSS", "Metal2", xv[0], BUS_VSS[0], xv[1], y_top)
        xd = (s * VDD_X, s * (VDD_X + RAIL_W))
        nets.box("VDD", "Metal3", xd[0], BUS_VDD[0], xd[1], ends["VDD"][1])
        # the OTA's rails' ends: VSS straight across on Metal2, VDD out on Metal2, Via2, Metal3
        (v1, v2), (d1, d2) = ends["VSS"], ends["VDD"]
        nets.box("VSS", "Metal2", s * w2, v1, s * VSS_X, v2)
        nets.box("VDD", "Metal2", s * w2, d1, s * (VSS_X - 0.5), d2)
        k.via(s * (w2 + (VSS_X - 0.5 - w2) / 2), (d1 + d2) / 2, 2, 3, w=VSS_X - 0.5 - w2, h=d2 - d1)
        nets.box("VDD", "Metal3", s * w2, d1, s * VDD_X, d2)
        # the tie's Metal1 and the band's VSS lines (Metal4) onto the rail
        xr = s * (VSS_X + RAIL_W / 2)
        k.via(xr, y_sw + sum(switches.TIE) / 2, 1, 2, w=RAIL_W - 0.4, h=0.6)
        for name, yb in switches.BAND:
            if name == "VSS":
                k.via(xr, y_sw + yb, 2, 4)
        # the array's dummy frame: Metal5 from the ring's outer plates to a via stack on the rail
        for yr in (arr["ring_rows"][0], 0.0, arr["ring_rows"][-1]):
            k.via(xr, y_a + yr, 2, 5, w=RAIL_W - 0.4, h=2.0)
            nets.box("VSS", "Metal5", xr - s * (RAIL_W / 2 - 0.2), y_a + yr - 1.0, s * (arr["extent"].right - 0.3), y_a + yr + 1.0)
    nets.box("VSS", "Metal2", -(VSS_X + RAIL_W), BUS_VSS[0], VSS_X + RAIL_W, BUS_VSS[1])
    nets.box("VDD", "Metal3", -(VDD_X + RAIL_W), BUS_VDD[0], VDD_X + RAIL_W, BUS_VDD[1])
    rails["VSS rails and bus (Metal2)"] = RAIL_W
    rails["VDD rails and bus (Metal3)"] = RAIL_W
    rails["OTA's VDD rail (drawn)"] = ends["VDD"][1] - ends["VDD"][0]
    rails["OTA's VSS rail (drawn)"] = ends["VSS"][1] - ends["VSS"][0]

    # ---- ports, labelled in this cell
    lab = {}
    lab["VSS"] = (-1.0, BUS_VSS[0], 1.0, BUS_VSS[1], "Metal2")
    lab["VDD"] = (-1.0, BUS_VDD[0], 1.0, BUS_VDD[1], "Metal3")
    ix = pins["IBIAS"][0]
    nets.box("IBIAS", "Metal3", ix - 0.3, -1.5, ix + 0.3, 0.5)
    lab["IBIAS"] = (ix - 0.3, -1.5, ix + 0.3, -0.5, "Metal3")
    vx = pins["VDDH"][0]
    nets.box("VDDH", "Metal3", vx - 0.3, H - 0.5, vx + 0.3, H + JOG + 0.3)
    lab["VDDH"] = (vx - 0.3, H, vx + 0.3, H + JOG + 0.3, "Metal3")
    band = dict((n, yb) for n, yb in switches.BAND if n != "VSS")
    x_band = sw["x_span"][0]
    for net in ("P1", "P2", "P1D", "P2D", "CALH", "CALBH"):
        yb = y_sw + band[net]
        lab[net] = (x_band, yb - 0.15, x_band + 1.0, yb + 0.15, "Metal4")
    for net in ("INP", "INN", "V2P", "V2N", "OUTP", "OUTN", "SUMP", "SUMN", "VOCM", "VCMI"):
        xs = reach[net]
        yt = track[net]
        if abs(min(xs)) >= abs(max(xs)):
            lab[net] = (min(xs) - 0.15, yt - 0.15, min(xs) + 0.85, yt + 0.15, "Metal3")
        else:
            lab[net] = (max(xs) - 0.85, yt - 0.15, max(xs) + 0.15, yt + 0.15, "Metal3")
    for net in PORTS:
        x1, y1, x2, y2, layer = lab[net]
        k.label(net, x1, y1, x2, y2, layer)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    placed.add(nets.shapes)
    return layout, top, placed, arr, y_a, rails


def figures(top, placed, arr, y_a, rails):
    """The check's figures from what was drawn: centroids, wiring per net, rails, area."""
    cents = {}
    for ch, (x, y) in arr["units"]:
        if ch == "D":
            continue
        cents.setdefault(ch, []).append((x, y))
    centroids = {ch: (len(pts), check.centroid(pts)) for ch, pts in cents.items()}
    wiring = {}
    for net, items in placed.shapes.items():
        per_layer = {}
        for layer, box in items:
            per_layer.setdefault(layer, db.Region()).insert(box.to_itype(0.001))
        parts = []
        for layer, region in per_layer.items():
            merged = region.merged()
            parts.append((layer, merged.area() * 1e-6, merged.perimeter() * 1e-3))
        wiring[net] = check.wiring_ff(parts)
    box = top.dbbox()
    return centroids, wiring, rails, box


def report(centroids, wiring, rails, box):
    print("centroids (um from the array's centre, from the placed units):")
    for ch in "CIFV":
        for side in (ch, ch.lower()):
            if side not in centroids:
                print("  %-12s %s side: no units" % (array.GROUPS[ch], "P" if side == ch else "N"))
                continue
            n, (dx, dy) = centroids[side]
            print("  %-12s %s side: %2d units, dx = %+.3f, dy = %+.3f" % (array.GROUPS[ch], "P" if side == ch else "N", n, round(dx, 3) + 0.0, round(dy, 3) + 0.0))
    print("wiring drawn in this script's cells (fF, to substrate, integ1_check.py's coefficients):")
    for p, n in (("SUMP", "SUMN"), ("TPP", "TPN"), ("OUTP", "OUTN"), ("BIP", "BIN"), ("BFP", "BFN"), ("BVP", "BVN")):
        a, b = wiring.get(p, 0.0), wiring.get(n, 0.0)
        print("  %-4s %7.2f   %-4s %7.2f   apart %.2f %%" % (p, a, n, b, check.apart_pct(a, b)))
    print("rails (um wide):")
    for name, w in rails.items():
        print("  %-28s %.2f" % (name, w))
    print("area: %.1f x %.1f um = %.0f um2" % (box.width(), box.height(), box.width() * box.height()))


def main(out):
    layout, top, placed, arr, y_a, rails = build(out)
    centroids, wiring, rails, box = figures(top, placed, arr, y_a, rails)
    print("%s: %s written" % (out, CELL))
    report(centroids, wiring, rails, box)
    try:
        missed = check.failures(box.width() * box.height(), wiring, rails)
    except check.CheckError as e:
        print("check could not be made: %s" % e)
        return 1
    for m in missed:
        print("BUDGET MISSED: %s" % m)
    if not missed:
        print("budgets met: area <= %.0f um2, summing nodes <= %.0f fF a side, P and N within %.0f %%, rails >= %.1f um"
              % (check.AREA_MAX_UM2, check.SUM_MAX_FF, check.PN_MAX_PCT, check.RAIL_MIN_UM))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", CELL + ".gds")))
