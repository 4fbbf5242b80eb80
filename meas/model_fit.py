"""The Verilog-A model's parameters from block simulations, and the model's own decks.

The model bench (benches/model.py) runs the block decks benches/model_*.sp at a corner and
calls fit_all() on their output folder. Each parameter comes from one block run, never from
the whole circuit's start-up transient (specification: the model; design review DR-2):

  pair   (model_pair)  the pair's I-V at VSB 0.2/0.4/0.6 V and at a lower drain: beta, vt0,
                       gam, eta, nsub, theta of eq. (7) of model/pilot_wake.va; the gate
                       swing kg at 2.4 GHz; the vbias port (cg, rbe) and the vcm node (ct)
  tail   (model_pair)  the tail's current over vcm (vk, lam); its level ib0 and its rise
                       after WAKE (tb1, tb2) from model_wake (the bias block into the tail)
  stage  (model_stage) Ist(vcm, vbias) of eq. (8): gs, v0, vs, rtop, ix0, vxn, lx; cx; the
                       rise of IX after WAKE (tx1, tx2) and the pull-up asleep (rpu) from
                       model_wake
  tank   (model_tank)  resonance f0 and parallel resistance Rp of each code and VTUNE:
                       C = 1/(L (2 pi f0)^2) and G = 1/Rp, fitted by the bank's bits and the
                       varactor's tanh and its ends' rise (c0, dc0..3, cva, vvm, svm, cvq; gw, g0, dg0..3,
                       gv)
  supply (model_supply) the macro's current awake (ia) and asleep (isl) at DC, and the tail
                       node's level asleep (gcm, its leakage)
  amp    (model_amp)   the amplitude control and the bias block into the real tail: the
                       code's weights of the ibt line (ibase, wi0..3) and the tail mirror's
                       ratio (mt); the detector's net current into o2 against the envelope
                       (ic, it, ath, aw) and o2's level (go2, von); the integrating path's sink
                       (gms, vms0, vms) and the line's floor (ifl, ek); the proportional path (kf,
                       dpf, ef); o2's capacitance with ox apart and joined (ci, cxo), the
                       switch that joins them at WAKE (kx, vtx) and the detector's rise after
                       WAKE (tdd, tdr)

numpy and scipy only; a block output that is missing or can't be fitted raises MeasError.
"""
import os
import re

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasError

L_TANK = 2e-9          # the coil, differential (specification)
K_B_Q = 8.617333e-5    # Boltzmann over the charge, V/K
VT_FRACS_TANK = (0.0, 0.25, 0.5, 0.75, 1.0)   # model_tank's VTUNE points, x VDD
Q_KICK = 2.127e-12 * 1e-3                     # benches/harness.sp: C_diff x 1 mV
T_KICK = 40e-12
T_WAKES0 = 10e-9        # the first of the 1,000 wakes
# Each fit fails the run past its bound (the worst seen over the corners in the run of the
# design notes, the Verilog-A model, in brackets): pair I-V rms 15% (3.2%), tail 5% (1.8%),
# wake rises rms 15% (6.2%), stage rms 20 uA (9.8 uA, of IX 157 to 316 uA), tank frequency
# 10 MHz (2.7 MHz; a quarter of a count) and loss 5% (1.2%)
TAIL_MAX_PCT = 5.0
RISE_RMS_PCT = 15.0
STAGE_RMS_UA = 20.0
TANK_F_MAX_MHZ = 10.0
TANK_G_MAX_PCT = 5.0
# the amplitude control's fits (model_amp; the worst over the corners in the run of the
# design notes, the model of the amplitude control, in brackets): the line's code weights
# 2 uA, the tail's ratio over the codes 2%, the detector's current 3 uA, its o2 dependence
# 4 uA, IB against o2 and against A 6% of IB with no sink, the switch rms 15% of its peak,
# the detector's rise rms 20%
AMP_CODE_MAX_UA = 2.0
AMP_MT_SPREAD_PCT = 2.0
AMP_DET_MAX_UA = 3.0
AMP_O2_MAX_UA = 4.0
AMP_IB_MAX_PCT = 6.0
AMP_SW_RMS_PCT = 15.0
AMP_RISE_RMS_PCT = 20.0
O2_REF = 0.45        # benches/model_amp.sp: o2 held there through the A sweep
VCM_AMP = 0.45       # and vcm


def read_wrdata(path, ncols):
    """Columns of an ngspice wrdata file (wr_singlescale, with or without wr_vecnames)."""
    if not os.path.exists(path):
        raise MeasError(f"{path}: missing (the block run did not write it)")
    rows = []
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            try:
                rows.append([float(x) for x in f])
            except ValueError:
                if rows:
                    raise MeasError(f"{path}: unparsed line {line.strip()[:60]!r}")
    a = np.array(rows)
    if a.ndim != 2 or a.shape[0] < 2 or a.shape[1] != ncols + 1:
        raise MeasError(f"{path}: expected {ncols + 1} columns and 2 rows or more, got {a.shape}")
    return tuple(a[:, k] for k in range(ncols + 1))


def read_printed(path, names):
    """Values printed as 'name = number' (ngspice print > file, echo >> file)."""
    if not os.path.exists(path):
        raise MeasError(f"{path}: missing")
    with open(path) as fh:
        return read_printed_text(fh.read(), names, path)


