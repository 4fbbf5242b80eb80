"""The sg13_lv devices whose terminals see the tank, as node pairs for meas.devv.

One line a terminal pair: (label, node a, node b), raw-file names, "0" for ground (the
bulk of every nMOS here). Each is judged as max |v(a) - v(b)| against the model cards'
1.6 V (design review RV-2, RV-8). A new device on the tank (the varactor's redesign, the
amplitude control) is one more line in its group; a group names the vectors its bench
must save.
"""

T = "v(xdut.tank_p)", "v(xdut.tank_n)"
PAIR_G = "v(xdut.xcore.xpair.gp)", "v(xdut.xcore.xpair.gn)"
VCM = "v(xdut.xcore.vcm)"


def pair():
    """The cross pair xm1/xm2: drain to bulk, drain to gate, drain to source, gate to source."""
    out = []
    for side, d, g in (("p", T[0], PAIR_G[0]), ("n", T[1], PAIR_G[1])):
        out += [(f"pair {side}: drain-bulk", d, "0"),
                (f"pair {side}: drain-gate", d, g),
                (f"pair {side}: drain-source", d, VCM),
                (f"pair {side}: gate-source", g, VCM)]
    return out


def varactor():
    """The varactor (cells/varactor.sp): pMOS with source, drain and n-well on its bias line
    vb, each gate AC-coupled from a tank node and biased from vtune: |gate - vb| is its
    VGS, VGD and VGB."""
    vb = "v(xdut.xvar.vb)"
    return [(f"varactor {s}: gate-channel", f"v(xdut.xvar.g{s})", vb) for s in "pn"]


def bank(bits=range(4)):
    """The bank's devices on the switch nodes of each bit (cells/cap_bank.sp): the unit
    switches, gate g{k} (the bit's delayed gate line) to drain, drain to bulk, drain to
    source (mp to mn); the switch nodes' pull-downs, gate pd{k} to drain (their source and
    bulk are vss, so drain to source is the drain to bulk above). An off switch's drain
    rides the tank's swing through its MIM."""
    out = []
    for k in bits:
        mp, mn = f"v(xdut.xbank.m{k}p)", f"v(xdut.xbank.m{k}n)"
        g, pd = f"v(xdut.xbank.g{k})", f"v(xdut.xbank.pd{k})"
        out += [(f"bank bit {k}: gate-drain p", mp, g), (f"bank bit {k}: gate-drain n", mn, g),
                (f"bank bit {k}: drain-bulk p", mp, "0"), (f"bank bit {k}: drain-bulk n", mn, "0"),
                (f"bank bit {k}: drain-source", mp, mn),
                (f"bank bit {k}: pull-down gate-drain p", mp, pd),
                (f"bank bit {k}: pull-down gate-drain n", mn, pd)]
    return out


def saved(pairs):
    """The raw-file vectors a list of pairs needs (every name but ground), sorted: what a
    bench's save list must hold."""
    return sorted({x for _, a, b in pairs for x in (a, b) if x != "0"})


def amp_ctl():
    """The amplitude limiter's devices on the coupled gates (cells/amp_ctl.sp): each detector
    gate rides a tank node's swing on the divider's level nb1. The detector: gate to bulk,
    source (its common node s) and drain (o1); the wake bypass of Rg (transmission gate,
    nMOS gate bp, pMOS gate bn): gate to drain (the detector's gate) and drain to source (nb1)."""
    out = []
    for s in "pn":
        g = f"v(xdut.xamp.g{s})"
        out += [(f"detector {s}: gate-bulk", g, "0"),
                (f"detector {s}: gate-source", g, "v(xdut.xamp.s)"),
                (f"detector {s}: gate-drain", g, "v(xdut.xamp.o1)"),
                (f"detector bypass {s}: nMOS gate-drain", g, "v(xdut.xamp.bp)"),
                (f"detector bypass {s}: pMOS gate-drain", g, "v(xdut.xamp.bn)"),
                (f"detector bypass {s}: drain-source", g, "v(xdut.xamp.nb1)")]
    return out


def kind(label):
    """The group a label belongs to: pair, varactor, bank or detector."""
    return label.split(" ", 1)[0]
