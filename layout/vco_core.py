# vco_core layout: the class-C pair (vco_pair) and its start-up stage (startup), drawn
# with the kit's PCells (library SG13_dev) and hand-drawn straight wiring, and the level
# above (vco_core) that abuts them on the pair's axis.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
#       writes build/layout/vco_core.gds (cells vco_pair, startup, vco_core); -rd out=PATH
#   ... -rd png=doc/vco_core.png   also writes a picture of vco_core
#
# Every device is one PCell call (a matched or split device, one call per unit); its size
# is the named constant beside it, with the schematic line it mirrors. A resize is a
# one-line edit here. Coordinates are um; y grows upwards; the pair's axis is x = 0.
import os
import pya

OUT = globals().get("out") or "build/layout/vco_core.gds"
PNG = globals().get("png")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

# ---- sizes (um); each mirrors a line of cells/vco_pair.sp or cells/startup.sp ----
# vco_pair.sp
PAIR = (240, 0.13, 60)      # xm1, xm2 w l ng: drawn as PAIR_UNITS units each, ABBA, dummies at the ends
PAIR_UNITS = 6
CB = (40, 40)               # xcb1, xcb2 cap_cmim w l
RB = (0.5, 72)              # xrb1, xrb2 rsil w l
TAIL = (256, 0.2, 64)       # xmt: two halves either side of the diode
DIODE = (16, 0.2, 4)        # xmd
RD = (0.5, 101, 4)          # xrd rsil w l, drawn as 4 series segments of l/4 (one PCell)
FOOT_T = (130, 0.13, 26)    # xftt: two halves under the tail halves
FOOT_D = (9, 0.13, 2)       # xftd
CTAIL = (71, 71)            # xct cap_cmim w l
CLAMP = (1, 0.13, 1)        # xcl
INV1_P, INV1_N = (2, 0.13, 1), (1, 0.13, 1)    # xinp, xinn
INV2_P, INV2_N = (8, 0.13, 2), (4, 0.13, 1)    # xibp, xibn

# ---- layers (GDS layer, datatype); labels use the metals' label purpose 25 ----
LAY = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), pSD=(14, 0), NWell=(31, 0),
           M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0), V3=(49, 0),
           M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0), TM1=(126, 0))
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
# cut: (layer, size, space, enclosure by the metals on both sides)
CUTS = [("V1", 0.19, 0.29, 0.05), ("V2", 0.19, 0.29, 0.05), ("V3", 0.19, 0.29, 0.05),
        ("V4", 0.19, 0.29, 0.05), ("TV1", 0.42, 0.42, 0.1)]
MINW = dict(TM1=1.64)


def sn(v):
    return round(v / 0.005) * 0.005


def rect(c, lay, x0, y0, x1, y1):
    c.shapes(ly.layer(*LAY[lay])).insert(pya.DBox(sn(min(x0, x1)), sn(min(y0, y1)), sn(max(x0, x1)), sn(max(y0, y1))))


def label(c, metal, text, x, y):
    c.shapes(ly.layer(LAY[metal][0], 25)).insert(pya.DText(text, x, y))


def cuts(c, lay, x0, y0, x1, y1, size, space, enc):
    """An array of square cuts, centred in the box, each enc (or (enc x, enc y)) inside it."""
    ex, ey = enc if isinstance(enc, tuple) else (enc, enc)
    n = [max(1, int((b - a - 2 * e + space) / (size + space) + 1e-6)) for (a, b), e in (((x0, x1), ex), ((y0, y1), ey))]
    off = [(b - a - k * size - (k - 1) * space) / 2 for (a, b), k in zip(((x0, x1), (y0, y1)), n)]
    for i in range(n[0]):
        for j in range(n[1]):
            x, y = x0 + off[0] + i * (size + space), y0 + off[1] + j * (size + space)
            rect(c, lay, x, y, x + size, y + size)