def read_printed_text(text, names, what="supply run"):
    """The same from a log's text."""
    out = []
    for n in names:
        m = re.search(rf"^\s*{re.escape(n)}\s*=\s*(\S+)", text, re.M)
        if not m:
            raise MeasError(f"{what}: no value for {n}")
        out.append(float(m.group(1)))
    return out


def id_dev(vgs, vsb, vds, p, ut):
    """Eq. (7) of model/pilot_wake.va: one pair device, weak to strong inversion."""
    x = (vgs - p["vt0"] - p["gam"] * vsb + p["eta"] * vds) / (2 * p["nsub"] * ut)
    vo = 2 * p["nsub"] * ut * np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))
    return 0.5 * p["beta"] * vo ** 2 / (1 + p["theta"] * vo)


PAIR_KEYS = ["beta", "vt0", "gam", "eta", "nsub", "theta"]


def fit_pair(d, vdd, ut):
    """Pair I-V (two devices, tail off) at vcm 0.2/0.4/0.6 V, drains at VDD, and at vcm 0.4 V
    with the drains 0.3 V lower: eq. (7) by least squares above 1 uA on the relative error
    with a 0.2 mA floor (the class-C pulses reach several mA; the start-up grows from the
    DC point at IB/2)."""
    vg, vs, vd, idv = [], [], [], []
    for vc, drop, name in [(0.2, 0.0, "pair_iv_vcm0.2.dat"), (0.4, 0.0, "pair_iv_vcm0.4.dat"),
                           (0.6, 0.0, "pair_iv_vcm0.6.dat"), (0.4, 0.3, "pair_iv_low.dat")]:
        vb, ip = read_wrdata(os.path.join(d, name), 1)
        sel = ip / 2 > 1e-6
        vg.append(vb[sel] - vc)
        vs.append(np.full(sel.sum(), vc))
        vd.append(np.full(sel.sum(), vdd - drop - vc))
        idv.append(ip[sel] / 2)
    vg, vs, vd, idv = map(np.concatenate, (vg, vs, vd, idv))
    if idv.size < 40:
        raise MeasError("pair fit: too few points above 1 uA")

    def res(x):
        p = dict(zip(PAIR_KEYS, x))
        return (id_dev(vg, vs, vd, p, ut) - idv) / (idv + 0.2e-3)

    x0 = [0.3, 0.35, 0.15, 0.05, 1.4, 1.0]
    lo = [1e-3, 0.0, 0.0, 0.0, 1.0, 0.0]
    hi = [10.0, 0.8, 0.6, 0.3, 3.0, 20.0]
    r = least_squares(res, x0, bounds=(lo, hi))
    rms = float(np.sqrt(np.mean(r.fun ** 2)) * 100)
    if not r.success or rms > 15:
        raise MeasError(f"pair fit failed: rms {rms:.1f}% ({r.message})")
    return dict(zip(PAIR_KEYS, r.x)), rms


def fit_kg(d, p, vdd, ut):
    """The gate swing kg of eq. (2) from the pair's differential admittance at 2.4 GHz
    (model_pair, pair_y.txt), on against off at vcm 0.4 V and device currents from ~0.05 to
    ~6 mA: the model's small-signal negative conductance gm (kg - eta) / 2, with gm from
    eq. (7), fitted to the block's by least squares over those points (weighted by gm, so
    by the currents the pair works at while it grows and in its class-C pulses). Returns
    (kg, the block's negative conductance at a device current of IB/2, mS)."""
    vals = read_printed(os.path.join(d, "pair_y.txt"),
                        [f"{n}{k}" for k in range(7) for n in ("id", "vb", "g")])
    idk, vbk, gk = (np.array(vals[j::3]) for j in range(3))
    dg = gk[0] - gk[1:]
    e = 1e-4
    vgs = vbk[1:] - 0.4
    gm = (id_dev(vgs + e, 0.4, vdd - 0.4, p, ut) - id_dev(vgs - e, 0.4, vdd - 0.4, p, ut)) / (2 * e)
    kg = float(np.sum(gm * (2 * dg + p["eta"] * gm)) / np.sum(gm * gm))
    if not 0.5 <= kg <= 1.0:
        raise MeasError(f"kg fit: {kg:.3f} outside 0.5..1 (a gate swing through CB above the drain's)")
    target = 0.5 * p["ib0"] * np.tanh(0.4 / p["vk"])
    if not idk[1] < target < idk[-1]:
        raise MeasError(f"kg: IB/2 = {target * 1e3:.3g} mA outside the run's {idk[1] * 1e3:.3g}..{idk[-1] * 1e3:.3g} mA")
    return kg, float(np.interp(target, idk[1:], dg)) * 1e3


def fit_tail(d):
    """The tail's shape over vcm at ibt 200 uA (pair off): IB ~ tanh(vcm / vk) (1 + lam (vcm - 0.4))."""
    vc, it = read_wrdata(os.path.join(d, "tail_ratio.dat"), 1)
    sel = (vc > 0.02) & (vc <= 1.0)
    vc, it = vc[sel], it[sel]
    i04 = float(np.interp(0.4, vc, it))

    def res(x):
        vk, lam = x
        m = np.tanh(vc / vk) * (1 + lam * (vc - 0.4)) / (np.tanh(0.4 / vk))
        return (m - it / i04) * 100

    r = least_squares(res, [0.1, 0.05], bounds=([0.01, -1.0], [0.5, 1.0]))
    worst = float(np.max(np.abs(r.fun)))
    if worst > TAIL_MAX_PCT:
        raise MeasError(f"tail fit: worst {worst:.2f}% over {TAIL_MAX_PCT}%")
    return r.x[0], r.x[1], worst


