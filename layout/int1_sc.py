# int1_sc's layout: C1p's switches and rail logic above the centre line, C1n's as their mirror below, and the
# common-centroid C1:C2 array with its dummy ring on the right. Origin: left edge, centre line (y = 0).
# Layers: Metal1 device stripes and rails, Metal2 device stubs and array lanes, Metal3 channel tracks and array
# collectors, Metal4 links and plate jogs, Metal5 / TopMetal1 the plates.
from draw import PAD

# ---- switch block: rows and channels, from the centre line outwards (p side; the n side is its mirror)
TP = 0.64                  # track pitch: 0.40 wires (as wide as the via pads), 0.24 apart (M3.b 0.21)
Y_PTAP = 0.0               # substrate tie (vss) on the centre line, shared by both sides, between sump and sumn
Y_A = 1.2                  # channel A: the NMOS switches' source/drain tracks
Y_N = 7.4                  # NMOS row, active bottom edge, gates on the far side from channel A
Y_G = 9.8                  # channel G: gate tracks (phases and rail-select lines), between the two rows
Y_P = 18.6                 # PMOS row, active bottom edge, gates facing channel G
Y_B = 21.4                 # channel B: the PMOS switches' source/drain tracks
Y_NTAP = 27.4              # well tie (avdd) along the outer edge, inside the NWell
# no plate's track near its capacitor's other plate (that would add to C1 or C2 alone): sump between the tie
# and vcm, outp between vcm and holdb (static), r1p between holdb and vin, l1p at the far end, three tracks on
A_ROLES = ["sump", "vcm", "outp", "holdb", "r1p", "vin", "gpp", "gnp", "l1p"]
B_ROLES = A_ROLES
G_ROLES = ["p1d", "p1", "p2", "gnp", "v", "p2db", "hold", "p2d", "holdb", "gpp", "p2b", "p1b", "p1db"]
X_TRK = 0.3                # left end of the port tracks (the edge facing ota1)
X_PORT = 0.65              # port labels
X_AVDD = 1.1               # Metal2 riser joining the two well ties
X_DEV = 2.0                # first device slot
SLOT = 3.2                 # device pitch: 2.68 um active (L = 2 um) and 0.52 to the next (Act.b 0.21)
PSHIFT = SLOT / 2          # PMOS row offset by half a slot: every NMOS gate stub 0.8 um or more from a PMOS one

# devices left to right (p-side roles: left stripe, gate, right stripe); the hold switch and the summing-node
# switches nearest the ports, the rail logic beside its rail switches; vss/avdd stripes run on Metal1 to the ties,
# na_p/no_p are Metal1 jumpers between neighbours
NROW = [("XHpn", 0.6, 0.45, "sump", "hold", "outp"), ("XS2pn", 1, 0.45, "sump", "p2", "r1p"),
        ("XS1pcn", 1, 0.45, "r1p", "p1", "vcm"), ("XSvpn", 1, 0.45, "vin", "p1d", "l1p"),
        ("XSrn", 0.6, 0.45, "l1p", "gnp", "vss"), ("XNA3n", 0.6, 2, "gpp", "p2d", "na_p"),
        ("XNA4n", 0.6, 2, "na_p", "v", "vss"), ("XNO3n", 0.3, 2, "gnp", "p2db", "vss"),
        ("XNO4n", 0.3, 2, "gnp", "v", "vss"), ("XHIn", 0.3, 0.45, "holdb", "hold", "vss")]
PROW = [("XHpp", 1.2, 0.4, "sump", "holdb", "outp"), ("XS2pp", 2, 0.4, "sump", "p2b", "r1p"),
        ("XS1pcp", 2, 0.4, "r1p", "p1b", "vcm"), ("XSvpp", 2, 0.4, "vin", "p1db", "l1p"),
        ("XSrp", 1, 0.4, "l1p", "gpp", "avdd"), ("XNA1p", 0.6, 2, "gpp", "p2d", "avdd"),
        ("XNA2p", 0.6, 2, "gpp", "v", "avdd"), ("XNO2p", 0.6, 2, "gnp", "p2db", "no_p"),
        ("XNO1p", 0.6, 2, "no_p", "v", "avdd"), ("XHIp", 0.6, 0.4, "holdb", "hold", "avdd")]
