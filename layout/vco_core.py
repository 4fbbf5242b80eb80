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
# one-line edit here; the tail ratio is TAIL_NG alone. Coordinates are um; y grows upwards;
# the pair's axis is x = 0.
import math
import os
import pya

OUT = globals().get("out") or "build/layout/vco_core.gds"
PNG = globals().get("png")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

# ---- sizes (um): (w, l, ng) or (w, l), each beside the schematic line it mirrors ----
# cells/vco_pair.sp
PAIR = (360, 0.13, 90)      # xm1, xm2 sg13_lv_nmos w=360u l=0.13u ng=90: PAIR_UNITS units each, ABBA
PAIR_UNITS = 6              #   (units of 60u, 15 fingers; the right half's mirrored), 2-finger dummies at both ends
CB = (46.2, 46.2)           # xcb1, xcb2 cap_cmim w=46.2u l=46.2u
RB = (0.5, 72)              # xrb1, xrb2 rsil w=0.5u l=72u
RC = (0.5, 46)              # xrc rsil w=0.5u l=46u: one straight segment (each segment adds rsil's 2 heads)
TAIL_NG = 51                # xmt, xmtc ng=51: the tail ratio TAIL_NG : DIODE's 4 fingers; all else follows
DIODE = (16, 0.2, 4)        # xmd sg13_lv_nmos w=16u l=0.2u ng=4
DIODE_C = (16, 0.3, 4)      # xmdc sg13_lv_nmos w=16u l=0.3u ng=4
TAIL = (TAIL_NG * DIODE[0] / DIODE[2], 0.2, TAIL_NG)         # xmt w=204u l=0.2u ng=51: halves either side of xmd
TAIL_C = (TAIL_NG * DIODE_C[0] / DIODE_C[2], 0.3, TAIL_NG)   # xmtc w=204u l=0.3u ng=51: halves above xmt's
FOOT_T = (115, 0.13, 26)    # xftt sg13_lv_nmos w=115u l=0.13u ng=26: halves under the tail halves
FOOT_D = (9, 0.13, 2)       # xftd sg13_lv_nmos w=9u l=0.13u ng=2
CTAIL = (71, 71)            # xct cap_cmim w=71u l=71u
CP = (40, 40)               # xcp cap_cmim w=40u l=40u
PCP, PCS = (2, 0.13, 1), (4, 0.13, 1)          # xpcp w=2u, xpcs w=4u sg13_lv_pmos (l=0.13u ng=1)
CLAMP = (1, 0.13, 1)        # xcl sg13_lv_nmos w=1u l=0.13u ng=1
INV1_P, INV1_N = (2, 0.13, 1), (1, 0.13, 1)    # xinp w=2u, xinn w=1u (l=0.13u ng=1)
INV2_P, INV2_N = (8, 0.13, 2), (4, 0.13, 1)    # xibp w=8u ng=2, xibn w=4u ng=1 (l=0.13u)
# cells/startup.sp
SW = (40, 0.13, 10)         # xsw1, xsw2 sg13_lv_pmos w=40u l=0.13u ng=10
RX = (1, 119, 4)            # xrx1-4 rsil w=1u l=29.75u: one PCell of 4 series segments of l/4
RREF = (1, 372, 12)         # xrref1-12 rsil w=1u l=31u: two PCells of 6 segments, either side of RX
MP = (48, 0.2, 12)          # xmp, xmpr sg13_lv_pmos w=48u l=0.2u ng=12
MN = (130, 0.5, 26)         # xmn, xmnr sg13_lv_nmos w=130u l=0.5u ng=26
MNC = (80, 0.3, 20)         # xmnc, xmnrc sg13_lv_nmos w=80u l=0.3u ng=20
CX = (36.5, 36.5)           # xcx cap_cmim w=36.5u l=36.5u
FTN = (13, 0.13, 2)         # xftn, xftr sg13_lv_nmos w=13u l=0.13u ng=2
PU, CLN = (2, 0.13, 1), (1, 0.13, 1)           # xpu sg13_lv_pmos w=2u, xcln w=1u (l=0.13u ng=1)
SINV_P, SINV_N = (2, 0.13, 1), (1, 0.13, 1)    # xinp w=2u, xinn w=1u (l=0.13u ng=1)
# a split must be exact: units of whole fingers, rsil segments on the 5 nm grid (an odd
# finger count splits into ng // 2 and the rest; LVS merges the parallel parts)
assert PAIR[2] % PAIR_UNITS == 0 and PAIR_UNITS % 2 == 0 and RREF[2] % 2 == 0 and RX[2] % 2 == 0
assert all(abs(l / n * 200 - round(l / n * 200)) < 1e-6 for _, l, n in (RX, RREF))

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


def v2(c, x0, y0, x1, y1):
    cuts(c, "V2", x0, y0, x1, y1, 0.19, 0.29, 0.05)


def place(c, name, x, y, rot=0, mirror=False, **params):
    """One kit PCell, parameters as strings."""
    pc = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    c.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(rot, mirror, pya.DVector(x, y))))
    return pc


def finger(size):
    """The finger the PCell draws: w / ng cut down to the 5 nm grid."""
    return math.floor(size[0] / size[2] * 200 + 1e-6) / 200


def span(size):
    """A MOS PCell's active length: 0.3 um of ends, l + 0.38 um a finger."""
    return 0.3 + size[2] * (0.38 + size[1])


def part(size, n):
    """n of a device's fingers, as one PCell that LVS merges with the rest."""
    w, l, ng = size
    return (w * n / ng, l, n)