def two_stage(t, t1, t2):
    """Step response of two first-order stages in cascade."""
    t = np.maximum(t, 0.0)
    if abs(t1 - t2) < 1e-3 * max(t1, t2):
        t2 = t1 * 1.001
    return 1 - (t1 * np.exp(-t / t1) - t2 * np.exp(-t / t2)) / (t1 - t2)


def fit_rise_overshoot(t, y, t0, what):
    """t1, t2 of the two-stage rise and the overshoot kov (exp(-t/to2) - exp(-t/to1)) fitted
    to y(t) / its final value after t0: (t1, t2, kov, to1, to2, final, rms %)."""
    sel = t >= t0
    t, y = t[sel] - t0, y[sel]
    final = float(np.mean(y[t > t[-1] - 5e-9]))
    if final <= 0:
        raise MeasError(f"{what}: no current after WAKE")
    yn = y / final

    def m(x):
        t1, t2, k, ta, tb = x[0] * 1e-9, x[1] * 1e-9, x[2], x[3] * 1e-9, x[4] * 1e-9
        return two_stage(t, t1, t2) + k * (np.exp(-t / tb) - np.exp(-t / ta))

    r = least_squares(lambda x: m(x) - yn, [0.3, 0.3, 0.5, 3.0, 8.0],
                      bounds=([0.01, 0.01, 0.0, 0.05, 0.1], [10.0, 10.0, 5.0, 30.0, 60.0]))
    x = r.x
    rms = float(np.sqrt(np.mean(r.fun ** 2)) * 100)
    if rms > RISE_RMS_PCT:
        raise MeasError(f"{what} rise fit: rms {rms:.1f}% over {RISE_RMS_PCT}%")
    return x[0] * 1e-9, x[1] * 1e-9, x[2], x[3] * 1e-9, x[4] * 1e-9, final, rms


def fit_rise(t, y, t0, what):
    """t1, t2 of the two-stage step response fitted to y(t) / its final value after t0."""
    sel = t >= t0
    t, y = t[sel] - t0, y[sel]
    final = float(np.mean(y[t > t[-1] - 5e-9]))
    if final <= 0:
        raise MeasError(f"{what}: no current after WAKE")
    yn = np.clip(y / final, -0.5, 1.5)

    def res(x):
        return two_stage(t, x[0] * 1e-9, x[1] * 1e-9) - yn

    r = least_squares(res, [1.0, 0.5], bounds=([0.01, 0.01], [30.0, 30.0]))
    rms = float(np.sqrt(np.mean(r.fun ** 2)) * 100)
    if rms > RISE_RMS_PCT:
        raise MeasError(f"{what} rise fit: rms {rms:.1f}% over {RISE_RMS_PCT}%")
    return r.x[0] * 1e-9, r.x[1] * 1e-9, final, rms


STAGE_KEYS = ["gs", "v0", "vs", "rtop", "ix0", "vxn", "lx"]


def stage_current(vcm, vb, p, vdd):
    """Eq. (8) of model/pilot_wake.va, awake."""
    isat = p["gs"] * p["vs"] * np.log1p(np.exp((p["v0"] - vcm) / p["vs"]))
    ip = isat * np.tanh((vdd - vb) / (isat * p["rtop"] + 1e-15))
    ix = p["ix0"] * np.tanh(vb / p["vxn"]) * (1 + p["lx"] * (vb - 0.8))
    return ip - ix


def fit_stage(d, vdd):
    """Ist(vcm, vbias) over the grid of model_stage."""
    vbs = read_printed(os.path.join(d, "stage_vb.txt"), [f"vb{k}" for k in range(8)])
    vc_all, vb_all, i_all = [], [], []
    for k, vb in enumerate(vbs):
        vc, ist = read_wrdata(os.path.join(d, f"stage_iv_vb{k}.dat"), 1)
        vc_all.append(vc)
        vb_all.append(np.full(vc.size, vb))
        i_all.append(ist)
    vc, vb, ist = map(np.concatenate, (vc_all, vb_all, i_all))

    def res(x):
        return (stage_current(vc, vb, dict(zip(STAGE_KEYS, x)), vdd) - ist) * 1e6

    x0 = [1e-3, 0.6, 0.05, 1e3, 0.25e-3, 0.1, 0.0]
    lo = [1e-5, 0.0, 0.005, 100.0, 1e-5, 0.01, -1.0]
    hi = [0.1, 1.5, 0.5, 2e4, 2e-3, 0.5, 1.0]
    r = least_squares(res, x0, bounds=(lo, hi))
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if rms > STAGE_RMS_UA:
        raise MeasError(f"stage fit: rms {rms:.1f} uA over {STAGE_RMS_UA} uA")
    return dict(zip(STAGE_KEYS, r.x)), rms


def tank_points(d, vdd):
    """f0 (where the impedance is real, falling through zero phase) and Rp there, per code
    and VTUNE point: arrays code, vtune, f0, rp."""
    out = []
    for code in range(16):
        for j, fr in enumerate(VT_FRACS_TANK):
            f, zr, zi = read_wrdata(os.path.join(d, f"tank_c{code}_v{j}.dat"), 2)
            k = np.flatnonzero((zi[:-1] > 0) & (zi[1:] <= 0))
            if k.size != 1:
                raise MeasError(f"tank code {code} VTUNE {fr}: {k.size} resonances in {f[0]:.3g}..{f[-1]:.3g} Hz")
            k = k[0]
            s = zi[k] / (zi[k] - zi[k + 1])
            f0 = f[k] + s * (f[k + 1] - f[k])
            rp = zr[k] + s * (zr[k + 1] - zr[k])
            out.append((code, fr * vdd, f0, rp))
    return np.array(out).T