P_ONLY = {"XHIn", "XHIp"}  # holdb's inverter, once for both sides
# the n side: C1n's switch set is C1p's mirror (its parasitics and charge), its left plate on vcm throughout
NMAP = {"sump": "sumn", "outp": "outn", "r1p": "r1n", "l1p": "l1n", "vin": "vcm", "gpp": "gpn", "gnp": "gnn",
        "na_p": "nb_n", "no_p": "nc_p", "v": "vb"}
N_OVERRIDE = {("XSrn", "vss"): "vcm", ("XSrp", "avdd"): "vcm"}   # XSrnn, XSrnp switch to vcm, not to a rail
LOCAL = {"na_p", "no_p", "nb_n", "nc_p"}
PORTS_LEFT = {"A": ["sump", "outp", "vin", "vcm", "sumn", "outn"],
              "G": ["p1", "p1b", "p2", "p2b", "p1d", "p1db", "p2d", "p2db", "hold", "v", "vb"]}
# vertical links between the channels on Metal4, over the rail logic (slots 5 on); the n side's rail lines
# share the p side's columns
LINK_SLOT = 5
LINKS = ["vin", "gpp", "gnp", "holdb", "vcm", "hold", "p2db", "p2d", "p1db", "p1d", "p2b", "p2", "p1b", "p1"]
LINK_ALIAS = {"gpn": "gpp", "gnn": "gnp"}
LP = 0.8                   # link pitch, Metal4

# ---- the capacitor array: 5 x 4 units in common centroid inside a ring of dummies (7 x 6)
UNIT = 9.1                 # cap_cmim 9.1 um square, 125.7 fF
PX = 11.3                  # column pitch: Metal5 plates 10.3 wide, 1.0 apart (from 0.3: outp-outn 23 to 14 fF)
GAP_MID = 2.2              # MIM to MIM across the centre line (no stubs there): Metal5 1.0 apart, as the columns
GAP = 3.5                  # MIM to MIM where one row's top-plate stubs pass: stub pad 1.97 beyond the MIM, 1.64
#                            from the next top plate (TM1.b)
STUB_Y = 1.15              # top-plate stub via, beyond the MIM edge: its Metal5 pad 0.24 from the plate (M5.b)
XS_TOP, XS_BOT = 3.0, 6.0  # the same two connection points on every unit: top-plate stub, bottom-plate via
LANE0, LANE_P = 0.3, 0.56  # Metal2 lanes under each row, from its outer edge inwards, 0.40 pads at the vias
LANE_W = 0.2               # lanes and shields at the minimum width (M2.a): 0.36 apart, less capacitance to vss
COLL_P = 0.64              # collector pitch, Metal3 0.40 wide
# a vss shield on both sides of every signal lane (and collector): no lane runs beside another net's lane, so a
# unit's top-to-bottom wiring capacitance is its own stub and jog, alike on every unit, and each lane sees the
# same ground; the top plates' lanes first
LANES = ["vss", "sump", "vss", "sumn", "vss", "l1p", "vss", "l1n", "vss", "outp", "vss", "outn", "vss", "r1p",
         "vss", "r1n", "vss"]
TOP_LANES = 4              # the jog reaches the fourth top-plate lane on every unit
COLLS = ["vss", "l1p", "vss", "r1p", "vss", "sump", "vss", "outp", "vss", "outn", "vss", "sumn", "vss", "r1n",
         "vss", "l1n", "vss"]  # Metal3 collectors under the left dummy column, COLL_P apart, from its left edge
# active units, top row first: p = C2p (sump/outp), n = C2n, A = C1p (l1p/r1p), B = C1n. Each set is point
# symmetric about the array's centre (unit (c, r) and (4 - c, 3 - r) alike), so every centroid is the centre and
# a linear gradient cancels in C1p:C2p and C1n:C2n. C2p and C2n in a checkerboard (no unit beside one of its
# own set), C1 down the centre column (C1p at its ends, C1n in its middle): every C1 unit has one C2p and one
# C2n beside it, so the plates' side coupling is alike for both sides
ARRAY = ["npAnp",
         "pnBpn",
         "npBnp",
         "pnApn"]
