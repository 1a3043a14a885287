# ota1's layout: rows of devices, each with its tie strip below and a routing channel above. In a row every
# source/drain stripe and gate takes a Via1/Via2 stack and a straight Metal3 drop up to its net's Metal2 track
# in the channel; the supply stripes (vss in NMOS rows, avdd in PMOS rows) go straight down on Metal1 to the
# row's tie. Nets that cross channels run on Metal4 columns: the OTA's sensitive pairs in the centre line, the
# rest at the right margin, where the ports are labelled (ota1's right edge faces int1_sc).
TRACK = 0.70      # Metal2 track pitch: 0.30 wire beside a 0.40 pad, 0.35 apart (0.21 needed)
COL = 0.80        # Metal4 column pitch: 0.40 pads, 0.40 apart
GAP = 0.60        # between device footprints: pads 0.40 round the outer stripes and gate vias; pSD 0.31 (pSD.b)
TAPH = 0.50       # tie strip height
TAP_GAP = 1.00    # tie strip to the device actives: pSD 0.18 + 0.40 to an NFET gate (pSD.j1), room
GATE_X = 0.70     # gate via beside the outer stripe: its pads 0.35 from the stripe's Metal3 drop
CENTRE = 3.10     # half width of the centre gap: columns out to +-2.2, the nearest drop 1.1 beyond (0.65 needed)
# the stack of one row (y from the row's base; x beyond the row's outer footprints)
TIE_X = 0.30      # tie strip beyond the outer devices
RING_X = 1.10     # the pair's ring beyond its dummies (pSD 0.47 from their active)
RING_Y = 0.90     # ring's top strip above the actives: 0.36 over the gate bar's via pads
WELL_X, WELL_Y = 1.00, 0.70   # NWell beyond the devices and round the n-tie (0.62, NW.c1 and NW.e1)
DROP_Y = 0.20     # drop vias below the actives' top: their Metal1 pads 0.25 below the gate bar (M1.b 0.18)
CHAN_Y = 1.30     # first track above the actives' top: gate bar and its via pads (to 0.58) below
# the capacitor row: MIM squares with a tab from each plate up to the channel
CAP_Y = 0.60      # MIM above the row's base: the bottom plate's Metal5 margin (MIM.c)
TAB_Y = 1.60      # tab vias above the MIM: their Metal5 pads 0.69 from the bottom plate
TAB_BOT, TAB_TOP = 1.00, 5.00   # tab x from the cap's outer edge: bottom plate (Metal5), top plate (TopMetal1)
WIDE = 1.00       # track pitch in the OTA's own channels: 0.70 between wires, less coupling on fn, fp, outp, outn
# centre columns, mirror pairs about the centre line (each half's fold node and output alike), 1.1 um apart;
# ctrl on the centre line below the tail's column (the two never overlap), so that it runs alike by both outputs
CENTRE_COLS = {"outp": -2.2, "fp": -1.1, "tail": 0.0, "ctrl": 0.0, "fn": 1.1, "outn": 2.2}
RIGHT_COLS = ["vss", "avdd", "ib", "vbn", "vbnc", "vbpc", "xb", "vcm", "sap", "san", "sbp", "sbn",
              "pd", "pdb", "pre", "preb", "t", "p1", "p1b", "p2", "p2b", "hold"]
NET_ORDER = ["vcm", "sap", "sbp", "san", "sbn", "outp", "outn", "ctrl", "fp", "fn", "tail", "inp", "inn", "sp",
             "sn", "vbn", "vbnc", "xb", "vbpc", "ib", "xpb", "pre", "preb", "pd", "pdb", "t", "nt", "nr", "p1",
             "p1b", "p2", "p2b", "hold"]