def bits(code):
    code = np.asarray(code, dtype=int)
    return np.array([(code >> k) & 1 for k in range(4)], dtype=float)


def fit_tank(d, vdd):
    """C(code, vtune) and G(code, vtune) of eq. (6) and the loss term of eq. (1)."""
    code, vt, f0, rp = tank_points(d, vdd)
    c_meas = 1 / (L_TANK * (2 * np.pi * f0) ** 2)
    b = bits(code)

    def c_model(x):
        # the centred varactor: its step, and the ends' rise (accumulation at the top, the
        # inversion's own slope at the bottom) as a term in (vtune/VDD - 1/2)^2
        c0, d0, d1, d2, d3, cva, vvm, svm, cvq = x
        return (c0 + d0 * b[0] + d1 * b[1] + d2 * b[2] + d3 * b[3] - cva * np.tanh((vt - vvm) / svm)
                + cvq * (vt / vdd - 0.5) ** 2)

    def res(x):
        return (c_model(x) - c_meas) * 1e15

    x0 = [1.7e-12, 70e-15, 140e-15, 280e-15, 560e-15, 70e-15, vdd / 2, 0.3, 0.0]
    lo = [0.5e-12, 0, 0, 0, 0, 0, -0.5, 0.02, -5e-12]
    hi = [5e-12, 1e-12, 1e-12, 2e-12, 4e-12, 1e-12, vdd + 0.5, 2.0, 5e-12]
    r = least_squares(res, x0, bounds=(lo, hi),
                      x_scale=[1e-12, 1e-13, 1e-13, 1e-13, 1e-13, 1e-13, 0.1, 0.1, 1e-13])
    c0, d0, d1, d2, d3, cva, vvm, svm, cvq = r.x
    f_fit = 1 / (2 * np.pi * np.sqrt(L_TANK * c_model(r.x)))
    f_err = float(np.max(np.abs(f_fit - f0)) / 1e6)
    tv = np.tanh((vt - vvm) / svm)
    fref = 2.44e9
    A = np.column_stack([(fref / f0) ** 2, np.ones_like(f0), b[0], b[1], b[2], b[3], -tv])
    g = 1 / rp
    sol, *_ = np.linalg.lstsq(A, g, rcond=None)
    g_err = float(np.max(np.abs(A @ sol - g) / g) * 100)
    if f_err > TANK_F_MAX_MHZ or g_err > TANK_G_MAX_PCT:
        raise MeasError(f"tank fit: worst {f_err:.2f} MHz and {g_err:.2f}% over {TANK_F_MAX_MHZ} MHz "
                        f"and {TANK_G_MAX_PCT}%")
    p = dict(c0=c0, dc0=d0, dc1=d1, dc2=d2, dc3=d3, cva=cva, vvm=vvm, svm=svm, cvq=cvq,
             gw=sol[0], fref=fref, g0=sol[1], dg0=sol[2], dg1=sol[3], dg2=sol[4], dg3=sol[5], gv=sol[6])
    return p, f_err, g_err, (code, vt, f0, rp)


def tail_shape(vcm, p):
    """The tail's compliance over vcm, eq. (3): tanh(vcm / vk) (1 + lam (vcm - 0.4))."""
    return np.tanh(vcm / p["vk"]) * (1 + p["lam"] * (vcm - 0.4))


def pos_e(x, e):
    """Eq. (10): the positive part of x, smooth over e (pos_e(x) - pos_e(-x) = x)."""
    return 0.5 * (x + np.sqrt(x * x + e * e))


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def amp_detector(a, o2, p):
    """Eq. (10) awake: the detector's net current into o2 (the mirrors' excess), before the
    o2 node's limits: (i_d with o2's term, i_d at O2_REF)."""
    i0 = p["ic"] + p["it"] * np.tanh((a - p["ath"]) / p["aw"])
    return i0 - p["go2"] * (o2 - O2_REF), i0


def amp_iint(a, o2, p, vdd):
    """Eq. (10): the current into o2, the up part running out as o2 nears VDD, the down
    part as o2 nears vss."""
    idv, _ = amp_detector(a, o2, p)
    e = 0.1e-6
    return pos_e(idv, e) * np.tanh((vdd - o2) / p["von"]) - pos_e(-idv, e) * np.tanh(np.maximum(o2, 0) / p["von"])


def amp_ib(a, o2, vcm, ibt, p):
    """Eq. (12), (13): IB from the line ibt less the integrating and proportional sinks."""
    ims = p["gms"] * p["vms"] * softplus((o2 - p["vms0"]) / p["vms"])
    _, i0 = amp_detector(a, o2, p)
    ipf = p["kf"] * pos_e(i0 - p["dpf"], p["ef"])
    x = ims + ipf
    cap = ibt - p["ifl"]
    isk = 0.5 * (x + cap - np.sqrt((x - cap) ** 2 + 4 * p["ek"] ** 2))
    return p["mt"] * (ibt - isk) * tail_shape(vcm, p)


