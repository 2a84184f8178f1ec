"""INTEG1's own layout check: the figures that layout/gailad_integ1.py prints from what it drew, and
the budgets that make it exit non-zero (architecture.md, Layout; design review R3-3, R3-4).

Plain Python (no klayout): the drawing script hands over numbers, and tests/test_integ1_check.py
checks the arithmetic on known answers.

- Wiring of a net: each metal layer's merged shapes of that net, area A (um2) and perimeter P (um),
  give A * area + P * perimeter with the kit's coefficients to substrate, typical section of
  $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech ('defaultareacap' and
  'defaultperimeter', aF/um2 and aF/um): every wire as if it stood alone over the substrate. Magic
  also counts overlaps and sidewalls to other nets, but takes a wire's fringe to its neighbours
  and to the plates above it instead of the substrate; on this layout its total for a net's share
  drawn here came out lower than this estimate (notes/layout.md). The OTA cell's own wiring of a net
  is not in it. Via cuts are left out, their pads are in.
- Centroid of a group of units: the mean of the units' MIM centres less the array's centre (um).
- Budgets: area <= AREA_MAX_UM2; each summing node's wiring <= SUM_MAX_FF; P and N of the summing
  nodes and of the outputs within PN_MAX_PCT of the larger; every supply rail at least RAIL_MIN_UM
  wide.
"""

# (area aF/um2, perimeter aF/um) to substrate, ihp-sg13g2-extract.tech, typical section
COEFF = {
    "Metal1": (35.015, 39.585),
    "Metal2": (18.180, 34.798),
    "Metal3": (11.994, 31.352),
    "Metal4": (8.948, 29.083),
    "Metal5": (7.136, 27.527),
    "TopMetal1": (5.649, 37.383),
}

AREA_MAX_UM2 = 35000.0
SUM_MAX_FF = 60.0
PN_MAX_PCT = 2.0
RAIL_MIN_UM = 2.0
SUMMING = ("SUMP", "SUMN")
PAIRS = (("SUMP", "SUMN"), ("OUTP", "OUTN"))


class CheckError(Exception):
    """The check could not be made (a layer without a coefficient, a missing net, a garbled figure)."""


def wiring_ff(parts):
    """fF of [(layer, area um2, perimeter um), ...]."""
    total = 0.0
    for part in parts:
        try:
            layer, area, perimeter = part
            area, perimeter = float(area), float(perimeter)
        except (TypeError, ValueError):
            raise CheckError("unreadable wiring part %r" % (part,))
        if layer not in COEFF:
            raise CheckError("no coefficient for layer %r" % (layer,))
        if area < 0 or perimeter < 0 or area != area or perimeter != perimeter:
            raise CheckError("negative or undefined size in %r" % (part,))
        ca, cp = COEFF[layer]
        total += area * ca + perimeter * cp
    return total * 1e-3


def centroid(points, centre=(0.0, 0.0)):
    """(dx, dy) um of the mean of points from centre."""
    points = list(points)
    if not points:
        raise CheckError("a group without units")
    n = float(len(points))
    return (sum(p[0] for p in points) / n - centre[0], sum(p[1] for p in points) / n - centre[1])


def apart_pct(a, b):
    """|a - b| in percent of the larger."""
    top = max(abs(a), abs(b))
    return 0.0 if top == 0 else 100.0 * abs(a - b) / top


def failures(area_um2, wiring, rails):
    """Budget misses: area_um2; wiring {net: fF} holding SUMP, SUMN, OUTP, OUTN; rails {name: width um}."""
    missed = []
    if area_um2 is None or area_um2 != area_um2 or area_um2 <= 0:
        raise CheckError("no area")
    if area_um2 > AREA_MAX_UM2:
        missed.append("area %.0f um2 over %.0f" % (area_um2, AREA_MAX_UM2))
    for net in SUMMING + tuple(n for pair in PAIRS for n in pair):
        if net not in wiring:
            raise CheckError("no wiring figure for %s" % net)
    for net in SUMMING:
        if wiring[net] > SUM_MAX_FF:
            missed.append("%s wiring %.1f fF over %.0f" % (net, wiring[net], SUM_MAX_FF))
    for p, n in PAIRS:
        pct = apart_pct(wiring[p], wiring[n])
        if pct > PN_MAX_PCT:
            missed.append("%s %.2f fF and %s %.2f fF are %.1f %% apart (at most %.0f)"
                          % (p, wiring[p], n, wiring[n], pct, PN_MAX_PCT))
    if not rails:
        raise CheckError("no rails")
    for name, width in rails.items():
        if width < RAIL_MIN_UM:
            missed.append("rail %s %.2f um wide, under %.1f" % (name, width, RAIL_MIN_UM))
    return missed