def stack(c, x0, y0, x1, y1, lo, hi):
    """Metals lo..hi over the box, with the cuts between them (TopMetal1 grown to its width)."""
    a, b = METALS.index(lo), METALS.index(hi)
    for m in METALS[a:b + 1]:
        w = MINW.get(m, 0)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        rect(c, m, min(x0, cx - w / 2), min(y0, cy - w / 2), max(x1, cx + w / 2), max(y1, cy + w / 2))
    for lay, size, space, enc in CUTS[a:b]:
        if lay == "TV1" and min(x1 - x0, y1 - y0) >= 1.26:
            enc = 0.42                       # TopMetal1's enclosure; a lone cut is centred in 1.64
        cuts(c, lay, x0, y0, x1, y1, size, space, enc)


def place(c, name, x, y, rot=0, mirror=False, **params):
    """One kit PCell, parameters as strings."""
    pc = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    c.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(rot, mirror, pya.DVector(x, y))))
    return pc


class Mos:
    """An nmos/pmos PCell with its lower-left active corner at (x, y); flip mirrors it in x.
    Strip k (k = 0..ng) is a source for even k and a drain for odd k."""

    def __init__(self, c, kind, size, x, y, flip=False):
        w, l, ng = size
        self.c, self.l, self.ng, self.wf, self.p = c, l, ng, sn(w / ng), 0.38 + l
        self.W, self.x, self.y, self.flip = 0.3 + ng * self.p, x, y, flip
        # a flip is a mirror at the x axis turned by 180 degrees: x -> -x
        place(c, kind, x + self.W if flip else x, y, 2 if flip else 0, flip, w=f"{w}u", l=f"{l}u", ng=ng)
        self.top = y + self.wf

    def sx(self, k):
        d = 0.15 + k * self.p
        return self.x + (self.W - d if self.flip else d)

    def strips(self, parity):
        return [self.sx(k) for k in range(self.ng + 1) if k % 2 == parity]

    def gate_bar(self, side):
        """Poly bar joining the fingers above (side 1) or below (side -1) the active, with an M1 bar."""
        xs = [self.sx(k) for k in (0, self.ng)]
        x0, x1 = min(xs) + 0.19 - 0.15, max(xs) - 0.19 + 0.15
        e = self.top if side > 0 else self.y
        rect(self.c, "GatPoly", x0, e + side * 0.10, x1, e + side * 0.52)
        cuts(self.c, "Cont", x0, e + side * 0.22, x1, e + side * 0.48, 0.16, 0.2, 0.11) if side > 0 else \
            cuts(self.c, "Cont", x0, e - 0.48, x1, e - 0.22, 0.16, 0.2, 0.11)
        rect(self.c, "M1", x0, e + side * 0.22, x1, e + side * 0.48)
        return x0, x1, min(e + side * 0.22, e + side * 0.48), max(e + side * 0.22, e + side * 0.48)

    def strap(self, parity, y0, y1, metal="M2"):
        """Via1 columns on the strips of one parity between y0 and y1, joined by an M2 strap."""
        xs = self.strips(parity)
        for x in xs:
            rect(self.c, "M1", x - 0.13, y0, x + 0.13, y1)
            cuts(self.c, "V1", x - 0.13, y0, x + 0.13, y1, 0.19, 0.22, (0.035, 0.05))
        rect(self.c, metal, min(xs) - 0.13, y0, max(xs) + 0.13, y1)
        return min(xs) - 0.13, max(xs) + 0.13

    def extend(self, parity, y_to):
        for x in self.strips(parity):
            rect(self.c, "M1", x - 0.08, self.top if y_to > self.top else self.y, x + 0.08, y_to)