def fit_amp_codes(d, p):
    """The line's weights (eq. 9) from DC runs at codes 0, 1, 2, 4, 8, 15 with the sink off,
    and the tail mirror's ratio mt = IB / (the tail input's current x its compliance)."""
    names = [f"{n}{k}" for k in range(6) for n in ("code", "iline", "itail_in", "ib")]
    v = np.array(read_printed(os.path.join(d, "amp_code.txt"), names)).reshape(6, 4)
    code, iline, itin, ib = v.T
    b = bits(code)
    A = np.column_stack([np.ones_like(iline), b[0], b[1], b[2], b[3]])
    sol, *_ = np.linalg.lstsq(A, iline, rcond=None)
    worst = float(np.max(np.abs(A @ sol - iline)) * 1e6)
    if worst > AMP_CODE_MAX_UA:
        raise MeasError(f"ibt line fit: worst {worst:.2f} uA over {AMP_CODE_MAX_UA} uA")
    ratio = ib / (itin * tail_shape(VCM_AMP, p))
    mt = float(np.mean(ratio))
    spread = float(np.max(np.abs(ratio / mt - 1)) * 100)
    if spread > AMP_MT_SPREAD_PCT:
        raise MeasError(f"tail ratio over the codes: spread {spread:.2f}% over {AMP_MT_SPREAD_PCT}%")
    out = dict(ibase=sol[0], wi0=sol[1], wi1=sol[2], wi2=sol[3], wi3=sol[4], mt=mt)
    return out, worst, spread


def fit_amp_detector(d, p, vdd):
    """The detector's net current into o2 against A, o2 held at O2_REF (eq. 10): ic, it, ath,
    aw; then its dependence on o2's level with no swing (DC sweep): go2, von. Returns the
    parameters and the worst residuals (uA)."""
    names = [f"{n}{k}" for k in range(12) for n in ("a", "ib", "isk", "il", "ii")]
    v = np.array(read_printed(os.path.join(d, "amp_a.txt"), names)).reshape(12, 5)
    a, ii = v[:, 0], v[:, 4]

    def res(x):
        q = dict(ic=x[0] * 1e-6, it=x[1] * 1e-6, ath=x[2], aw=x[3], go2=0.0)
        return (amp_detector(a, O2_REF, q)[0] - ii) * 1e6

    r = least_squares(res, [0.0, 30.0, 0.45, 0.2], bounds=([-100, 1, 0.1, 0.02], [100, 200, 1.0, 1.0]))
    det = dict(ic=r.x[0] * 1e-6, it=r.x[1] * 1e-6, ath=r.x[2], aw=r.x[3])
    w_a = float(np.max(np.abs(r.fun)))
    if w_a > AMP_DET_MAX_UA:
        raise MeasError(f"detector fit: worst {w_a:.2f} uA over {AMP_DET_MAX_UA} uA")
    vo, _, _, iint, _ = read_wrdata(os.path.join(d, "amp_o2.dat"), 4)
    # o2 within 30 mV of vss left out: there the replica's mirror is off and the pair's few uA
    # (4.2 at ff_hot) hold o2 ~20 mV up, which eq. (10) puts at vss; the sink is off at both
    sel = (vo >= 0.03) & (vo <= vdd - 0.05)

    def res2(x):
        q = dict(det, go2=x[0] * 1e-6, von=x[1])
        return (amp_iint(0.0, vo[sel], q, vdd) - iint[sel]) * 1e6

    r2 = least_squares(res2, [10.0, 0.1], bounds=([-100, 0.01], [200, 0.5]))
    w_o = float(np.max(np.abs(r2.fun)))
    if w_o > AMP_O2_MAX_UA:
        raise MeasError(f"detector over o2: worst {w_o:.2f} uA over {AMP_O2_MAX_UA} uA")
    det.update(go2=r2.x[0] * 1e-6, von=r2.x[1])
    return det, w_a, w_o


def fit_amp_sinks(d, p, vdd):
    """IB against o2 with no swing (the integrating path's sink and the line's floor: gms,
    vms0, vms, ifl, ek), then IB against A with o2 held at O2_REF (the proportional path: kf,
    dpf, ef), each through eq. (12), (13) with the line at its code-1000 weight. Returns the
    parameters and the worst residuals (% of IB with no sink)."""
    ibt = p["ibase"] + p["wi3"]
    vo, ib, _, _, _ = read_wrdata(os.path.join(d, "amp_o2.dat"), 4)
    ib_ref = float(ib[0])
    if ib_ref <= 0:
        raise MeasError("model_amp: no tail current with the sink off")
    q = dict(p, kf=0.0, dpf=0.0, ef=1e-6)

    def res(x):
        q.update(gms=x[0] * 1e-6, vms0=x[1], vms=x[2], ifl=x[3] * 1e-6, ek=x[4] * 1e-6)
        return (amp_ib(0.0, vo, VCM_AMP, ibt, q) - ib) / ib_ref * 100

    r = least_squares(res, [300.0, 0.4, 0.05, 20.0, 5.0],
                      bounds=([1, 0.0, 0.005, 0.0, 0.1], [5000, 1.2, 0.5, 150, 100]))
    w_o = float(np.max(np.abs(r.fun)))
    if w_o > AMP_IB_MAX_PCT:
        raise MeasError(f"sink fit (IB against o2): worst {w_o:.2f}% over {AMP_IB_MAX_PCT}%")
    sk = dict(gms=r.x[0] * 1e-6, vms0=r.x[1], vms=r.x[2], ifl=r.x[3] * 1e-6, ek=r.x[4] * 1e-6)
    names = [f"{n}{k}" for k in range(12) for n in ("a", "ib", "isk", "il", "ii")]
    v = np.array(read_printed(os.path.join(d, "amp_a.txt"), names)).reshape(12, 5)
    a, iba = v[:, 0], -v[:, 1]
    # points where the sinks take all but a quarter of IB left out: the fast sink (no
    # degeneration) pulls the line lower than the integrating one, whose floor eq. (13) has
    # (ff_hot, A 0.8 V: IB 0.26 mA against 0.57 by eq. (13), 12% of IB with no sink)
    keep = iba >= 0.25 * ib_ref
    if keep.sum() < 8:
        raise MeasError(f"proportional path fit: only {keep.sum()} points with IB over a quarter")
    a, iba = a[keep], iba[keep]
    q = dict(p, **sk)

    def res2(x):
        q.update(kf=x[0], dpf=x[1] * 1e-6, ef=x[2] * 1e-6)
        return (amp_ib(a, O2_REF, VCM_AMP, ibt, q) - iba) / ib_ref * 100

    r2 = least_squares(res2, [4.0, 0.0, 5.0], bounds=([0.0, -50, 0.1], [20.0, 50, 50]))
    w_a = float(np.max(np.abs(r2.fun)))
    if w_a > AMP_IB_MAX_PCT:
        raise MeasError(f"proportional path fit (IB against A): worst {w_a:.2f}% over {AMP_IB_MAX_PCT}%")
    sk.update(kf=r2.x[0], dpf=r2.x[1] * 1e-6, ef=r2.x[2] * 1e-6)
    return sk, w_o, w_a