NETS = {"p": ("sump", "outp"), "n": ("sumn", "outn"), "A": ("l1p", "r1p"), "B": ("l1n", "r1n")}


def draw(d):
    c = d.cell("int1_sc")
    tracks = {}            # (side, channel, role index) -> [net, y, xs]

    def track(side, ch, roles, base, role, net, x):
        i = roles.index(role)
        y = side * (base + i * TP)
        t = tracks.setdefault((side, ch, i), [net, y, []])
        t[2].append(x)
        return y

    def stub(x, y0, y1, lo="Metal1"):
        d.via(c, x, y0, lo, "Metal2")
        d.vwire(c, "Metal2", x, y0, y1)
        d.via(c, x, y1, "Metal2", "Metal3")

    x_end = 0
    for side in (1, -1):
        for row, kind, x_off in ((NROW, "n", 0.0), (PROW, "p", PSHIFT)):
            prev = None
            for i, (name, w, l, left, gate, right) in enumerate(row):
                if side < 0 and name in P_ONLY:
                    continue
                roles = [left, gate, right]
                nets = []
                for r in roles:
                    r = N_OVERRIDE.get((name, r), r) if side < 0 else r
                    nets.append((r, NMAP.get(r, r) if side < 0 else r))
                x = X_DEV + i * SLOT + x_off
                y_act = Y_N if kind == "n" else Y_P
                gate_side = "top" if (kind == "n") == (side > 0) else "bot"
                y = y_act if side > 0 else -(y_act + w)
                m = d.mos(c, kind, w, l, 1, x, y, gate=gate_side)
                x_end = max(x_end, m["x1"])
                if kind == "p":
                    # one pSD over the row: the PCells' own pSD stops 0.16 short of the next (pSD.b 0.31)
                    d.rect(c, "pSD", x - 0.18, y - 0.4, x + SLOT - 0.18, y + w + 0.4)
                # source/drain vias mid-stripe, but 0.61 from the gate's via (their Metal2 pads 0.21 apart)
                ymid = (m["y0"] + m["y1"]) / 2
                ymid = min(ymid, m["g"] - 0.61) if m["g"] > ymid else max(ymid, m["g"] + 0.61)
                # gate: a stub to its G track
                (grole, gnet) = nets[1]
                yt = track(side, "G", G_ROLES, Y_G, grole, gnet, m["gx"][0])
                stub(m["gx"][0], m["g"], yt)
                # source and drain
                for sx, (role, net) in zip(m["sd"], (nets[0], nets[2])):
                    if net in ("vss", "avdd"):
                        # to the centre tie (NMOS, vss) or to the outer well tie (PMOS, avdd) on Metal1
                        ye = Y_PTAP if net == "vss" else side * Y_NTAP
                        yb = m["y0"] if (ye < m["y0"]) else m["y1"]
                        d.rect(c, "Metal1", sx - 0.08, yb, sx + 0.08, ye)
                    elif net in LOCAL:
                        # the series node to the neighbour on Metal1, beyond the active on the stripes' free end
                        if prev is None or prev[0] != net:
                            prev = (net, sx)
                            continue
                        outward = (kind == "n") != (side > 0)   # NMOS p side: below, PMOS p side: above
                        yj = m["y1"] + 0.45 if outward else m["y0"] - 0.45
                        ya = m["y1"] if outward else m["y0"]
                        for xx in (prev[1], sx):
                            d.rect(c, "Metal1", xx - 0.08, ya, xx + 0.08, yj)
                        d.hwire(c, "Metal1", prev[1], sx, yj, w=0.16)
                        prev = None
                    else:
                        ch, base = ("A", Y_A) if kind == "n" else ("B", Y_B)
                        yt = track(side, ch, A_ROLES, base, role, net, sx)
                        stub(sx, ymid, yt)

    # ---- array geometry (needed for the tracks' right ends)
    x_link0 = X_DEV + LINK_SLOT * SLOT + 0.4        # over the rail logic, away from the summing-node switches
    link_x = {n: x_link0 + k * LP for k, n in enumerate(LINKS)}
    for a, b in LINK_ALIAS.items():
        link_x[a] = link_x[b]
    x_hand = max(x_end, x_link0 + len(LINKS) * LP) + 0.4     # tracks step up to Metal4 for the array
    xa = x_hand + 1.4                              # left MIM edge of the array's first (dummy) column
    coll_xs = [xa - 0.2 + k * COLL_P for k in range(len(COLLS))]
    coll_x = {n: x for n, x in zip(COLLS, coll_xs) if n != "vss"}
    x_vss = coll_xs[0]

    # ---- channel tracks, their ports, links and hand-offs to the array
    # holdb's inverter is on the p side only: its source/drain tracks mirrored on the n side as bare wires, so
    # that hold's release couples alike into r1p/outp and r1n/outn (common mode)
    for (side, ch, i), (net, y, xs) in list(tracks.items()):
        if net == "holdb" and ch in "AB" and (-side, ch, i) not in tracks:
            tracks[(-side, ch, i)] = [net, -y, list(xs)]
    links = {}
    for (side, ch, i), (net, y, xs) in tracks.items():
        x0, x1 = min(xs), max(xs)
        if net in PORTS_LEFT.get(ch, []):
            x0 = X_TRK     # every track of a port net to the edge (both sides alike), labelled once
            if (side, ch, i) == min(k for k, v in tracks.items() if v[0] == net and k[1] == ch):
                d.label(c, "Metal3", X_PORT, y, net)
        if net in link_x:
            links.setdefault(net, []).append(y)
            x0, x1 = min(x0, link_x[net]), max(x1, link_x[net])
            d.via(c, link_x[net], y, "Metal3", "Metal4")
        if net in coll_x:
            x1 = max(x1, x_hand)
            d.via(c, x_hand, y, "Metal3", "Metal4")
            d.hwire(c, "Metal4", x_hand, coll_x[net], y)
            d.via(c, coll_x[net], y, "Metal3", "Metal4")
            links.setdefault(("coll", net), []).append(y)
        d.hwire(c, "Metal3", x0, x1, y, w=PAD)     # as wide as its via pads: no notch between two of them
    for net, ys in links.items():
        if isinstance(net, str) and len(ys) > 1:
            d.vwire(c, "Metal4", link_x[net], min(ys), max(ys))

    # ---- ties, wells, thick oxide
    d.tap(c, "p", X_TRK, Y_PTAP - 0.25, x_hand, Y_PTAP + 0.25)
    d.label(c, "Metal1", X_PORT, Y_PTAP, "vss")
    for side in (1, -1):
        d.tap(c, "n", X_TRK + 0.4, side * Y_NTAP - 0.25, x_end + 0.5, side * Y_NTAP + 0.25)   # 0.7 in (NW.e1)
        d.via(c, X_AVDD, side * Y_NTAP, "Metal1", "Metal2")
        ylo, yhi = sorted((side * (Y_P - 1.0), side * (Y_NTAP + 0.9)))
        d.rect(c, "NWell", 0, ylo, x_end + 1.15, yhi)
    d.vwire(c, "Metal2", X_AVDD, -Y_NTAP, Y_NTAP, w=0.4)
    d.label(c, "Metal1", X_PORT + 0.4, Y_NTAP, "avdd")
    d.rect(c, "ThickGateOx", 0, -(Y_NTAP + 1.2), x_hand + 0.5, Y_NTAP + 1.2)

    # ---- the array: rows 0..5 (0 and 5 dummies), row 3 upwards from the centre line, row 2 its mirror
    def row_y(k):
        """MIM bottom edge of row k and the side (+1 above the centre, stubs up; -1 below, stubs down)."""
        if k >= 3:
            return GAP_MID / 2 + (k - 3) * (UNIT + GAP), 1
        y, _ = row_y(5 - k)
        return -(y + UNIT), -1

    lanes = {}             # (k, net) -> [y, max x]
    for k in range(6):
        y0, s = row_y(k)
        y_out = y0 + UNIT if s > 0 else y0          # the MIM edge facing the stubs
        for col in range(7):
            x0 = xa + col * PX
            d.cap(c, UNIT, x0, y0)
            # top-plate stub: TopMetal1 out of the plate to a TopVia1 beyond the bottom plate, down to Metal4
            xs, ys = x0 + XS_TOP, y_out + s * STUB_Y
            d.rect(c, "TopMetal1", xs - 0.82, y_out - s * 0.14, xs + 0.82, ys)
            dummy = k in (0, 5) or col in (0, 6)
            if dummy:
                # both plates on vss: the stub's Metal5 pad joined to its own bottom plate, the ring joined up
                d.via(c, xs, ys, "Metal5", "TopMetal1")
                d.rect(c, "Metal5", xs - 0.31, y_out, xs + 0.31, ys)
                if col < 6 and (k in (0, 5)):
                    d.rect(c, "Metal5", x0 + UNIT + 0.6, y0 - 0.6, x0 + PX - 0.6, y0 + UNIT + 0.6)
                if col in (0, 6) and k < 5:
                    y1, _ = row_y(k + 1)
                    d.rect(c, "Metal5", x0 - 0.6, y0 + UNIT + 0.6, x0 + UNIT + 0.6, y1 - 0.6)
                continue
            top, bot = NETS[ARRAY[4 - k][col - 1]]
            lane_y = {n: y_out - s * (LANE0 + i * LANE_P) for i, n in enumerate(LANES) if n != "vss"}
            # top plate: Metal4 jog, always to the last top-plate lane (every unit alike), via to its own lane
            d.via(c, xs, ys, "Metal4", "TopMetal1")
            d.vwire(c, "Metal4", xs, ys, lane_y[[n for n in LANES if n != "vss"][TOP_LANES - 1]])
            d.via(c, xs, lane_y[top], "Metal2", "Metal4")
            # bottom plate: a via stack from the plate straight down to its lane
            d.via(c, x0 + XS_BOT, lane_y[bot], "Metal2", "Metal5")
            for n, xv in ((top, xs), (bot, x0 + XS_BOT)):
                ln = lanes.setdefault((k, n), [lane_y[n], xv])
                ln[1] = max(ln[1], xv)
    # lanes to the collectors under the left dummy column, the collectors to the hand-offs
    shield_ys = [0.0]
    row_end = {k: max(v[1] for kk, v in lanes.items() if kk[0] == k) for k in range(1, 5)}
    for (k, n), (y, xmax) in lanes.items():
        d.hwire(c, "Metal2", coll_x[n], row_end[k], y, w=LANE_W)   # every lane to the row's end (sump's = sumn's)
        d.via(c, coll_x[n], y, "Metal2", "Metal3")
        links[("coll", n)].append(y)
    for k in range(1, 5):
        y0, s = row_y(k)
        y_out = y0 + UNIT if s > 0 else y0
        xmax = row_end[k]
        for i, n in enumerate(LANES):
            if n == "vss":
                y = y_out - s * (LANE0 + i * LANE_P)
                shield_ys.append(y)
                d.hwire(c, "Metal2", x_vss, xmax, y, w=LANE_W)
                for xv, nv in zip(coll_xs, COLLS):
                    if nv == "vss":
                        d.via(c, xv, y, "Metal2", "Metal3")
    for key, ys in links.items():
        if not isinstance(key, str):
            d.vwire(c, "Metal3", coll_x[key[1]], min(ys), max(ys), w=PAD)   # as wide as its pads: no notch
    for xv, nv in zip(coll_xs, COLLS):
        if nv == "vss":
            d.vwire(c, "Metal3", xv, min(shield_ys), max(shield_ys), w=PAD)
    d.vwire(c, "Metal2", x_vss, min(shield_ys), max(shield_ys), w=PAD)   # the shields' ends joined on Metal2 too
    # the dummy ring to vss: a stack from the centre tie up to the ring's Metal5 across the centre gap
    d.hwire(c, "Metal1", x_hand, x_vss, Y_PTAP, w=0.5)
    d.via(c, x_vss, Y_PTAP, "Metal1", "Metal5")
    return c