# ============================== vco_pair ==============================
pair = ly.create_cell("vco_pair")
c = pair
GAP = 0.6                                   # active to active between units
unit = (PAIR[0] / PAIR_UNITS, PAIR[1], PAIR[2] // PAIR_UNITS)
dummy = (2 * PAIR[0] / PAIR[2], PAIR[1], 2)
order = "ABBAABBAABBA"                      # common centroid: both centroids on x = 0
uw, dw = 0.3 + unit[2] * (0.38 + unit[1]), 0.3 + 2 * (0.38 + dummy[1])
x = -(len(order) * (uw + GAP) + 2 * dw + GAP) / 2
# pair row: active y 0..4; vcm bus below, gate bars above, gate buses, p-tap, tank buses
VCM = (-2.0, -0.3)
GP, GN = (5.2, 5.8), (6.3, 6.9)             # M2 gate buses
TAP_TOP = (7.6, 8.6)
TP, TN = (9.0, 11.0), (12.8, 14.8)          # TopMetal1 tank buses
units = {"A": [], "B": []}
d = Mos(c, "nmos", dummy, x, 0)
d.extend(0, VCM[1]); d.extend(1, VCM[1]); g = d.gate_bar(1); d.extend(0, g[3]); rect(c, "M1", d.sx(0) - 0.08, g[2], d.sx(2) + 0.08, g[3])
x += dw + GAP
for side in order:
    m = Mos(c, "nmos", unit, x, 0)
    m.extend(0, VCM[1])
    m.strap(1, 2.0, 3.9)
    g = m.gate_bar(1)
    bus = GP if side == "A" else GN
    sx = x + 1.0
    rect(c, "M1", sx - 0.2, g[2], sx + 0.2, bus[1])
    cuts(c, "V1", sx - 0.2, bus[0], sx + 0.2, bus[1], 0.19, 0.29, 0.05)
    cx = x + uw / 2                          # drain stub on M3 up to the tank bus
    tb = TP if side == "A" else TN
    rect(c, "M3", cx - 0.5, 2.0, cx + 0.5, tb[0] + 1.5)
    cuts(c, "V2", cx - 0.5, 2.0, cx + 0.5, 3.9, 0.19, 0.29, 0.05)
    stack(c, cx - 0.5, tb[0] + 0.5, cx + 0.5, tb[0] + 1.5, "M3", "TM1")
    units[side].append(cx)
    x += uw + GAP
d = Mos(c, "nmos", dummy, x, 0)
d.extend(0, VCM[1]); d.extend(1, VCM[1]); g = d.gate_bar(1); d.extend(0, g[3]); rect(c, "M1", d.sx(0) - 0.08, g[2], d.sx(2) + 0.08, g[3])
XR = x + dw                                  # right end of the pair row
rect(c, "M1", -XR, VCM[0], XR, VCM[1])
place(c, "ptap1", -XR, TAP_TOP[0], w=f"{2 * XR}u", l=f"{TAP_TOP[1] - TAP_TOP[0]}u")

# CB: 40 um MIMs either side, top plates (TopMetal1) joined by the tank buses
XC = XR + 4.4                                # inner edge of the CB MIMs
YCB = TN[1] + 0.2                            # top edge of the CB MIMs
for s in (-1, 1):
    place(c, "cmim", XC if s > 0 else -XC - CB[0], YCB - CB[1], w=f"{CB[0]}u", l=f"{CB[1]}u")
tank_p_l, tank_n_r = min(units["A"]) - 0.82, max(units["B"]) + 0.82
rect(c, "TM1", tank_p_l, TP[0], XC + 2, TP[1])          # tank_p: xm1 drains and xcb2 (right)
rect(c, "TM1", -XC - 2, TN[0], tank_n_r, TN[1])         # tank_n: xm2 drains and xcb1 (left)
YTOP = YCB + 1.5
rect(c, "TM1", XR + 0.3, TP[0], XR + 2.3, YTOP); label(c, "TM1", "tank_p", XR + 1.3, YTOP - 0.5)
rect(c, "TM1", -XR - 2.3, TN[0], -XR - 0.3, YTOP); label(c, "TM1", "tank_n", -XR - 1.3, YTOP - 0.5)
# gate buses to the CB bottom plates (Metal5) and the RB tops
XRB = XR + 2.0                               # RB centre line
for s, bus, net in ((-1, GP, "gp"), (1, GN, "gn")):
    rect(c, "M2", -XR if s > 0 else -XRB - 0.6, bus[0], XRB + 0.6 if s > 0 else XR, bus[1])
    stack(c, s * XRB - 0.6, bus[0] - 0.2, s * XRB + 0.6, bus[1] + 0.2, "M1", "M5")
    rect(c, "M5", s * XRB, bus[0] - 0.2, s * (XC + 1), bus[1] + 0.2)
    label(c, "M2", net, s * (XR - 0.5), (bus[0] + bus[1]) / 2)
    place(c, "rsil", s * XRB - RB[0] / 2, GP[0] - 0.6 - RB[1], w=f"{RB[0]}u", l=f"{RB[1]}u")
    rect(c, "M1", s * XRB - 0.23, GP[0] - 0.6, s * XRB + 0.23, bus[0])
YRB = GP[0] - 0.6 - RB[1]                     # RB bottom ends (vbias), level on both sides

# tail row: DUM T1 D T2 DUM, drains up into the vcm bus, gate bar (ibt) below
tw = 0.3 + (TAIL[2] // 2) * (0.38 + TAIL[1])
half = (TAIL[0] / 2, TAIL[1], TAIL[2] // 2)
tdum = (2 * TAIL[0] / TAIL[2], TAIL[1], 2)
dgw, tdw = 0.3 + DIODE[2] * (0.38 + DIODE[1]), 0.3 + 2 * (0.38 + TAIL[1])
YT = VCM[0] - 0.3 - TAIL[0] / TAIL[2]         # tail active bottom
x = -(2 * tw + dgw + 2 * tdw + 4 * GAP) / 2
row = []
for kind, size in (("dum", tdum), ("t", half), ("d", DIODE), ("t", half), ("dum", tdum)):
    m = Mos(c, "nmos", size, x, YT)
    row.append((kind, m))
    x += m.W + GAP
for kind, m in row:
    g = m.gate_bar(-1)
    if kind == "dum":
        m.extend(0, VCM[0] + 0.1); m.extend(1, VCM[0] + 0.1); m.extend(0, g[2])
        rect(c, "M1", m.sx(0) - 0.08, g[2], m.sx(2) + 0.08, g[3])
    elif kind == "t":
        m.extend(1, VCM[0] + 0.1)
        m.strap(0, YT + 0.1, YT + 1.8)                # st
    else:
        m.strap(0, YT + 0.1, YT + 1.8)                # sd
        m.strap(1, YT + 2.2, YT + 3.9)                # dd
        label(c, "M2", "dd", m.x + m.W / 2, YT + 3.0)
IBT = (g[2], g[3])
t1, dg, t2 = row[1][1], row[2][1], row[3][1]
rect(c, "M1", t1.x, IBT[0], t2.x + t2.W - 0.2, IBT[1])    # ibt line over the three gate bars

# footer row under the tail: halves under the tail halves, xftd under the diode
fhalf = (FOOT_T[0] / 2, FOOT_T[1], FOOT_T[2] // 2)
YF = IBT[0] - 0.74                            # footer active top (its gate bar above)
fw = 0.3 + fhalf[2] * (0.38 + fhalf[1])
f1 = Mos(c, "nmos", fhalf, t1.x + t1.W / 2 - fw / 2, YF - fhalf[0] / fhalf[2])
fd = Mos(c, "nmos", FOOT_D, dg.x + dg.W / 2 - (0.3 + 2 * (0.38 + FOOT_D[1])) / 2, YF - FOOT_D[0] / FOOT_D[2])
f2 = Mos(c, "nmos", fhalf, t2.x + t2.W / 2 - fw / 2, YF - fhalf[0] / fhalf[2], flip=True)
YV = (f1.y - 1.6, f1.y - 0.6)                 # vss p-tap strip under the footers
place(c, "ptap1", -XR + 0.5, YV[0], w=f"{2 * XR - 1}u", l="1u")
for s in (-1, 1):
    rect(c, "M1", s * (XR - 1), YV[0] + 0.2, s * (XR + 0.6), YV[1] - 0.2)
for f, top in ((f1, t1), (fd, dg), (f2, t2)):
    g = f.gate_bar(1)
    f.extend(0, YV[1] - 0.4)
    a, b = f.strap(1, f.y + 0.1, YF - 0.1)
    # tail (or diode) source strap down to the footer drain strap on M3
    n = 3 if f is not fd else 1
    for i in range(n):
        xm = (a + b) / 2 + (i - (n - 1) / 2) * (b - a) / n
        rect(c, "M3", xm - 0.35, f.y + 0.1, xm + 0.35, YT + 1.8)
        cuts(c, "V2", xm - 0.35, f.y + 0.1, xm + 0.35, YF - 0.1, 0.19, 0.29, 0.05)
        cuts(c, "V2", xm - 0.35, YT + 0.1, xm + 0.35, YT + 1.8, 0.19, 0.29, 0.05)
    if f is not fd:                           # the two halves' st joined over the diode on Metal5
        xst = (a + b) / 2
        stack(c, xst - 0.35, YT + 0.1, xst + 0.35, YT + 1.8, "M3", "M5")
rect(c, "M5", -xst - 0.35, YT + 0.1, xst + 0.35, YT + 1.8)
WK = (g[2], g[3])
rect(c, "M1", f1.x, WK[0], f2.x + f2.W + 1.5, WK[1])      # wk line over the footer gate bars
# vss: M3 rails from the top p-tap down to the footer p-tap; Metal5 down to CTAIL's plate
for s in (-1, 1):
    rect(c, "M1", s * (XR - 0.5), TAP_TOP[0] + 0.2, s * (XR + 0.6), TAP_TOP[1] - 0.2)
    stack(c, s * (XR + 0.3) - 0.3, TAP_TOP[0] + 0.2, s * (XR + 0.3) + 0.3, TAP_TOP[1] - 0.2, "M1", "M3")
    rect(c, "M3", s * (XR + 0.3) - 0.3, YV[0] + 0.2, s * (XR + 0.3) + 0.3, TAP_TOP[1] - 0.2)
    stack(c, s * (XR + 0.3) - 0.3, YV[0] + 0.2, s * (XR + 0.3) + 0.3, YV[1] - 0.2, "M1", "M3")

# vss: Metal5 from the footer p-tap down to CTAIL's bottom plate
for s_ in (-1, 1):
    stack(c, s_ * 18 - 0.5, YV[0] + 0.25, s_ * 18 + 0.5, YV[1] - 0.25, "M1", "M5")
# wake inverters and the clamp, right of Rd under the footer p-tap: nMOS above (sources up to
# the p-tap), pMOS below (sources down to an n-tap on vdd), gate bars merged between them
YNB = YV[0] - 4.7                             # nMOS active bottoms
YPT = YNB - 0.8                               # pMOS active tops
GX = 21.0                                     # xcl's left edge; its drain strip is the ibt line
cl = Mos(c, "nmos", CLAMP, GX, YNB)
n2, p2 = Mos(c, "nmos", INV2_N, GX + 2.0, YNB), Mos(c, "pmos", INV2_P, GX + 2.0, YPT - INV2_P[0] / INV2_P[2])
n1, p1 = Mos(c, "nmos", INV1_N, GX + 4.5, YNB), Mos(c, "pmos", INV1_P, GX + 4.5, YPT - INV1_P[0] / INV1_P[2])
YNT = (YPT - 4.0 - 1.5, YPT - 4.0 - 0.5)      # n-tap strip (vdd)
place(c, "ntap1", GX + 1.5, YNT[0], w=f"{GX + 13 - (GX + 1.5)}u", l="1u")
rect(c, "NWell", GX + 1.5, YNT[0] - 0.24, GX + 13.24, YPT + 0.31)
for n in (cl, n2, n1):
    n.extend(0, YV[0] + 0.4)
    n.strap(1, YNB + 0.1, n.top - 0.1)
cl.gate_bar(-1)
for pm, nm in ((p2, n2), (p1, n1)):
    pm.extend(0, YNT[1] - 0.3)
    pm.strap(1, pm.y + 0.1, YPT - 0.1)
    pm.gate_bar(1)                            # one bar: the nMOS finger reaches down to it
    for k in range(nm.ng):
        xg = nm.x + 0.34 + k * nm.p
        rect(c, "GatPoly", xg, YPT + 0.3, xg + nm.l, YNB - 0.1)
    xd = pm.sx(1)
    rect(c, "M2", xd - 0.13, pm.y + 0.1, xd + 0.13, nm.top - 0.1)      # output: drains joined
rect(c, "M1", cl.sx(0) + 0.04, YNB - 0.58, n2.sx(1) - 0.04, YNB - 0.22)   # wakeb gate bars (xcl, inv2)
xb = n1.sx(1)                                 # inv1 output (wakeb) on Metal3 to the wakeb bar
stack(c, xb - 0.2, YNB - 0.6, xb + 0.2, YNB - 0.2, "M2", "M3")
rect(c, "M3", GX + 1.45, YNB - 0.6, xb + 0.2, YNB - 0.2)
stack(c, GX + 1.45, YNB - 0.6, GX + 1.85, YNB - 0.2, "M1", "M3")
# wk: inv2 output up to the footers' gate line (wk)
xk = n2.sx(1)
rect(c, "M2", xk - 0.13, n2.top - 0.1, xk + 0.13, WK[1])
rect(c, "M2", f2.x + f2.W + 0.8, WK[0], xk + 0.13, WK[1])
cuts(c, "V1", f2.x + f2.W + 0.8, WK[0], f2.x + f2.W + 1.5, WK[1], 0.19, 0.29, (0.05, 0.035))
# ibt: tail gate line down Metal3 to the clamp's drain, Rd and the port on the right edge
xi = cl.sx(1)
stack(c, t2.x + t2.W - 0.9, IBT[0], t2.x + t2.W - 0.3, IBT[1], "M1", "M3")
rect(c, "M3", t2.x + t2.W - 0.9, IBT[0], xi + 0.3, IBT[1])       # over the dummy (vcm)
stack(c, xi - 0.2, YNB + 0.1, xi + 0.2, cl.top - 0.1, "M2", "M3")
# Rd: four series segments of l/4 (one PCell), horizontal, terminals at its right end
YR0 = YV[0] - 8.0
RX0 = RD[1] / RD[2] / 2
place(c, "rsil", RX0, YR0, rot=1, w=f"{RD[0]}u", l=f"{RD[1] / RD[2]}u",
      NumberOfSegments=RD[2], SegmentConnection="Serial", SegmentSpacing="2u")
yr_ibt, yr_dd = YR0 + 0.25, YR0 + 2.0 * (RD[2] - 1) + 0.25
stack(c, RX0, yr_ibt - 0.2, RX0 + 0.4, yr_ibt + 0.2, "M1", "M3")
YIB = -27.2
rect(c, "M3", xi - 0.3, YIB - 0.3, xi + 0.3, IBT[1])
rect(c, "M3", RX0, yr_ibt - 0.2, xi, yr_ibt + 0.2)
# dd: diode drain down Metal4 to Rd's other end
xdd = dg.x + dg.W / 2
stack(c, xdd - 0.5, YT + 2.2, xdd + 0.5, YT + 3.9, "M2", "M4")
rect(c, "M4", xdd - 0.5, yr_dd - 0.2, xdd + 0.5, YT + 3.9)
rect(c, "M4", xdd - 0.5, yr_dd - 0.2, RX0 + 0.4, yr_dd + 0.2)
stack(c, RX0, yr_dd - 0.2, RX0 + 0.4, yr_dd + 0.2, "M1", "M4")

# CTAIL under the tail: top plate vcm (TopMetal1 drops from the vcm bus), bottom plate vss
YCT = YNT[0] - 1.6                            # CTAIL's top edge
place(c, "cmim", -CTAIL[0] / 2, YCT - CTAIL[1], w=f"{CTAIL[0]}u", l=f"{CTAIL[1]}u")
XV = CTAIL[0] / 2 - 2.0                       # vcm drops, inside the top plate's width
for s_ in (-1, 1):
    stack(c, s_ * XV - 0.9, VCM[0], s_ * XV + 0.9, VCM[1], "M1", "TM1")
    rect(c, "TM1", s_ * XV - 0.9, YCT - 1, s_ * XV + 0.9, VCM[1])
    rect(c, "M5", s_ * 18 - 0.5, YCT, s_ * 18 + 0.5, YV[1] - 0.25)
YBOT = YCT - CTAIL[1] - 3.5                   # bottom edge: vbias, vss, vcm, vdd, wake pins
XP = dict(vbias=-6.0, vss=0.0, vcm=6.0, vdd=37.0, wake=38.5)
rect(c, "M5", XP["vss"] - 1, YBOT, XP["vss"] + 1, YCT - CTAIL[1]); label(c, "M5", "vss", XP["vss"], YBOT + 0.5)
rect(c, "TM1", XP["vcm"] - 1, YBOT, XP["vcm"] + 1, YCT - CTAIL[1] + 1); label(c, "TM1", "vcm", XP["vcm"], YBOT + 0.5)
YVB = (YCT - CTAIL[1] - 1.9, YCT - CTAIL[1] - 1.3)   # vbias bus under CTAIL, joining the RB ends
rect(c, "M2", -XRB - 0.3, YVB[0], XRB + 0.3, YVB[1])
rect(c, "M2", XP["vbias"] - 0.5, YBOT, XP["vbias"] + 0.5, YVB[1]); label(c, "M2", "vbias", XP["vbias"], YBOT + 0.5)
for s_ in (-1, 1):
    rect(c, "M2", s_ * XRB - 0.3, YVB[0], s_ * XRB + 0.3, YRB)
    stack(c, s_ * XRB - 0.3, YRB - 0.3, s_ * XRB + 0.3, YRB + 0.1, "M1", "M2")
# vdd and wake up the right side to the inverters
rect(c, "M4", XP["vdd"] - 0.4, YBOT, XP["vdd"] + 0.4, YNT[1] - 0.2); label(c, "M4", "vdd", XP["vdd"], YBOT + 0.5)
rect(c, "M1", p1.x, YNT[0] + 0.2, XP["vdd"] + 0.4, YNT[1] - 0.2)
stack(c, XP["vdd"] - 0.4, YNT[0] + 0.2, XP["vdd"] + 0.4, YNT[1] - 0.2, "M1", "M4")
rect(c, "M4", XP["wake"] - 0.4, YBOT, XP["wake"] + 0.4, YNB - 0.2); label(c, "M4", "wake", XP["wake"], YBOT + 0.5)
rect(c, "M1", n1.sx(0), YNB - 0.58, XP["wake"] + 0.4, YNB - 0.22)
stack(c, XP["wake"] - 0.4, YNB - 0.6, XP["wake"] + 0.4, YNB - 0.2, "M1", "M4")
XE = XC + CB[0] + 0.6                          # right and left edges
rect(c, "M3", xi - 0.3, YIB - 0.3, XE, YIB + 0.3); label(c, "M3", "ibt", XE - 0.5, YIB)

# ---- output ----
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