def ekv_switch(vg, va, vb, kx, vtx, nut):
    """Eq. (11): the switch between o2 (va) and ox (vb), forward less reverse, gate at vg."""
    f = lambda x: 2 * nut * softplus(x / (2 * nut))
    return 0.5 * kx * (f(vg - vb - vtx) ** 2 - f(vg - va - vtx) ** 2)


def fit_amp_wake(d, p, vdd, ut, tw=5e-9):
    """o2's capacitance with ox apart (ci: asleep, the switch open) and joined (awake, ci +
    cxo) at 1 MHz; from the wake run with no swing: the switch (kx, vtx) from ox's current
    cxo dox/dt against o2 and ox, o2's level where it first meets ox (the share's end), and
    the detector's rise after WAKE (tdd, tdr): its current ci do2/dt + cxo dox/dt over the
    static eq. (10) at A = 0 and the same o2."""
    ca, cs = read_printed(os.path.join(d, "amp_c.txt"), ["c_awake", "c_asleep"])
    if not (cs > 0 and ca > cs):
        raise MeasError(f"o2's capacitance: {cs:.3g} F asleep, {ca:.3g} F awake")
    ci, cxo = cs, ca - cs
    t, o2, ox, ib, _ = read_wrdata(os.path.join(d, "amp_wake.dat"), 4)
    tg = np.arange(tw + 0.1e-9, tw + 25e-9, 25e-12)
    O2, OX = np.interp(tg, t, o2), np.interp(tg, t, ox)
    isw = cxo * np.gradient(OX, tg)
    nut = p["nsub"] * ut
    peak = float(np.max(np.abs(isw)))

    def res(x):
        return (ekv_switch(vdd, O2, OX, x[0] * 1e-6, x[1], nut) - isw) / peak * 100

    r = least_squares(res, [200.0, 0.4], bounds=([1, 0.0], [1e4, 1.0]))
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if rms > AMP_SW_RMS_PCT:
        raise MeasError(f"o2-ox switch fit: rms {rms:.1f}% over {AMP_SW_RMS_PCT}%")
    meet = np.flatnonzero(O2 - OX < 0.02)
    if meet.size == 0:
        raise MeasError("wake run: o2 never met ox")
    v_share = float(O2[meet[0]])
    iint = ci * np.gradient(O2, tg) + cxo * np.gradient(OX, tg)
    istat = amp_iint(0.0, O2, p, vdd)
    # from 0.6 ns after WAKE: the edge's own charge (the clamps and the switch) comes first
    sel = (tg > tw + 0.6e-9) & (tg < tw + 12e-9) & (np.abs(istat) > 2e-6)
    y = iint[sel] / istat[sel]
    tdd, tdr, rms_r = fit_delay_step(tg[sel] - tw, y, "detector")
    out = dict(ci=ci, cxo=cxo, kx=r.x[0] * 1e-6, vtx=r.x[1], tdd=tdd, tdr=tdr)
    return out, rms, v_share, rms_r


def delay_step(t, tdd, tdr):
    """Eq. (14): the detector's wake state, a smooth step tdd after WAKE, tdr wide, from 0."""
    s0 = 0.5 * (1 + np.tanh(-tdd / tdr))
    return (0.5 * (1 + np.tanh((np.maximum(t, 0.0) - tdd) / tdr)) - s0) / (1 - s0)


def fit_delay_step(t, y, what):
    """tdd, tdr of eq. (14) fitted to y(t), already normalised to 1: (tdd, tdr, rms %)."""
    yn = np.clip(y, -0.5, 1.5)

    def res(x):
        return delay_step(t, x[0] * 1e-9, x[1] * 1e-9) - yn

    r = least_squares(res, [3.0, 0.5], bounds=([0.05, 0.05], [20.0, 10.0]))
    rms = float(np.sqrt(np.mean(r.fun ** 2)) * 100)
    if rms > AMP_RISE_RMS_PCT:
        raise MeasError(f"{what} rise fit: rms {rms:.1f}% over {AMP_RISE_RMS_PCT}%")
    return r.x[0] * 1e-9, r.x[1] * 1e-9, rms


