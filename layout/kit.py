"""Drawing helper for the drawn cells (IHP SG13G2 PCells in a klayout.db Layout; coordinates in um).

    from kit import Kit
    k = Kit(layout, cell)                       # draws into `cell` of `layout` (dbu 1 nm)
    k.box("Metal2", x1, y1, x2, y2)             # a rectangle on a layer named in LAYERS
    c = k.pcell("nmos", w="8u", l="0.5u", ng="2")   # a SG13_dev PCell variant, made once a Kit
    k.place(c, x, y, mirror=False)              # an instance, origin at (x, y); mirror: flipped in x
    k.via(x, y, 1, 3, w=0, h=0)                 # cuts and pads from Metal1 up to Metal3 centred at (x, y),
                                                # joining wires there: one cut, or as many as fit in w x h;
                                                # 6 is TopMetal1
    k.label("VDD", x1, y1, x2, y2, "Metal2")    # a port: pin shape and text on that metal
    k.ring("ptap1", x1, y1, x2, y2, width=1.0)  # a tie ring inside that box: substrate (ptap1) or
                                                # NWell (ntap1, with its well; 1 um wide for NBL.a)

It places and joins what it is told to; it decides no placement or route. Run it under
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout with $PYTHON_EXE (the kit's PCell library).
"""
import os
import sys

_KL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(_KL, "python"), os.path.join(_KL, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's PCell library registers itself through pya)
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["", "Via1", "Via2", "Via3", "Via4", "TopVia1"]   # CUTS[n] joins METALS[n] and METALS[n + 1]
CUT, CUT_SPACE, ENCLOSE, PAD = 0.19, 0.29, 0.05, 0.38    # pads of 0.38 um meet Metal2-5's least area
TOP_CUT, TOP_SPACE, TOP_ENCLOSE = 0.42, 0.42, 0.1       # TopVia1 in Metal5


class Kit:
    def __init__(self, layout, cell):
        self.ly, self.cell, self.variants = layout, cell, {}

    def box(self, layer, x1, y1, x2, y2):
        number = LAYERS[layer] if isinstance(layer, str) else layer
        self.cell.shapes(self.ly.layer(*number)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        """One variant of a SG13_dev PCell (parameters as the kit's strings, '8u'), made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            made = self.ly.create_cell(name, "SG13_dev", params)
            if made is None:
                raise SystemExit("the kit has no PCell %s" % name)
            self.variants[key] = made
        return self.variants[key]

    def place(self, made, x, y, mirror=False):
        t = db.DTrans(db.DTrans.M90, db.DVector(x, y)) if mirror else db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(made.cell_index(), t))

    def via(self, x, y, bottom, top, w=0.0, h=0.0):
        """Cuts from METALS[bottom] to METALS[top] in a w x h area centred at (x, y) (at least one cut),
        with pads that enclose them by 0.05 um (Metal5 0.1 um under TopVia1, TopMetal1 0.42 um and
        1.64 um wide at least); the metals between also at least 0.38 um square (least area). The
        bottom and top pads are no larger: the stack joins wires drawn there."""
        for n in range(bottom, top):
            size, space = (TOP_CUT, TOP_SPACE) if n == 5 else (CUT, CUT_SPACE)
            margin = TOP_ENCLOSE if n == 5 else ENCLOSE
            nx = max(1, int((w - 2 * margin + space) // (size + space)))
            ny = max(1, int((h - 2 * margin + space) // (size + space)))
            ax, ay = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
            for i in range(nx):
                for j in range(ny):
                    cx, cy = x - ax / 2 + i * (size + space), y - ay / 2 + j * (size + space)
                    self.box(CUTS[n], cx, cy, cx + size, cy + size)
            for m, extra in ((n, margin), (n + 1, 0.42 if n == 5 else ENCLOSE)):
                least = 1.64 if m == 6 else PAD if bottom < m < top else 0.0
                px, py = max(ax / 2 + extra, least / 2, w / 2), max(ay / 2 + extra, least / 2, h / 2)
                self.box(METALS[m], x - px, y - py, x + px, y + py)

    def label(self, net, x1, y1, x2, y2, metal):
        """A port on `metal` (a name in METALS): the metal, its pin shape (n/2) and its text (n/25)."""
        number = LAYERS[metal][0]
        for datatype in (0, 2):
            self.box((number, datatype), x1, y1, x2, y2)
        text = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.cell.shapes(self.ly.layer(number, 25)).insert(text)

    def ring(self, tie, x1, y1, x2, y2, width=1.0):
        """A closed ring of tie PCells (ptap1 or ntap1) of `width` inside the box, Metal1 over all of
        it, and its implant (pSD) or NWell (ntap1) as the PCell draws it. The side strips stand 0.04 um
        off the top and bottom ones (their contacts 0.2 um apart), the gap filled with Activ."""
        gap, span_x = 0.04, round(x2 - x1, 3)
        span_y = round(y2 - y1 - 2 * (width + gap), 3)
        for x, y, w, l in ((x1, y1, span_x, width), (x1, y2 - width, span_x, width),
                           (x1, y1 + width + gap, width, span_y), (x2 - width, y1 + width + gap, width, span_y)):
            self.place(self.pcell(tie, w="%gu" % w, l="%gu" % l), x, y)
        implant, margin = ("NWell", 0.24) if tie == "ntap1" else ("pSD", 0.03)
        for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                   (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("Activ", bx1, by1, bx2, by2)
            self.box("Metal1", bx1 + 0.03, by1 + 0.03, bx2 - 0.03, by2 - 0.03)
            self.box(implant, bx1 - margin, by1 - margin, bx2 + margin, by2 + margin)