PORTS = ["avdd", "vss", "pd", "ib", "vcm", "inp", "inn", "outp", "outn", "p1", "p1b", "p2", "p2b", "hold"]
# inner nets that the benches probe (ota1_ac: the CMFB's nodes, the bias and the fold nodes), labelled on their
# first track so that they keep their names in any extraction of the cell
PROBES = ["ctrl", "vbn", "vbnc", "vbpc", "fp", "fn", "sp", "sn", "tail", "sap", "sbp", "san", "sbn"]


def M(name, kind, w, l, ng, a, g, b, side="r"):
    """A MOS: stripes of even index on net a, odd on b, gate g; its gate via on side 'r' or 'l'."""
    return dict(t="mos", name=name, kind=kind, w=w, l=l, ng=ng, a=a, g=g, b=b, side=side)


def C(name, top, bot, side="r"):
    """A cmim unit (8.16 um): top plate (TopMetal1) on top, bottom plate (Metal5) on bot; tabs up."""
    return dict(t="cap", name=name, top=top, bot=bot, side=side)


CAPW = 8.16
# sizes as in the schematic; the input pair and the fold sources are split into units that LVS merges back
UNIT = dict(kind="n", w=10, l=1, ng=1)
ROWS = [
    # CMFB capacitors: Cs outside, Cc inside, mirrored, so that each output sees the same Cc and Cs geometry
    dict(name="cap", kind="cap", centre=0.6,
         left=[C("XCsp", "sap", "sbp"), C("XCcp", "outp", "ctrl")],
         right=[C("XCcn", "outn", "ctrl", "l"), C("XCsn", "san", "sbn", "l")]),
    # CMFB switches (NMOS), the p half mirrored on the n half; in their own corner under the OTA
    dict(name="swn", kind="n", left=[
        M("XS1ap", "n", 1, 0.45, 1, "sap", "p1", "vcm"), M("XS2ap", "n", 1, 0.45, 1, "sap", "p2", "outp"),
        M("XPap", "n", 1, 0.45, 1, "outp", "pre", "vcm"), M("XS1bp", "n", 1, 0.45, 1, "sbp", "p1", "vbn"),
        M("XS2bp", "n", 0.6, 0.45, 1, "sbp", "p2", "ctrl"),
        M("XS2dp", "n", 0.3, 0.45, 1, "ctrl", "p2b", "ctrl")], right=[
        M("XS2dn", "n", 0.3, 0.45, 1, "ctrl", "p2b", "ctrl", "l"),
        M("XS2bn", "n", 0.6, 0.45, 1, "ctrl", "p2", "sbn", "l"),
        M("XS1bn", "n", 1, 0.45, 1, "vbn", "p1", "sbn", "l"), M("XPan", "n", 1, 0.45, 1, "vcm", "pre", "outn", "l"),
        M("XS2an", "n", 1, 0.45, 1, "outn", "p2", "san", "l"), M("XS1an", "n", 1, 0.45, 1, "vcm", "p1", "san", "l")]),
    # CMFB switches (PMOS halves of the transmission gates), mirrored; the logic's PMOS at the two ends
    dict(name="swp", kind="p", left=[
        M("XIpd1", "p", 0.6, 0.4, 1, "pdb", "pd", "avdd"), M("XNt1", "p", 0.6, 0.4, 1, "t", "hold", "avdd"),
        M("XNt2", "p", 0.6, 0.4, 1, "t", "p1", "avdd"), M("XNr1", "p", 0.6, 0.4, 1, "pre", "pdb", "avdd"),
        M("XS1aq", "p", 2, 0.4, 1, "sap", "p1b", "vcm"), M("XS2aq", "p", 2, 0.4, 1, "sap", "p2b", "outp"),
        M("XPaq", "p", 2, 0.4, 1, "outp", "preb", "vcm")], right=[
        M("XPar", "p", 2, 0.4, 1, "vcm", "preb", "outn", "l"), M("XS2ar", "p", 2, 0.4, 1, "outn", "p2b", "san", "l"),
        M("XS1ar", "p", 2, 0.4, 1, "vcm", "p1b", "san", "l"),
        M("XNr2", "p", 0.6, 0.4, 1, "pre", "t", "avdd"), M("XIpr1", "p", 0.6, 0.4, 1, "preb", "pre", "avdd"),
        M("XDbp", "p", 1, 0.4, 1, "ib", "pdb", "avdd"), M("XDbpc", "p", 1, 0.4, 1, "vbpc", "pdb", "avdd")]),
    # control logic and power-down NMOS, in the corner with the switches
    dict(name="logn", kind="n", left=[
        M("XIpd2", "n", 0.3, 0.45, 1, "pdb", "pd", "vss"), M("XNt3", "n", 0.6, 0.45, 1, "t", "hold", "nt"),
        M("XNt4", "n", 0.6, 0.45, 1, "nt", "p1", "vss"), M("XNr3", "n", 0.6, 0.45, 1, "pre", "pdb", "nr"),
        M("XNr4", "n", 0.6, 0.45, 1, "nr", "t", "vss")], right=[
        M("XIpr2", "n", 0.3, 0.45, 1, "preb", "pre", "vss"), M("XPbc", "n", 1, 0.45, 1, "ctrl", "pre", "vbn"),
        M("XDct", "n", 1, 0.45, 1, "ctrl", "pd", "vss"), M("XDbn", "n", 1, 0.45, 1, "vbn", "pd", "vss"),
        M("XDbnc", "n", 1, 0.45, 1, "vbnc", "pd", "vss")]),
    # output sinks and NMOS cascodes, mirror images about the centre line: sp and sn alike
    dict(name="sink", kind="n", pitch=WIDE, order=["outp", "sp", "ctrl", "vbnc", "sn", "outn"],
         left=[M("XMS1", "n", 24, 2, 6, "vss", "ctrl", "sp"), M("XMNC1", "n", 6, 0.5, 1, "sp", "vbnc", "outp")],
         right=[M("XMNC2", "n", 6, 0.5, 1, "outn", "vbnc", "sn", "l"),
                M("XMS2", "n", 24, 2, 6, "vss", "ctrl", "sn", "l")]),
    # tail (centre stripe on the centre line) flanked by the NMOS bias diodes and mirror
    dict(name="tail", kind="n", mid=M("XMNT", "n", 32, 2, 8, "tail", "vbn", "vss"),
         left=[M("XMNBC", "n", 1, 8, 1, "vbnc", "vbnc", "vss")],
         right=[M("XMNBK", "n", 1, 0.5, 1, "vbn", "vbnc", "xb"), M("XMNB", "n", 4, 2, 1, "xb", "vbn", "vss"),
                M("XMNM3", "n", 4, 2, 1, "vbpc", "vbn", "vss")]),
    # input pair: 8 units of 10/1, common centroid A B B A | A B B A (A = XMN1 on inp, B = XMN2 on inn), a
    # dummy at each end (all on vss) so that every unit sees the same neighbours; p-tie ring round the pair.
    # Tracks: each fold node between the tail and the other side's input (inp beside fp, inn beside fn: the
    # cross-coupled pair of wire capacitances cancels part of each half's gate-drain capacitance)
    dict(name="pair", kind="n", ring=True, pitch=WIDE, order=["inp", "fp", "tail", "fn", "inn"], left=[
        M("XDUM1", **UNIT, a="vss", g="vss", b="vss"), M("XMN1a", **UNIT, a="tail", g="inp", b="fn"),
        M("XMN2a", **UNIT, a="tail", g="inn", b="fp"), M("XMN2b", **UNIT, a="tail", g="inn", b="fp"),
        M("XMN1b", **UNIT, a="tail", g="inp", b="fn")], right=[
        M("XMN1c", **UNIT, a="fn", g="inp", b="tail", side="l"),
        M("XMN2c", **UNIT, a="fp", g="inn", b="tail", side="l"),
        M("XMN2d", **UNIT, a="fp", g="inn", b="tail", side="l"),
        M("XMN1d", **UNIT, a="fn", g="inp", b="tail", side="l"),
        M("XDUM2", **UNIT, a="vss", g="vss", b="vss", side="l")]),
    # PMOS cascodes mirrored about the centre line, fold node on the single middle stripe (least junction on
    # fn, fp); the cascode bias diode at the end
    dict(name="pcas", kind="p", pitch=WIDE, order=["outp", "fp", "vbpc", "fn", "outn"],
         left=[M("XMPC1", "p", 12, 0.5, 2, "outp", "vbpc", "fp")],
         right=[M("XMPC2", "p", 12, 0.5, 2, "outn", "vbpc", "fn", "l"),
                M("XMPBC", "p", 1, 3, 1, "vbpc", "vbpc", "avdd", "l")]),
    # fold sources, two rows of halves (ng = 5 each) cross-coupled (A B / B A: common centroid), with the bias
    # mirror's units 4/2 (MPB, MPM1, MPM2) at the ends of the same rows, so that they copy ib alike (MPBK, MPB's
    # cascode, beside it)
    dict(name="fold1", kind="p", pitch=WIDE, order=["vbn", "fp", "ib", "fn", "vbnc"],
         left=[M("XMPM1", "p", 4, 2, 1, "vbn", "ib", "avdd"), M("XMPF1a", "p", 20, 2, 5, "avdd", "ib", "fp")],
         right=[M("XMPF2a", "p", 20, 2, 5, "avdd", "ib", "fn", "l"),
                M("XMPM2", "p", 4, 2, 1, "vbnc", "ib", "avdd", "l")]),
    dict(name="fold2", kind="p", pitch=WIDE, order=["xpb", "fp", "ib", "fn", "vbpc"],
         left=[M("XMPB", "p", 4, 2, 1, "xpb", "ib", "avdd"), M("XMPF2b", "p", 20, 2, 5, "avdd", "ib", "fn")],
         right=[M("XMPF1b", "p", 20, 2, 5, "avdd", "ib", "fp", "l"),
                M("XMPBK", "p", 2, 0.5, 1, "ib", "vbpc", "xpb", "l")]),
]