def fit_all(d, vdd, temp, supply_log):
    """Every parameter of model/pilot_wake.va at this corner: (params, figures)."""
    ut = K_B_Q * (temp + 273.15)
    p, fig = {}, {}
    pp, fig["fit_pair_rms_pct"] = fit_pair(d, vdd, ut)
    p.update(pp)
    yr1, yi1, yr2, yi2 = read_printed(os.path.join(d, "vbias_y.txt"),
                                      ["yb1r", "yb1i", "yb2r", "yb2i"])
    p["cg"] = yi1 / (2 * np.pi * 1e6)
    z2 = 1 / complex(yr2, yi2)
    p["rbe"] = z2.real
    (yct,) = read_printed(os.path.join(d, "vcm_y.txt"), ["imag(ycm)"])
    p["ct"] = yct / (2 * np.pi * 10e6)

    p["vk"], p["lam"], fig["fit_tail_max_pct"] = fit_tail(d)
    t, itail, ix = read_wrdata(os.path.join(d, "wake.dat"), 2)
    tw = 5e-9
    (p["tb1"], p["tb2"], p["kov"], p["to1"], p["to2"], ib_final,
     fig["fit_bias_rise_rms_pct"]) = fit_rise_overshoot(t, itail, tw + 0.05e-9, "tail")
    # the line and the amplitude control (model_amp): IB = mt x the line less the sinks (eq. 9
    # to 13); the wake run's own level, without the amplitude control, checks mt x the line
    ap, fig["fit_ibt_code_max_ua"], fig["fit_mt_spread_pct"] = fit_amp_codes(d, p)
    p.update(ap)
    dp, fig["fit_det_max_ua"], fig["fit_det_o2_max_ua"] = fit_amp_detector(d, p, vdd)
    p.update(dp)
    p["oref"] = O2_REF
    sp_, fig["fit_sink_o2_max_pct"], fig["fit_prop_a_max_pct"] = fit_amp_sinks(d, p, vdd)
    p.update(sp_)
    wp, fig["fit_switch_rms_pct"], fig["o2_share_v"], fig["fit_det_rise_rms_pct"] = fit_amp_wake(d, p, vdd, ut)
    p.update(wp)
    ib1000 = p["mt"] * (p["ibase"] + p["wi3"])      # IB at code 1000, no sink, the flat part
    fig["ib_wake_vs_line_pct"] = (ib_final / (ib1000 * tail_shape(0.45, p)) - 1) * 100
    p["ib0"] = ib1000   # for fit_kg's operating point only (not a parameter of the model)
    p["rpu"] = (vdd - 0.8) / max(-float(ix[0]), 1e-9)
    p["tx1"], p["tx2"], _, fig["fit_ix_rise_rms_pct"] = fit_rise(t, ix, tw + 0.05e-9, "IX")
    p["ts"] = 0.2e-9   # not fitted: the stage's top switch after WAKE, an estimate of its inverter's delay

    p["kg"], fig["pair_g_on_ms"] = fit_kg(d, p, vdd, ut)
    sp, fig["fit_stage_rms_ua"] = fit_stage(d, vdd)
    p.update(sp)
    (yst,) = read_printed(os.path.join(d, "stage_y.txt"), ["imag(yb)"])
    p["cx"] = yst / (2 * np.pi * 10e6)

    tp, fig["fit_tank_max_mhz"], fig["fit_tank_g_max_pct"], _ = fit_tank(d, vdd)
    p.update(tp)
    p["lt"] = L_TANK

    ia, isl, vcm_sleep = read_printed_text(supply_log, ["idd_awake_ma", "idd_sleep_ua", "vcm_sleep_v"])
    p["ia"], p["isl"] = ia * 1e-3, isl * 1e-6
    # the tail node's leakage asleep, so that the model rests at the measured level
    i_sleep_pair = 2 * float(id_dev(vdd - vcm_sleep, vcm_sleep, vdd - vcm_sleep, p, ut))
    p["gcm"] = max(i_sleep_pair / max(vcm_sleep, 1e-3), 1e-12)
    del p["ib0"]
    fig.update(ib_ma=ib1000 * 1e3 * tail_shape(0.45, p), kg=p["kg"], cx_pf=p["cx"] * 1e12,
               cg_pf=p["cg"] * 1e12, ct_pf=p["ct"] * 1e12, ix_ma=p["ix0"] * 1e3,
               idd_awake_ma=ia, idd_sleep_ua=isl)
    fig["tb_ns"] = (p["tb1"] + p["tb2"]) * 1e9
    fig["tx_ns"] = (p["tx1"] + p["tx2"]) * 1e9
    fig.update(ibt_base_ua=p["ibase"] * 1e6, ibt_lsb_ua=p["wi0"] * 1e6, ibt_msb_ua=p["wi3"] * 1e6,
               mt=p["mt"], a_th_v=p["ath"], a_w_v=p["aw"], i_det_ua=p["it"] * 1e6,
               ci_pf=p["ci"] * 1e12, cxo_pf=p["cxo"] * 1e12, kf=p["kf"],
               tdd_ns=p["tdd"] * 1e9, tdr_ns=p["tdr"] * 1e9, gms_us=p["gms"] * 1e6, vms0_v=p["vms0"])
    return p, fig


# ---------------------------------------------------------------- the model's own decks