def halves(size):
    return part(size, size[2] // 2), part(size, size[2] - size[2] // 2)


class Mos:
    """An nmos/pmos PCell with its lower-left active corner at (x, y); flip mirrors it in x.
    Strip k (k = 0..ng) is a source for even k and a drain for odd k. The PCell's finger
    pitch is l + 0.38 (contact 0.16, 0.11 to the gate each side); its ends add 0.3. It
    draws each finger w / ng cut down to the 5 nm grid, and one under 0.3 um that is no
    multiple of 10 nm without contacts (KLayout goes on): both are asserted here."""

    def __init__(self, c, kind, size, x, y, flip=False):
        w, l, ng = size
        wf = finger(size)
        assert wf >= 0.3 or abs(wf * 100 - round(wf * 100)) < 1e-6, f"finger {w / ng} um under 0.3 um, off the 10 nm grid"
        assert ng * wf > 0.995 * w, f"{ng} fingers of {wf} um draw {ng * wf} um, not {w}"
        self.c, self.l, self.ng, self.wf, self.p = c, l, ng, wf, 0.38 + l
        self.W, self.x, self.y, self.flip = span(size), x, y, flip
        # a flip is a mirror at the x axis turned by 180 degrees: x -> -x
        place(c, kind, x + self.W if flip else x, y, 2 if flip else 0, flip, w=f"{w:.4f}u", l=f"{l}u", ng=ng)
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
        y0, y1 = sorted((e + side * 0.22, e + side * 0.48))
        rect(self.c, "GatPoly", x0, e + side * 0.10, x1, e + side * 0.52)
        cuts(self.c, "Cont", x0, y0, x1, y1, 0.16, 0.2, 0.11)
        rect(self.c, "M1", x0, y0, x1, y1)
        return x0, x1, y0, y1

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


def row(c, sizes, y, gap):
    """nMOS side by side, gap apart, the middle one centred on the axis; lower-left corners at y."""
    ws = [span(s) for s in sizes]
    mid, xs = len(sizes) // 2, [0.0] * len(sizes)
    xs[mid] = -ws[mid] / 2
    for i in range(mid - 1, -1, -1):
        xs[i] = xs[i + 1] - gap - ws[i]
    for i in range(mid + 1, len(sizes)):
        xs[i] = xs[i - 1] + ws[i - 1] + gap
    return [Mos(c, "nmos", s, x, y) for s, x in zip(sizes, xs)]


def join(c, lo, hi, y0, y1):
    """Metal2 between two straps (x ranges lo, hi) a row apart, over the x range they share."""
    x0, x1 = max(lo[0], hi[0]), min(lo[1], hi[1])
    assert x1 - x0 > 1.0
    rect(c, "M2", x0, y0, x1, y1)


# ============================== vco_pair ==============================
# Top to bottom: tank buses (TopMetal1), p-tap, gate buses (Metal2, crossed on the axis), pair
# row, vcm bus (Metal1), tail cascode row, tail row, footer row, p-tap, Rc beside the wake
# gate (clamp, precharge switches, inverters), CTAIL with CP to its right; CB and RB
# mirrored either side; vbias, vss, vcm, vdd and wake pins on the bottom edge, ibt right.
c = pair = ly.create_cell("vco_pair")
GAP = 0.6                                     # active to active between devices in a row
unit = part(PAIR, PAIR[2] // PAIR_UNITS)
dummy = part(PAIR, 2)
ORDER = "ABBA" * (PAIR_UNITS // 2)            # common centroid: both centroids on x = 0
WF = PAIR[0] / PAIR[2]                        # pair finger width: the row's active is y 0..WF
uw, dw = span(unit), span(dummy)
VCM = (-2.0, -0.3)                            # Metal1 vcm bus under the pair row
LO, HI = (WF + 1.2, WF + 1.8), (WF + 2.3, WF + 2.9)        # Metal2 gate tracks
TAP_TOP = (WF + 3.6, WF + 4.6)
TP, TN = (WF + 5.0, WF + 7.0), (WF + 8.8, WF + 10.8)      # TopMetal1 tank buses
XR = (len(ORDER) * (uw + GAP) + 2 * dw + GAP) / 2          # half width of the pair row


def dummy_to(m, y_to, side):
    """A dummy with every strip and its gate on one net (LVS drops it)."""
    m.extend(0, y_to); m.extend(1, y_to)
    g = m.gate_bar(side)
    m.extend(0, g[2] if side < 0 else g[3])
    rect(c, "M1", m.sx(0) - 0.08, g[2], m.sx(m.ng) + 0.08, g[3])


units = {"A": [], "B": []}
x = -XR
for k, side in enumerate("D" + ORDER + "D"):
    if side == "D":
        dummy_to(Mos(c, "nmos", dummy, x, 0), VCM[1], 1)
        x += dw + GAP
        continue
    right = x > 0                                 # the right half mirrored: an odd unit's fingers
    m = Mos(c, "nmos", unit, x, 0, flip=right)    # face either way as often in each device
    m.extend(0, VCM[1])
    m.strap(1, WF / 2, WF - 0.1)
    g = m.gate_bar(1)
    bus = LO if (side == "A") != right else HI    # gp: low left, high right; gn: the mirror
    sx = x + uw - 1.0 if right else x + 1.0
    rect(c, "M1", sx - 0.2, g[2], sx + 0.2, bus[1])
    cuts(c, "V1", sx - 0.2, bus[0], sx + 0.2, bus[1], 0.19, 0.29, 0.05)
    cx, tk = x + uw / 2, TP if side == "A" else TN         # drain riser on Metal3 to its tank bus
    rect(c, "M3", cx - 0.5, WF / 2, cx + 0.5, tk[0] + 1.5)
    v2(c, cx - 0.5, WF / 2, cx + 0.5, WF - 0.1)
    stack(c, cx - 0.5, tk[0] + 0.5, cx + 0.5, tk[0] + 1.5, "M3", "TM1")
    units[side].append(cx)
    x += uw + GAP
rect(c, "M1", -XR, VCM[0], XR, VCM[1])
place(c, "ptap1", -XR, TAP_TOP[0], w=f"{2 * XR}u", l=f"{TAP_TOP[1] - TAP_TOP[0]}u")
# gate tracks crossed on the axis: gp jogs on Metal2, gn bridges over it on Metal3
XRB = XR + 2.0                                # RB centre lines
rect(c, "M2", -XRB - 0.6, LO[0], 0.2, LO[1]); rect(c, "M2", -0.2, LO[0], 0.2, HI[1])
rect(c, "M2", -0.2, HI[0], XR, HI[1]); label(c, "M2", "gp", -XR + 0.5, sum(LO) / 2)
rect(c, "M2", -XR, HI[0], -0.45, HI[1]); rect(c, "M2", 0.45, LO[0], XRB + 0.6, LO[1])
label(c, "M2", "gn", XR - 0.5, sum(LO) / 2)
rect(c, "M3", -0.85, HI[0], 0.85, HI[1]); rect(c, "M3", 0.45, LO[0], 0.85, HI[1])
v2(c, -0.85, HI[0], -0.45, HI[1]); v2(c, 0.45, LO[0], 0.85, LO[1])

# CB either side, top plates (TopMetal1) on the tank buses, bottom plates (Metal5) on the gates;
# RB from each gate down to the vbias bus
XC = XR + 4.4                                 # inner edge of the CB MIMs
YCB = TN[1] + 0.2                             # top edge of the CB MIMs
YTOP = YCB + 1.5                              # top edge of the cell
rect(c, "TM1", min(units["A"]) - 0.82, TP[0], XC + 2, TP[1])    # tank_p: xm1 drains, xcb2 (right)
rect(c, "TM1", -XC - 2, TN[0], max(units["B"]) + 0.82, TN[1])   # tank_n: xm2 drains, xcb1 (left)
for s, net, bus in ((1, "tank_p", TP), (-1, "tank_n", TN)):
    place(c, "cmim", XC if s > 0 else -XC - CB[0], YCB - CB[1], w=f"{CB[0]}u", l=f"{CB[1]}u")
    rect(c, "TM1", s * (XR + 0.3), bus[0], s * (XR + 2.3), YTOP); label(c, "TM1", net, s * (XR + 1.3), YTOP - 0.5)
    stack(c, s * XRB - 0.6, LO[0] - 0.2, s * XRB + 0.6, LO[1] + 0.2, "M1", "M5")
    rect(c, "M5", s * XRB, LO[0] - 0.2, s * (XC + 1), LO[1] + 0.2)
    place(c, "rsil", s * XRB - RB[0] / 2, LO[0] - 0.6 - RB[1], w=f"{RB[0]}u", l=f"{RB[1]}u")
    rect(c, "M1", s * XRB - 0.23, LO[0] - 0.6, s * XRB + 0.23, LO[0])
YRB = LO[0] - 0.6 - RB[1]                     # RB bottom ends (vbias)

# tail mirror, all fingers 4 um as the diode's, one orientation: the cascode row (xmtc halves
# either side of xmdc) above the tail row (xmt halves either side of xmd), each half in line
# with its cascode half; 2-finger dummies at the ends (cascode row's on vcm, tail row's on vss)
WFT = finger(DIODE)
YC = VCM[0] - 0.3 - WFT                       # cascode row's active bottom
YT1 = YC - 1.0                                # tail row's active top
YT = YT1 - WFT
cdum, tdum = part(TAIL_C, 2), part(TAIL, 2)
cr = row(c, (cdum, halves(TAIL_C)[0], DIODE_C, halves(TAIL_C)[1], cdum), YC, GAP)
tr = row(c, (tdum, halves(TAIL)[0], DIODE, halves(TAIL)[1], tdum), YT, GAP)
tc1, dc, tc2 = cr[1:4]
t1, dg, t2 = tr[1:4]
for m in (cr[0], cr[4]):
    dummy_to(m, VCM[0] + 0.1, -1)
for m in (tc1, dc, tc2):                      # cascode row: gate bars below (ibt)
    g = m.gate_bar(-1)
IBL = (g[2], g[3])
rect(c, "M1", tc1.x, IBL[0], tc2.x + tc2.W - 0.2, IBL[1])   # ibt line over the three gate bars
for m in (tc1, tc2):
    m.extend(1, VCM[0] + 0.1)                 # xmtc drains up into the vcm bus
up = [m.strap(0, YC + 0.1, YC + 1.8) for m in (tc1, dc, tc2)]    # td, dd, td
dc.strap(1, YC + 2.2, dc.top - 0.1)           # xmdc drains: tb
for m in tr:                                  # tail row: gate bars below (tb)
    g = m.gate_bar(-1)
TBL = (g[2], g[3])
rect(c, "M1", t1.x, TBL[0], t2.x + t2.W - 0.2, TBL[1])      # tb line over the three gate bars
down = [m.strap(1, YT1 - 1.9, YT1 - 0.1) for m in (t1, dg, t2)]   # td, dd, td
sst = [m.strap(0, YT + 0.1, YT + 1.8) for m in (t1, dg, t2)]      # st, sd, st
for lo, hi in zip(down, up):                  # td (each half with its cascode half), dd
    join(c, lo, hi, YT1 - 1.0, YC + 1.0)
rect(c, "M3", down[0][1] - 1.0, YT1 - 1.0, down[2][0] + 1.0, YT1 - 0.2)   # the halves' td joined on Metal3
v2(c, down[0][1] - 1.0, YT1 - 1.0, down[0][1], YT1 - 0.2); v2(c, down[2][0], YT1 - 1.0, down[2][0] + 1.0, YT1 - 0.2)
label(c, "M2", "td", (down[0][0] + down[0][1]) / 2, YT1 - 1.0)
label(c, "M2", "dd", (down[1][0] + down[1][1]) / 2, YT1 - 1.0)
label(c, "M2", "st", (sst[0][0] + sst[0][1]) / 2, YT + 1.0)
label(c, "M2", "sd", (sst[1][0] + sst[1][1]) / 2, YT + 1.0)
label(c, "M1", "tb", t1.x + 1.0, sum(TBL) / 2)
# tb: xmdc's drains down Metal4 in xmd's right part, onto the tb line, on to Rc
XTB = (dg.x + dg.W - 0.67, dg.x + dg.W - 0.07)
stack(c, XTB[0], YC + 2.2, XTB[1], dc.top - 0.1, "M2", "M4")
stack(c, XTB[0], YT - 0.55, XTB[1], YT - 0.22, "M1", "M4")

# footer row: xftt halves under the tail halves, xftd under the diode; gate bars above (wk)
YF = TBL[0] - 0.94                            # footer active tops
feet = [Mos(c, "nmos", size, top.x + top.W / 2 - span(size) / 2, YF - finger(size), flip=flip)
        for size, top, flip in ((halves(FOOT_T)[0], t1, False), (FOOT_D, dg, False), (halves(FOOT_T)[1], t2, True))]
f1, fd, f2 = feet
YV = (min(f.y for f in feet) - 1.6, min(f.y for f in feet) - 0.6)   # vss p-tap strip under the footers
place(c, "ptap1", -XR + 0.5, YV[0], w=f"{2 * XR - 1}u", l="1u")
for m in (tr[0], tr[4]):                      # tail row dummies: strips and gate down to the p-tap (vss)
    m.extend(0, YV[1] - 0.4); m.extend(1, YV[1] - 0.4)
xst = []
for f, top in zip(feet, (t1, dg, t2)):
    g = f.gate_bar(1)
    f.extend(0, YV[1] - 0.4)
    a, b = f.strap(1, f.y + 0.1, YF - 0.1)
    n = 1 if f is fd else 3                   # source straps down to the footer drains on Metal3
    for i in range(n):
        xm = (a + b) / 2 + (i - (n - 1) / 2) * (b - a) / n
        rect(c, "M3", xm - 0.35, f.y + 0.1, xm + 0.35, YT + 1.8)
        v2(c, xm - 0.35, f.y + 0.1, xm + 0.35, YF - 0.1)
        v2(c, xm - 0.35, YT + 0.1, xm + 0.35, YT + 1.8)
    if f is not fd:                           # the halves' st joined over the diode on Metal5
        xst.append((a + b) / 2)
        stack(c, xst[-1] - 0.35, YT + 0.1, xst[-1] + 0.35, YT + 1.8, "M3", "M5")
rect(c, "M5", xst[0] - 0.35, YT + 0.1, xst[1] + 0.35, YT + 1.8)
WK = (g[2], g[3])
rect(c, "M1", f1.x, WK[0], f2.x + f2.W + 1.5, WK[1])        # wk line over the footer gate bars
# vss: Metal3 rails from the top p-tap to the footer p-tap; Metal5 from it to CTAIL's bottom plate
XS = max(-f1.x, f2.x + f2.W) + 2.2
for s in (-1, 1):
    for y0, y1 in (TAP_TOP, YV):
        rect(c, "M1", s * (XR - 1), y0 + 0.2, s * (XR + 0.6), y1 - 0.2)
        stack(c, s * (XR + 0.3) - 0.3, y0 + 0.2, s * (XR + 0.3) + 0.3, y1 - 0.2, "M1", "M3")
    rect(c, "M3", s * (XR + 0.3) - 0.3, YV[0] + 0.2, s * (XR + 0.3) + 0.3, TAP_TOP[1] - 0.2)
    stack(c, s * XS - 0.5, YV[0] + 0.25, s * XS + 0.5, YV[1] - 0.25, "M1", "M5")

# wake gate right of the tail, under the p-tap: nMOS above (sources up to the p-tap), pMOS
# below (sources down to an n-tap on vdd), each pair on one gate bar between them:
# xcl over xpcs (wakeb; both drains on ibt), inv2, inv1, then xpcp (wake) alone
YNB = YV[0] - 4.7                             # nMOS active bottoms
YPT = YNB - 0.8                               # pMOS active tops
GX = max(cr[4].x + cr[4].W, tr[4].x + tr[4].W) + 1.8      # xcl's left edge
cl, pcs = Mos(c, "nmos", CLAMP, GX, YNB), Mos(c, "pmos", PCS, GX, YPT - PCS[0] / PCS[2])
n2, p2 = Mos(c, "nmos", INV2_N, GX + 2.0, YNB), Mos(c, "pmos", INV2_P, GX + 2.0, YPT - INV2_P[0] / INV2_P[2])
n1, p1 = Mos(c, "nmos", INV1_N, GX + 4.5, YNB), Mos(c, "pmos", INV1_P, GX + 4.5, YPT - INV1_P[0] / INV1_P[2])
pcp = Mos(c, "pmos", PCP, GX + 6.0, YPT - PCP[0] / PCP[2])
YPB = min(m.y for m in (pcs, p2, p1, pcp))    # pMOS bottom
YPC = (YPB - 0.9, YPB - 0.3)                  # pc line (Metal2) under the pMOS
YNT = (YPB - 2.5, YPB - 1.5)                  # n-tap strip (vdd)
place(c, "ntap1", GX, YNT[0], w=f"{pcp.x + pcp.W + 0.5 - GX}u", l="1u")
rect(c, "NWell", GX - 0.31, YNT[0] - 0.24, pcp.x + pcp.W + 0.74, YPT + 0.31)
for n in (cl, n2, n1):
    n.extend(0, YV[0] + 0.4)
    n.strap(1, YNB + 0.1, n.top - 0.1)
for pm, nm in ((pcs, cl), (p2, n2), (p1, n1)):
    pm.strap(1, pm.y + 0.1, YPT - 0.1)
    pm.gate_bar(1)                            # the nMOS fingers reach down to the pMOS bar
    for k in range(nm.ng):
        rect(c, "GatPoly", nm.x + 0.34 + k * nm.p, YPT + 0.3, nm.x + 0.34 + k * nm.p + nm.l, YNB - 0.1)
    xd = pm.sx(1)
    rect(c, "M2", xd - 0.13, pm.y + 0.1, xd + 0.13, nm.top - 0.1)      # the pair's common drain
for pm in (p2, p1, pcp):
    pm.extend(0, YNT[1] - 0.3)
pcp.strap(1, pcp.y + 0.1, YPT - 0.1)
pcp.gate_bar(1)
rect(c, "M1", cl.sx(0) + 0.04, YNB - 0.58, n2.sx(1) - 0.04, YNB - 0.22)  # wakeb: xcl, xpcs and inv2 gates
xb = n1.sx(1)                                 # inv1's output (wakeb) over inv2 on Metal3
stack(c, xb - 0.2, YNB - 0.6, xb + 0.2, YNB - 0.2, "M2", "M3")
rect(c, "M3", GX + 1.45, YNB - 0.6, xb + 0.2, YNB - 0.2)
stack(c, GX + 1.45, YNB - 0.6, GX + 1.85, YNB - 0.2, "M1", "M3")
xk = n2.sx(1)                                 # wk: inv2's output up to the footers' gate line
rect(c, "M2", xk - 0.13, n2.top - 0.1, xk + 0.13, WK[1])
rect(c, "M2", f2.x + f2.W + 0.8, WK[0], xk + 0.13, WK[1])
cuts(c, "V1", f2.x + f2.W + 0.8, WK[0], f2.x + f2.W + 1.5, WK[1], 0.19, 0.29, (0.05, 0.035))
# pc: xpcs's source (down Metal1) and xpcp's drain on a Metal2 line under the pMOS
xs0 = pcs.sx(0)
rect(c, "M1", xs0 - 0.08, YPC[0], xs0 + 0.08, pcs.y)
stack(c, xs0 - 0.2, YPC[0], xs0 + 0.2, YPC[1], "M1", "M2")
xpd = pcp.sx(1)
rect(c, "M2", xpd - 0.13, YPC[0], xpd + 0.13, pcp.y + 0.1)

# Rc: one straight segment under the footers, ibt end at the right (by xcl), tb end at the left
YR0 = YV[0] - 8.0                             # Rc's lower edge
RX0 = GX - 2.5                                # Rc's right end
place(c, "rsil", RX0, YR0, rot=1, w=f"{RC[0]}u", l=f"{RC[1]}u")
yr = YR0 + RC[0] / 2
# ibt: cascode gate line to Metal3 (over the dummy), down past xcl's and xpcs's drains, Rc and the right edge
YCT = YNT[0] - 1.6                            # CTAIL's top edge
YIB = YCT - 0.5
xi = cl.sx(1)
stack(c, tc2.x + tc2.W - 0.9, IBL[0], tc2.x + tc2.W - 0.3, IBL[1], "M1", "M3")
rect(c, "M3", tc2.x + tc2.W - 0.9, IBL[0], xi + 0.3, IBL[1])
stack(c, xi - 0.2, YNB + 0.1, xi + 0.2, cl.top - 0.1, "M2", "M3")
rect(c, "M3", xi - 0.3, YIB - 0.3, xi + 0.3, IBL[1])
stack(c, RX0, yr - 0.2, RX0 + 0.4, yr + 0.2, "M1", "M3")
rect(c, "M3", RX0, yr - 0.2, xi, yr + 0.2)
XE = XC + CB[0] + 0.6                         # right and left edges
rect(c, "M3", xi - 0.3, YIB - 0.3, XE, YIB + 0.3); label(c, "M3", "ibt", XE - 0.5, YIB)
XRC = RX0 - RC[1]                             # Rc's left end
rect(c, "M4", XTB[0], yr + 1.2, XTB[1], YC + 2.2)           # tb down to Rc's other end, on Metal4
rect(c, "M4", XRC - 0.4, yr + 1.2, XTB[1], yr + 1.8)        # above the body
rect(c, "M4", XRC - 0.4, yr - 0.2, XRC, yr + 1.8)
stack(c, XRC - 0.4, yr - 0.2, XRC, yr + 0.2, "M1", "M4")

# CTAIL under the tail: top plate vcm (TopMetal1 drops from the vcm bus), bottom plate vss
place(c, "cmim", -CTAIL[0] / 2, YCT - CTAIL[1], w=f"{CTAIL[0]}u", l=f"{CTAIL[1]}u")
XV = CTAIL[0] / 2 - 2.0                       # vcm drops, inside the top plate's width
for s in (-1, 1):
    stack(c, s * XV - 0.9, VCM[0], s * XV + 0.9, VCM[1], "M1", "TM1")
    rect(c, "TM1", s * XV - 0.9, YCT - 1, s * XV + 0.9, VCM[1])
    rect(c, "M5", s * XS - 0.5, YCT, s * XS + 0.5, YV[1] - 0.25)
# bottom edge: vbias, vss, vcm, and vdd and wake up the right side to the wake gate
YBOT = YCT - CTAIL[1] - 3.5
XP = dict(vbias=-6.0, vss=0.0, vcm=6.0, vdd=CTAIL[0] / 2 + 1.5, wake=CTAIL[0] / 2 + 3.0)
rect(c, "M5", XP["vss"] - 1, YBOT, XP["vss"] + 1, YCT - CTAIL[1]); label(c, "M5", "vss", XP["vss"], YBOT + 0.5)
rect(c, "TM1", XP["vcm"] - 1, YBOT, XP["vcm"] + 1, YCT - CTAIL[1] + 1); label(c, "TM1", "vcm", XP["vcm"], YBOT + 0.5)
YVB = (YCT - CTAIL[1] - 1.9, YCT - CTAIL[1] - 1.3)   # vbias bus under CTAIL, joining the RB ends
rect(c, "M2", -XRB - 0.3, YVB[0], XRB + 0.3, YVB[1])
rect(c, "M2", XP["vbias"] - 0.5, YBOT, XP["vbias"] + 0.5, YVB[1]); label(c, "M2", "vbias", XP["vbias"], YBOT + 0.5)
for s in (-1, 1):
    rect(c, "M2", s * XRB - 0.3, YVB[0], s * XRB + 0.3, YRB)
    stack(c, s * XRB - 0.3, YRB - 0.3, s * XRB + 0.3, YRB + 0.1, "M1", "M2")
assert pcp.x + pcp.W + 1.5 < XP["vdd"] - 0.4, "the wake gate runs into the vdd riser: a wider tail needs a wider CTAIL or the risers moved"
rect(c, "M4", XP["vdd"] - 0.4, YBOT, XP["vdd"] + 0.4, YNT[1] - 0.2); label(c, "M4", "vdd", XP["vdd"], YBOT + 0.5)
rect(c, "M1", p1.x, YNT[0] + 0.2, XP["vdd"] + 0.4, YNT[1] - 0.2)
stack(c, XP["vdd"] - 0.4, YNT[0] + 0.2, XP["vdd"] + 0.4, YNT[1] - 0.2, "M1", "M4")
rect(c, "M4", XP["wake"] - 0.4, YBOT, XP["wake"] + 0.4, YNB - 0.2); label(c, "M4", "wake", XP["wake"], YBOT + 0.5)
rect(c, "M1", n1.sx(0), YNB - 0.58, XP["wake"] + 0.4, YNB - 0.22)   # wake: inv1's and xpcp's gates
stack(c, XP["wake"] - 0.4, YNB - 0.6, XP["wake"] + 0.4, YNB - 0.2, "M1", "M4")

# CP right of CTAIL, under CB: top plate pc (the pc line up to TopMetal1 right of the wake
# riser), bottom plate vss (Metal5 from CTAIL's bottom plate)
XCP, YCP = XC, YIB - 2.0                      # CP's left and top edges
place(c, "cmim", XCP, YCP - CP[1], w=f"{CP[0]}u", l=f"{CP[1]}u")
XPC = XP["wake"] + 2.4                        # pc's riser
rect(c, "M2", xs0, YPC[0], XPC + 0.4, YPC[1])
stack(c, XPC - 0.4, YPC[0] - 0.2, XPC + 0.4, YPC[1] + 0.2, "M2", "TM1")   # 1 um: TopVia1 in Metal5 by 0.1
rect(c, "TM1", XPC - 0.82, YCP - 3.64, XPC + 0.82, sum(YPC) / 2)
rect(c, "TM1", XPC - 0.82, YCP - 3.64, XCP + 2.0, YCP - 2.0)
label(c, "TM1", "pc", XCP + 1.0, YCP - 2.8)
rect(c, "M5", CTAIL[0] / 2 - 1.0, YCP - CP[1] / 2 - 1.0, XCP + 1.0, YCP - CP[1] / 2 + 1.0)


# ============================== startup ==============================
# Top edge y = 0, its pins under vco_pair's. Core on the axis (pMOS xmp | xmpr, cascodes
# xmnc | xmnrc, mirror xmn | xmnr, footers, p-tap), CX left; right: the switches, inverter
# and pull-up in one n-well under the vdd and wake pins, then RX between the halves of Rref.
c = su = ly.create_cell("startup")
for net, metal, w, y1 in (("vbias", "M2", 1.0, -1.9), ("vcm", "TM1", 2.0, -3.9),
                          ("vdd", "M4", 0.8, -0.8), ("wake", "M4", 0.8, -2.3)):
    rect(c, metal, XP[net] - w / 2, y1, XP[net] + w / 2, 0); label(c, metal, net, XP[net], -0.3)
# core pMOS: xmp (gate vcm) and xmpr (gate vss), same orientation, each with its n-tap on its left
YP = -5.0                                     # pMOS active tops; gate bars above, drains upper half
mp = Mos(c, "pmos", MP, -9.0, YP - MP[0] / MP[2])
mpr = Mos(c, "pmos", MP, 2.5, YP - MP[0] / MP[2])
pdr = {}
for m, net in ((mp, "sx"), (mpr, "sr")):
    place(c, "ntap1", m.x - 1.6, m.y, w="1u", l=f"{m.wf}u")
    rect(c, "NWell", m.x - 1.84, m.y - 0.31, m.x + m.W + 0.31, m.top + 0.31)
    m.gate_bar(1)
    pdr[net] = m.strap(1, m.top - 1.9, m.top - 0.1)      # drains: vbias, na
    a, b = m.strap(0, m.y + 0.1, m.y + 1.8)   # sources: sx, sr, joined to the n-tap
    stack(c, m.x - 1.52, m.y + 0.1, m.x - 0.68, m.y + 1.8, "M1", "M2")
    rect(c, "M2", m.x - 1.52, m.y + 0.1, a, m.y + 1.8)
    label(c, "M2", net, (a + b) / 2, m.y + 1.0)
rect(c, "M1", mp.x + 4.8, YP + 0.22, mp.x + 6.6, YP + 1.1)      # vcm: TopMetal1 down onto xmp's gate bar
stack(c, mp.x + 4.8, YP + 1.1, mp.x + 6.6, YP + 2.8, "M1", "TM1")
rect(c, "TM1", mp.x + 4.8, YP + 1.1, XP["vcm"] + 1, YP + 2.8)
rect(c, "M1", XP["vss"] - 0.5, YP + 0.22, mpr.x + 0.5, YP + 0.48)  # xmpr's gate to vss
stack(c, XP["vss"] - 0.5, YP + 0.15, XP["vss"] + 0.5, YP + 0.55, "M1", "M5")
rect(c, "M2", XP["vbias"] - 0.5, -1.9, XP["vbias"] + 0.5, mp.top - 0.1)   # vbias onto xmp's drains
# IX mirror: xmn (nc) beside xmnr (ncr), gates joined below (na), sources down to the footers;
# the cascodes xmnc (vbias) and xmnrc (na) each in line above its mirror device, gates joined
# above (sr, from xmpr's source strap)
YNC = mp.y - 2.0                              # cascode active tops
YN = YNC - MNC[0] / MNC[2] - 1.0              # mirror active tops
mn = Mos(c, "nmos", MN, -21.5, YN - MN[0] / MN[2])
mnr = Mos(c, "nmos", MN, mn.x + mn.W + 0.6, YN - MN[0] / MN[2])
mnc, mnrc = (Mos(c, "nmos", MNC, m.x + m.W / 2 - span(MNC) / 2, YNC - finger(MNC)) for m in (mn, mnr))
for m in (mnc, mnrc):
    g = m.gate_bar(1)
rect(c, "M1", mnc.x + 0.2, g[2], mnrc.x + mnrc.W - 0.2, g[3])   # sr line over the cascode gate bars
xsr = mpr.x + 1.3                             # sr: Metal2 from xmpr's source strap down to it
assert mnc.x + mnc.W + 0.5 < xsr - 0.2 and xsr + 0.2 < mnrc.x - 0.5
rect(c, "M2", xsr - 0.2, g[2] - 0.07, xsr + 0.2, mpr.y + 0.5)
stack(c, xsr - 0.2, g[2] - 0.07, xsr + 0.2, g[3] + 0.07, "M1", "M2")
dn = [m.strap(1, YNC - 1.9, YNC - 0.1) for m in (mnc, mnrc)]     # drains: vbias, na
for m, mc in ((mn, mnc), (mnr, mnrc)):
    join(c, m.strap(1, YN - 1.9, YN - 0.1), mc.strap(0, mc.y + 0.1, mc.y + 1.8), YN - 1.0, mc.y + 1.0)   # nc, ncr
    m.strap(0, m.y + 0.1, m.y + 1.9)          # sources: sn, snr
    g = m.gate_bar(-1)
rect(c, "M1", mn.x + 0.2, g[2], mnr.x + 1, g[3])                 # na line over the mirror gate bars
ra, rb = pdr["sr"]                            # xmpr's drain strap
xna = (max(ra, dn[1][0]) + min(rb, dn[1][1])) / 2                # na: xmpr's drains, xmnrc's drains,
assert min(rb, dn[1][1]) - max(ra, dn[1][0]) > 1.0               # the mirror gates, on Metal3
rect(c, "M3", xna - 0.4, g[2] - 0.12, xna + 0.4, mpr.top - 0.1)
v2(c, xna - 0.4, mpr.top - 1.9, xna + 0.4, mpr.top - 0.1)
v2(c, xna - 0.4, YNC - 1.9, xna + 0.4, YNC - 0.1)
stack(c, xna - 0.4, g[2] - 0.12, xna + 0.4, g[3], "M1", "M3")
label(c, "M1", "na", xna, (g[2] + g[3]) / 2)
assert dn[0][0] < XP["vbias"] - 0.4 and XP["vbias"] + 0.4 < dn[0][1]
rect(c, "M3", XP["vbias"] - 0.4, YNC - 1.9, XP["vbias"] + 0.4, mp.top - 0.1)   # vbias down Metal3
v2(c, XP["vbias"] - 0.4, mp.top - 1.9, XP["vbias"] + 0.4, mp.top - 0.1)
v2(c, XP["vbias"] - 0.4, YNC - 1.9, XP["vbias"] + 0.4, YNC - 0.1)
stack(c, mnc.x + 0.2, YNC - 1.9, mnc.x + 2.0, YNC - 0.1, "M2", "TM1")  # vbias up to CX's top plate
# footers under the mirror, gate bars above (wake), sources down to the p-tap
YF2 = g[2] - 0.94
ftn, ftr = (Mos(c, "nmos", FTN, m.x + m.W / 2 - span(FTN) / 2, YF2 - finger(FTN)) for m in (mn, mnr))
YPT2 = (min(ftn.y, ftr.y) - 1.7, min(ftn.y, ftr.y) - 0.7)     # vss p-tap strip
for f, m in ((ftn, mn), (ftr, mnr)):
    fg = f.gate_bar(1)
    f.extend(0, YPT2[1] - 0.4)
    f.strap(1, f.y + 0.1, YF2 - 0.1)
    xm = f.sx(1)
    rect(c, "M3", xm - 0.35, f.y + 0.1, xm + 0.35, m.y + 1.9)
    v2(c, xm - 0.35, f.y + 0.1, xm + 0.35, YF2 - 0.1)
    v2(c, xm - 0.35, m.y + 0.1, xm + 0.35, m.y + 1.9)
rect(c, "M1", ftn.x + 0.2, fg[2], ftr.x + ftr.W + 1.0, fg[3])   # footer gates (wake)
stack(c, ftr.x + ftr.W + 0.4, fg[2] - 0.12, ftr.x + ftr.W + 1.0, fg[3] + 0.12, "M1", "M3")
rect(c, "M5", XP["vss"] - 1, YPT2[0] + 0.2, XP["vss"] + 1, 0); label(c, "M5", "vss", XP["vss"], -0.3)
# xcln: na to vss asleep, in the cascode row right of the mirror; gate bar above (wakeb)
cln = Mos(c, "nmos", CLN, max(mnr.x + mnr.W, mnrc.x + mnrc.W) + 0.62, YNC - CLN[0])
cln.gate_bar(1)
cln.strap(1, cln.y + 0.1, YNC - 0.1)
rect(c, "M2", dn[1][1] - 0.26, cln.y + 0.1, cln.sx(1) + 0.13, YNC - 0.1)
cln.extend(0, YPT2[1] - 0.4)
XW = cln.x + cln.W + 0.7                      # wake riser (Metal3) down to the footer gates
rect(c, "M3", ftr.x + ftr.W + 0.4, fg[2] - 0.12, XW + 0.4, fg[3] + 0.12)
rect(c, "M3", XW - 0.4, fg[2] - 0.12, XW + 0.4, -1.7)
# switches, inverter and pull-up: one n-well on vdd, gate bars above, sources down to the n-tap
YS = -5.0
sw1 = Mos(c, "pmos", SW, XW + 1.0, YS - SW[0] / SW[2])
sw2 = Mos(c, "pmos", SW, sw1.x + sw1.W + 0.8, YS - SW[0] / SW[2])
ip = Mos(c, "pmos", SINV_P, sw2.x + sw2.W + 0.8, YS - SINV_P[0] / SINV_P[2])
pu = Mos(c, "pmos", PU, ip.x + 1.6, YS - PU[0] / PU[2])
YNT2 = (sw1.y - 1.4, sw1.y - 0.4)             # n-tap strip (vdd)
place(c, "ntap1", sw1.x, YNT2[0], w=f"{pu.x + pu.W - sw1.x}u", l="1u")
rect(c, "NWell", sw1.x - 0.31, YNT2[0] - 0.24, pu.x + pu.W + 0.31, YS + 0.31)
for m in (sw1, sw2, ip, pu):
    m.extend(0, YNT2[1] - 0.3)
    m.strap(1, m.top - min(1.9, m.wf - 0.1), m.top - 0.1)
    g2 = m.gate_bar(1)
rect(c, "M1", XW - 0.2, g2[2], sw2.x + sw2.W + 0.4, g2[3])        # wakeb: switches' gates
rect(c, "M1", XW - 0.2, cln.top + 0.22, XW + 0.2, g2[3])          # ... down to xcln's gate
rect(c, "M1", cln.x + 0.19, cln.top + 0.22, XW + 0.2, cln.top + 0.48)
XWK = pu.x + pu.W + 0.8                       # wake: from its pin along Metal4 to a riser right of xpu
stack(c, XP["wake"] - 0.4, -2.3, XP["wake"] + 0.4, -1.7, "M3", "M4")
rect(c, "M3", XW - 0.4, -2.3, XP["wake"] + 0.4, -1.7)                # ... and Metal3 to the footers
rect(c, "M4", XP["wake"] - 0.4, -1.3, XWK + 0.4, -0.7)
in_ = Mos(c, "nmos", SINV_N, ip.x, YNT2[0] - 1.0 - SINV_N[0] / SINV_N[2])   # xinn under xinp
gi = in_.gate_bar(1)
rect(c, "M4", XWK - 0.4, gi[2] - 0.12, XWK + 0.4, -0.7)
for y0, y1 in ((g2[2], g2[3]), (gi[2], gi[3])):                      # inverter and pull-up gates
    rect(c, "M1", in_.x + 0.19, y0, XWK + 0.4, y1)
    stack(c, XWK - 0.4, y0 - 0.12, XWK + 0.4, y1 + 0.12, "M1", "M4")
in_.strap(1, in_.y + 0.1, in_.top - 0.1)
in_.extend(0, YPT2[1] - 0.4)
place(c, "ptap1", mn.x - 3.0, YPT2[0], w=f"{in_.x + in_.W + 1.0 - (mn.x - 3.0)}u", l="1u")   # vss
stack(c, XP["vss"] - 1, YPT2[0] + 0.2, XP["vss"] + 1, YPT2[1] - 0.2, "M1", "M5")
xo = ip.sx(1)                                 # wakeb: inverter drains joined, to the switches' gates
rect(c, "M2", xo - 0.13, in_.y + 0.1, xo + 0.13, YS + 0.6)
rect(c, "M2", sw2.x + sw2.W - 0.2, YS + 0.15, xo + 0.13, YS + 0.6)
rect(c, "M1", sw2.x + sw2.W - 0.2, g2[2], sw2.x + sw2.W + 0.4, g2[3])
cuts(c, "V1", sw2.x + sw2.W - 0.2, g2[2], sw2.x + sw2.W + 0.4, g2[3], 0.19, 0.29, (0.05, 0.035))
xv = pu.sx(1)                                 # vbias: top strip on Metal2 to the pull-up's drain
rect(c, "M2", XP["vbias"] - 0.5, -1.9, xv + 0.13, -1.3)
rect(c, "M2", xv - 0.13, pu.top - 0.1, xv + 0.13, -1.3)
XVD = ip.x - 0.5                              # vdd: Metal5 from its pin down to the n-tap, left of xinp
stack(c, XP["vdd"] - 0.4, -0.8, XP["vdd"] + 0.4, -0.2, "M4", "M5")
rect(c, "M5", XVD - 0.4, -0.8, XP["vdd"] + 0.4, -0.2)
rect(c, "M5", XVD - 0.4, YNT2[0] + 0.2, XVD + 0.4, -0.2)
stack(c, XVD - 0.4, YNT2[0] + 0.2, XVD + 0.4, YNT2[1] - 0.2, "M1", "M5")
# RX between the halves of Rref (common centroid), segments horizontal, 2 um apart from the top;
# each PCell's free ends on the left, facing Metal columns at RXL - 4.3 .. RXL - 0.7
RXL = XWK + 7.0                               # left end of the resistor bodies
rows, y0 = {}, -2.5
for size, n, name in ((RREF, RREF[2] // 2, "ra"), (RX, RX[2], "x"), (RREF, RREF[2] // 2, "rb")):
    place(c, "rsil", RXL, y0, rot=3, w=f"{size[0]}u", l=f"{size[1] / size[2]}u",
          NumberOfSegments=n, SegmentConnection="Serial", SegmentSpacing="2u")
    rows[name] = (y0 - size[0] / 2, y0 - size[0] / 2 - 2.0 * (n - 1))   # its first and last segment
    y0 -= 2.0 * n


def free_end(y, dx, top):
    """A Metal1 stub from a free end at height y to RXL - dx, with a stack up to top there."""
    rect(c, "M1", RXL - dx - 0.4, y - 0.3, RXL - 0.07, y + 0.3)
    stack(c, RXL - dx - 0.4, y - 0.3, RXL - dx + 0.4, y + 0.3, "M1", top)


free_end(rows["ra"][1], 1.1, "M2"); free_end(rows["rb"][0], 1.1, "M2")   # Rref's halves in series
rect(c, "M2", RXL - 1.5, rows["rb"][0] - 0.3, RXL - 0.7, rows["ra"][1] + 0.3)
for sw, row, net in ((sw2, rows["ra"][0], "sr0"), (sw1, rows["x"][0], "sx0")):   # switch drains
    free_end(row, 2.5, "M3")
    xs = sw.sx(sw.ng - 1)
    stack(c, xs - 0.3, sw.top - 1.9, xs + 0.3, sw.top - 0.1, "M2", "M3")
    rect(c, "M3", xs - 0.3, min(row - 0.3, sw.top - 1.9), xs + 0.3, max(row + 0.3, sw.top - 0.1))
    rect(c, "M3", xs - 0.3, row - 0.3, RXL - 2.1, row + 0.3)
    label(c, "M3", net, RXL - 5.0, row)
# sx and sr to the stage pMOS sources: Metal4 runs under the switches, sr's riser on Metal5
YSX, YSR = mp.y + 0.3, mp.y + 1.5
XSX = XW + 0.9                                # risers right of the wake riser
free_end(rows["x"][1], 3.3, "M4")             # sx
rect(c, "M4", XSX - 0.4, rows["x"][1] - 0.3, RXL - 2.9, rows["x"][1] + 0.3)
rect(c, "M4", XSX - 0.4, YSX - 0.3, XSX + 0.4, rows["x"][1] + 0.3)
rect(c, "M4", mp.x + 0.5, YSX - 0.3, XSX + 0.4, YSX + 0.3)
stack(c, mp.x + 0.5, YSX - 0.3, mp.x + 1.5, YSX + 0.3, "M2", "M4")
free_end(rows["rb"][1], 4.3, "M4")            # sr
rect(c, "M4", XSX + 0.6, rows["rb"][1] - 0.3, RXL - 3.9, rows["rb"][1] + 0.3)
stack(c, XSX + 0.6, rows["rb"][1] - 0.3, XSX + 1.4, rows["rb"][1] + 0.3, "M4", "M5")
rect(c, "M5", XSX + 0.6, rows["rb"][1] - 0.3, XSX + 1.4, YSR + 0.3)
stack(c, XSX + 0.6, YSR - 0.3, XSX + 1.4, YSR + 0.3, "M4", "M5")
rect(c, "M4", mpr.x + 0.5, YSR - 0.3, XSX + 1.4, YSR + 0.3)
stack(c, mpr.x + 0.5, YSR - 0.3, mpr.x + 1.5, YSR + 0.3, "M2", "M4")
# CX beside vbias, left of the core: top plate vbias (from xmn's drain strap), bottom plate vss
XCX = mn.x - 5.0                              # CX's right edge
place(c, "cmim", XCX - CX[0], -1.5 - CX[1], w=f"{CX[0]}u", l=f"{CX[1]}u")
rect(c, "TM1", XCX - 1, YNC - 1.9, mnc.x + 2.0, YNC - 0.1)
stack(c, mn.x - 3.0, YPT2[0] + 0.2, mn.x - 2.2, YPT2[1] - 0.2, "M1", "M5")
rect(c, "M5", XCX - 1, YPT2[0] + 0.2, mn.x - 2.2, YPT2[1] - 0.2)

# ============================== vco_core ==============================
core = ly.create_cell("vco_core")
core.insert(pya.DCellInstArray(pair.cell_index(), pya.DTrans()))
core.insert(pya.DCellInstArray(su.cell_index(), pya.DTrans(0, YBOT)))
for name, metal, x_, y_ in (("tank_p", "TM1", XR + 1.3, YTOP - 0.5), ("tank_n", "TM1", -XR - 1.3, YTOP - 0.5),
                            ("ibt", "M3", XE - 0.5, YIB), ("wake", "M4", XP["wake"], YBOT), ("vdd", "M4", XP["vdd"], YBOT),
                            ("vss", "M5", XP["vss"], YBOT)):
    label(core, metal, name, x_, y_)

# ---- output ----
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
if PNG:                                       # a picture of vco_core, from the file just written
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.active_cellview().cell = view.active_cellview().layout().cell("vco_core")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 640, 600)
