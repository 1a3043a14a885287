# Drawing primitives for BISMOD's drawn blocks on IHP SG13G2: the kit's PCells placed one at a time, and
# straight wires, vias and labels of our own. Units are um; every edge is snapped to the 5 nm grid.
# Rule values used here (kit DRC deck, sg13g2_tech_default): Cont 0.16 (Cnt.a), GatPoly enclosure of Cont
# 0.07 (Cnt.d), Cont on poly to Activ 0.11 (Cnt.f); Metal1 width 0.16, space 0.18, area 0.09; Via1..Via4 0.19,
# metal enclosure 0.05 at the ends (V1.c1, Vn.c1); Metal2..5 width 0.20, space 0.21, area 0.144; TopVia1 0.42,
# Metal5 enclosure 0.10, TopMetal1 enclosure 0.42; TopMetal1 width and space 1.64.
import pya

LIB = "SG13_dev"
GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PAD = 0.40          # square landing pad on Metal2..Metal5: 0.16 um2 > 0.144 (Mn.d), 0.105 beyond a via
WIRE = 0.30         # default wire width on Metal2..Metal5 (0.20 minimum, a little extra against notches)


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawer:
    """One layout with helpers that draw into a given cell."""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.lib = pya.Library.library_by_name(LIB)
        if self.lib is None:
            raise SystemExit("draw.py: the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pin = {m: self.ly.layer(LAYERS[m][0], 2) for m in METALS}
        self.txt = {m: self.ly.layer(LAYERS[m][0], 25) for m in METALS}
        self.pcells = {}

    def cell(self, name):
        return self.ly.create_cell(name)

    # ---- shapes
    def rect(self, c, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        c.shapes(self.li[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def hwire(self, c, layer, x1, x2, y, w=WIRE):
        """Horizontal wire of width w centred on y, ends extended by w/2 so that it covers pads at x1 and x2."""
        x1, x2 = sorted((x1, x2))
        self.rect(c, layer, x1 - w / 2, y - w / 2, x2 + w / 2, y + w / 2)

    def vwire(self, c, layer, x, y1, y2, w=WIRE):
        y1, y2 = sorted((y1, y2))
        self.rect(c, layer, x - w / 2, y1 - w / 2, x + w / 2, y2 + w / 2)

    def via(self, c, x, y, lo, hi, pad=PAD):
        """Via stack at (x, y) from metal lo to metal hi (names from METALS), with a landing pad on each."""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j):
            v = VIAS[k]
            s = 0.42 if v == "TopVia1" else 0.19
            self.rect(c, v, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        for k in range(i, j + 1):
            m = METALS[k]
            if m == "TopMetal1":
                p = 1.64                      # TM1.a width, 0.61 beyond the TopVia1 (TV1.d 0.42)
            elif m == "Metal5" and j == 5:
                p = 0.62                      # TV1.c: 0.10 around the TopVia1
            elif m == "Metal1":
                p = 0.31                      # 0.06 around a Via1, 0.096 um2 (M1.d 0.09)
            else:
                p = pad
            self.rect(c, m, x - p / 2, y - p / 2, x + p / 2, y + p / 2)

    def label(self, c, metal, x, y, text, size=0.3):
        """A port: text on the metal's label layer over a small pin shape on its pin layer (the metal must be
        drawn there)."""
        c.shapes(self.txt[metal]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))
        c.shapes(self.pin[metal]).insert(pya.DBox(snap(x - size / 2), snap(y - size / 2),
                                                  snap(x + size / 2), snap(y + size / 2)))

    # ---- kit PCells
    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            pc = self.ly.create_cell(name, LIB, {k: str(v) for k, v in params.items()})
            if pc is None:
                raise SystemExit(f"draw.py: PCell {name} {params} not made")
            self.pcells[key] = pc
        return self.pcells[key]

    def place(self, c, sub, x, y, rot=0, mirror=False):
        t = pya.DCplxTrans(1.0, rot, mirror, snap(x), snap(y))
        c.insert(pya.DCellInstArray(sub.cell_index(), t))
        return t

    def shapes_of(self, sub, layer, purpose=0):
        li = self.ly.find_layer(LAYERS[layer][0], purpose)
        if li is None:
            return []
        return sorted([s.dbbox() for s in sub.shapes(li).each() if s.is_box()], key=lambda b: (b.left, b.bottom))

    def mos(self, c, kind, w, l, ng, x, y, gate="top"):
        """One MOS (kind 'n' or 'p', sg13_hv) with its lower left active corner at (x, y), gates joined by a
        poly bar with one contact a finger on the side `gate` ('top' or 'bot') and a Metal1 bar over them.
        Returns the geometry: sd (x centres of the source/drain stripes, left to right; even index = the
        PCell's first terminal), g (y of the gate Metal1 bar), y0, y1 (active), x0, x1 (extent with bar)."""
        name = "nmosHV" if kind == "n" else "pmosHV"
        sub = self.pcell(name, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.place(c, sub, x, y)
        stripes = [b for b in self.shapes_of(sub, "Metal1") if b.height() > 0.2 or b.top <= w + 1e-6]
        sd = sorted({round(b.center().x + x, 3) for b in stripes})
        polys = [b for b in self.shapes_of(sub, "GatPoly")]
        wf = w / ng
        # poly bar beyond the active: Cont 0.16 with 0.07 of poly round it (Cnt.d), its edge 0.25 from the
        # active (Cnt.f 0.11); Metal1 pad 0.36 tall, 0.20 from the stripes' ends (M1.b 0.18)
        if gate == "top":
            yb0, yc, ym0 = y + wf + 0.18, y + wf + 0.33, y + wf + 0.20
        else:
            yb0, yc, ym0 = y - 0.48, y - 0.33, y - 0.56
        px0 = min(p.left for p in polys) + x
        px1 = max(p.right for p in polys) + x
        self.rect(c, "GatPoly", px0, yb0, px1, yb0 + 0.30)
        for p in polys:
            cx = p.center().x + x
            self.rect(c, "Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        self.rect(c, "Metal1", px0 - 0.02, ym0, px1 + 0.02, ym0 + 0.36)
        return {"sd": sd, "g": round(ym0 + 0.18, 3), "gx": [round(p.center().x + x, 3) for p in polys],
                "y0": y, "y1": y + wf, "x0": x, "x1": x + sub.dbbox().right - 0.0, "wf": wf,
                "gx0": px0, "gx1": px1}

    def strap(self, c, xs, y, layer="Metal2"):
        """Join stripes at x in xs with a Via1 on each and a Metal2 bar at height y (inside the active)."""
        for xv in xs:
            self.via(c, xv, y, "Metal1", layer)
        self.hwire(c, layer, min(xs), max(xs), y, w=PAD)

    def cap(self, c, w, x, y):
        """cap_cmim unit with its MIM's lower left corner at (x, y): top plate TopMetal1, bottom Metal5
        (0.6 beyond the MIM all round, MIM.c)."""
        sub = self.pcell("cmim", w=f"{w}u", l=f"{w}u")
        self.place(c, sub, x, y)
        return sub

    def tap(self, c, kind, x0, y0, x1, y1):
        """A substrate (kind 'p', pSD) or well (kind 'n') tie: Activ strip with a row of contacts and Metal1
        over it, at least 0.36 um wide."""
        self.rect(c, "Activ", x0, y0, x1, y1)
        if kind == "p":
            self.rect(c, "pSD", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        self.rect(c, "Metal1", x0, y0, x1, y1)
        horiz = (x1 - x0) >= (y1 - y0)
        n0, n1, m0, m1 = (x0, x1, y0, y1) if horiz else (y0, y1, x0, x1)
        mid = (m0 + m1) / 2
        k = int((n1 - n0 - 0.14 - 0.16) // 0.36) + 1
        start = n0 + 0.07 + ((n1 - n0 - 0.14) - (k - 1) * 0.36 - 0.16) / 2
        for i in range(max(k, 1)):
            a = start + i * 0.36
            if horiz:
                self.rect(c, "Cont", a, mid - 0.08, a + 0.16, mid + 0.08)
            else:
                self.rect(c, "Cont", mid - 0.08, a, mid + 0.08, a + 0.16)