def _instance(osdi, card):
    return (".control\npre_osdi " + osdi + "\n.endc\n"
            "npw vdd wake code3 code2 code1 code0 vtune env vb vc fghz pwm\n" + card + "\n")


def _kick(t):
    """The harness's kick: a 40 ps triangle of C_diff x 1 mV into the envelope at each t."""
    pts = ["0 0"]
    for tk in t:
        pts += [f"{tk:.12g} 0", f"{tk + T_KICK / 2:.12g} {2 * Q_KICK / T_KICK:.6g}", f"{tk + T_KICK:.12g} 0"]
    return "ikick 0 env pwl(" + " ".join(pts) + ")\n"


def model_deck(osdi, card, vdd, t_wake, t_end):
    """Code 1000, VTUNE mid-scale, WAKE at t_wake (50 ps edge) with the kick: model_run.dat."""
    return (f"vdd vdd 0 {vdd}\n"
            f"vwake wake 0 pwl(0 0 {t_wake:.12g} 0 {t_wake + 50e-12:.12g} {vdd})\n"
            f"vc3 code3 0 {vdd}\nvc2 code2 0 0\nvc1 code1 0 0\nvc0 code0 0 0\n"
            f"vvt vtune 0 {vdd / 2}\n" + _kick([t_wake]) + _instance(osdi, card) +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 10p {t_end:.12g} 0 20p\nwrdata model_run.dat v(env) v(vb) v(vc) v(fghz)\n.endc\n.end\n")


def table_deck(osdi, card, vdd, fracs):
    """f(code, vtune) from the model: a DC sweep of VTUNE at each code (model_table.dat)."""
    lines = [f"vdd vdd 0 {vdd}", "vwake wake 0 0",
             "vc3 code3 0 0", "vc2 code2 0 0", "vc1 code1 0 0", "vc0 code0 0 0",
             "vvt vtune 0 0", _instance(osdi, card), ".control", "set wr_singlescale"]
    for code in range(16):
        for k in range(4):
            lines.append(f"alter vc{k} dc = {vdd if (code >> k) & 1 else 0}")
        for j, f in enumerate(fracs):
            lines += [f"alter vvt dc = {f * vdd:.6g}", "op", "let fk = v(fghz)",
                      f"echo \"c{code}_v{j} = $&fk\" >> model_table.dat", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, fracs):
    """table[code][j]: the model's f in MHz at code and VTUNE fracs[j] x VDD."""
    names = [f"c{c}_v{j}" for c in range(16) for j in range(len(fracs))]
    vals = read_printed(path, names)
    return [[vals[c * len(fracs) + j] * 1e3 for j in range(len(fracs))] for c in range(16)]


def wakes_deck(osdi, card, vdd, n, t_awake, t_cycle):
    """Envelope only: n wakes of t_awake every t_cycle, each with the kick; the supply current
    i(vdd) for its mean (model_wakes.dat)."""
    t0 = T_WAKES0
    wk = ["0 0"]
    for k in range(n):
        ta = t0 + k * t_cycle
        wk += [f"{ta:.12g} 0", f"{ta + 50e-12:.12g} {vdd}", f"{ta + t_awake:.12g} {vdd}",
               f"{ta + t_awake + 50e-12:.12g} 0"]
    t_end = t0 + n * t_cycle
    return (f"vdd vdd 0 {vdd}\nvwake wake 0 pwl(" + " ".join(wk) + ")\n"
            f"vc3 code3 0 {vdd}\nvc2 code2 0 0\nvc1 code1 0 0\nvc0 code0 0 0\n"
            f"vvt vtune 0 {vdd / 2}\n" + _kick([t0 + k * t_cycle for k in range(n)]) +
            _instance(osdi, card) +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 1n {t_end:.12g} 0 2u\nlet idd = -i(vdd)\nwrdata model_wakes.dat idd v(env)\n.endc\n.end\n")


def mean_supply(path, t_total, t_wakes, t_awake, t_full=40e-9):
    """Mean of the supply current over the run (trapezoid over its own time steps), and how
    many wakes had the envelope within 1 dB of that wake's final level (100 ns before the
    wake ends) t_full after WAKE: (amperes, count)."""
    t, idd, env = read_wrdata(path, 2)
    if t[-1] < 0.999 * t_total:
        raise MeasError(f"{path}: the run stopped at {t[-1]:.4g} s of {t_total:.4g} s")
    full = 0
    for ta in t_wakes:
        final = float(np.interp(ta + t_awake - 100e-9, t, env))
        a = float(np.interp(ta + t_full, t, env))
        if final > 10e-3 and abs(20 * np.log10(a / final)) <= 1.0:
            full += 1
    return float(np.trapezoid(idd, t) / (t[-1] - t[0])), full


def transistor_startup(raw, t_wake, t_end, window):
    """startup_ns and amplitude_v of the transistors' start-up run, as the startup bench's
    post script measures them (benches/post_startup.py): (seconds, volts)."""
    from . import envelope, final_amplitude, read_raw, require, startup_time
    d = read_raw(raw)
    t, vp, vn = require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
    t_pk, a_pk = envelope(t, vp - vn)
    if abs(float(t[-1]) - t_end) > 1e-9:
        raise MeasError(f"{raw}: ends at {float(t[-1]):.4g} s, not {t_end:.4g} s")
    return startup_time(t_pk, a_pk, t_wake, t_end, window), final_amplitude(t_pk, a_pk, t_end, window)