def stripes(e):
    """Stripe x offsets from the active's left edge, as the kit's PCell draws them."""
    return [0.15 + i * (e["l"] + 0.38) for i in range(e["ng"] + 1)]


def extent(e):
    """Footprint (left, right) relative to the element's origin (active or MIM left edge)."""
    if e["t"] == "cap":
        return -0.6, CAPW + 0.6
    s = stripes(e)
    gx = s[-1] + GATE_X if e["side"] == "r" else s[0] - GATE_X
    return min(s[0], gx) - 0.2, max(s[-1], gx) + 0.2


def pack(elems, x, leftward=False):
    """Origins for elems laid left to right, starting at x (or ending at x if leftward)."""
    widths = [extent(e)[1] - extent(e)[0] for e in elems]
    if leftward:
        x -= sum(widths) + GAP * max(len(elems) - 1, 0)
    out = []
    for e, wd in zip(elems, widths):
        out.append((e, x - extent(e)[0]))
        x += wd + GAP
    return out


def draw(d):
    c = d.cell("ota1")
    for row in ROWS:
        if "mid" in row:
            m = row["mid"]
            mx = -stripes(m)[m["ng"] // 2]              # its middle stripe on the centre line
            lo, hi = mx + extent(m)[0] - GAP, mx + extent(m)[1] + GAP
            row["items"] = pack(row["left"], lo, True) + [(m, mx)] + pack(row["right"], hi)
        else:
            cg = row.get("centre", CENTRE)
            row["items"] = pack(row["left"], -cg, True) + pack(row["right"], cg)
        row["x0"] = min(x + extent(e)[0] for e, x in row["items"])
        row["x1"] = max(x + extent(e)[1] for e, x in row["items"])
    xmax = max(r["x1"] for r in ROWS) + RING_X + 1.5     # ring and wells inside, then the right columns

    # ---- rows bottom to top
    y = 0.0
    drops = {}                       # row name -> [(x, y from, net)]
    chan = {}                        # row name -> channel base y
    ties = []                        # (net, y mid, x right end)
    mos_y0, mos_y1 = None, None
    for row in ROWS:
        dl = drops.setdefault(row["name"], [])
        if row["kind"] == "cap":
            ym = y + CAP_Y
            ytab = ym + CAPW + TAB_Y
            for e, x in row["items"]:
                d.cap(c, CAPW, x, ym)
                r = e["side"] == "r"
                xb = x + (TAB_BOT if r else CAPW - TAB_BOT)
                xt = x + (TAB_TOP if r else CAPW - TAB_TOP)
                d.rect(c, "Metal5", xb - 0.31, ym + CAPW, xb + 0.31, ytab + 0.31)
                d.via(c, xb, ytab, "Metal3", "Metal5")
                d.rect(c, "TopMetal1", xt - 0.82, ym + CAPW - 1.0, xt + 0.82, ytab + 0.82)
                d.via(c, xt, ytab, "Metal3", "TopMetal1")
                dl += [(xb, ytab, e["bot"]), (xt, ytab, e["top"])]
            chan[row["name"]] = ytab + 0.9
            y = None
        else:
            sup = "vss" if row["kind"] == "n" else "avdd"
            wf = max(e["w"] / e["ng"] for e, _ in row["items"])
            ytop = y + TAPH + TAP_GAP + wf
            mos_y0 = y if mos_y0 is None else mos_y0
            mos_y1 = ytop + CHAN_Y
            ring = row.get("ring", False)
            tx0, tx1 = row["x0"] - (RING_X if ring else TIE_X), row["x1"] + (RING_X if ring else TIE_X)
            d.tap(c, "p" if row["kind"] == "n" else "n", tx0, y, tx1, y + TAPH)
            ties.append((sup, y + TAPH / 2, tx1))
            if ring:                 # the pair's guard ring: sides and top of p-tie joined to the bottom strip
                d.tap(c, "p", tx0, y + TAPH, tx0 + TAPH, ytop + RING_Y)
                d.tap(c, "p", tx1 - TAPH, y + TAPH, tx1, ytop + RING_Y)
                d.tap(c, "p", tx0, ytop + RING_Y, tx1, ytop + RING_Y + TAPH)
            if row["kind"] == "p":   # one NWell over the row and its n-tie
                d.rect(c, "NWell", row["x0"] - WELL_X, y - WELL_Y, row["x1"] + WELL_X, ytop + WELL_Y)
            for e, x in row["items"]:
                wfe = e["w"] / e["ng"]
                y0 = ytop - wfe
                geo = d.mos(c, e["kind"], e["w"], e["l"], e["ng"], x, y0)
                assert all(abs(a - (x + b)) < 0.006 for a, b in zip(geo["sd"], stripes(e))), (e["name"], geo["sd"])
                yv = ytop - DROP_Y if wfe >= 0.4 else y0 + wfe / 2
                for i, sx in enumerate(geo["sd"]):
                    net = e["a"] if i % 2 == 0 else e["b"]
                    if net == sup:
                        d.rect(c, "Metal1", sx - 0.08, y + TAPH - 0.1, sx + 0.08, y0 + 0.1)
                    else:
                        d.via(c, sx, yv, "Metal1", "Metal3")
                        dl.append((sx, yv, net))
                g = geo["g"]
                gx = geo["sd"][-1] + GATE_X if e["side"] == "r" else geo["sd"][0] - GATE_X
                d.rect(c, "Metal1", min(gx - 0.155, geo["gx0"]), g - 0.18, max(gx + 0.155, geo["gx1"]), g + 0.18)
                if e["g"] == sup:
                    d.rect(c, "Metal1", gx - 0.08, y + TAPH - 0.1, gx + 0.08, g)
                else:
                    d.via(c, gx, g, "Metal1", "Metal3")
                    dl.append((gx, g, e["g"]))
            chan[row["name"]] = ytop + CHAN_Y + (RING_Y + TAPH - 0.4 if ring else 0.0)
        # the channel's tracks, in the row's order or the project's net order
        nets = row.get("order") or [n for n in NET_ORDER if any(n == dn for _, _, dn in dl)]
        assert {dn for _, _, dn in dl} == set(nets), (row["name"], {dn for _, _, dn in dl} ^ set(nets))
        pitch = row.get("pitch", TRACK)
        row["tracks"] = {n: chan[row["name"]] + k * pitch for k, n in enumerate(nets)}
        y = chan[row["name"]] + (len(nets) - 1) * pitch + 1.0

    # ---- columns: nets on more than one channel
    where = {}
    for row in ROWS:
        for n in row["tracks"]:
            where.setdefault(n, []).append(row["name"])
    colx = dict(CENTRE_COLS)
    k = 0
    for n in RIGHT_COLS:
        if n in ("vss", "avdd") or len(where.get(n, [])) > 1:
            colx[n] = xmax + k * COL
            k += 1
    missing = [n for n, rs in where.items() if len(rs) > 1 and n not in colx]
    assert not missing, missing
    xr = xmax + k * COL + 0.6                       # the right edge: port labels
    port_row = {n: where[n][-1] for n in PORTS if n in where}   # each port on its topmost channel

    # ---- drops, tracks, column vias
    probed = set()
    for row in ROWS:
        dl = drops[row["name"]]
        for n, ty in row["tracks"].items():
            xs = [x for x, _, dn in dl if dn == n]
            for x, yv, dn in dl:
                if dn == n:
                    d.vwire(c, "Metal3", x, yv, ty)
                    d.via(c, x, ty, "Metal2", "Metal3")
            if n in colx and len(where[n]) > 1:
                cx = colx[n]
                for x, yv, dn in dl:        # no other net's drop may pass this column's via
                    assert dn == n or abs(x - cx) > 0.64 or row["tracks"][dn] < ty - 0.45, (row["name"], n, dn, x)
                d.via(c, cx, ty, "Metal2", "Metal4")
                xs.append(cx)
            if port_row.get(n) == row["name"]:
                xs.append(xr)
                d.label(c, "Metal2", xr, ty, n, size=0.2)
            elif n in PROBES and n not in probed:
                probed.add(n)
                d.label(c, "Metal2", min(xs), ty, n, size=0.2)
            d.hwire(c, "Metal2", min(xs), max(xs), ty)
    spans = []
    for n, cx in colx.items():
        ys = [r["tracks"][n] for r in ROWS if n in r["tracks"]]
        ys += [ty for tn, ty, _ in ties if tn == n]
        if len(ys) > 1:
            d.vwire(c, "Metal4", cx, min(ys), max(ys))
            assert all(x != cx or y1 + 1.0 < min(ys) or max(ys) + 1.0 < y0 for x, y0, y1 in spans), n
            spans.append((cx, min(ys), max(ys)))
    # ties to the supply columns on Metal1, and the supply ports on the columns
    for n, ty, x1 in ties:
        d.rect(c, "Metal1", x1 - 0.1, ty - TAPH / 2, colx[n] + 0.155, ty + TAPH / 2)
        d.via(c, colx[n], ty, "Metal1", "Metal4")
    for n in ("vss", "avdd"):
        top = max(ty for tn, ty, _ in ties if tn == n)
        d.label(c, "Metal4", colx[n], top, n, size=0.2)
    # every device is sg13_hv: one ThickGateOx over all the MOS rows
    xl = min(r["x0"] for r in ROWS if r["kind"] != "cap") - 2.0
    d.rect(c, "ThickGateOx", xl, mos_y0 - 1.0, xmax - 0.8, mos_y1)
    return c
