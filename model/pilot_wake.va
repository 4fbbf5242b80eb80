// pilot_wake: behavioural model of the VCO macro for OpenVAF (Verilog-A, continuous time)
//
// What it carries (specification: the model; architecture: Later parts, the bias loop):
//   - the envelope A of the differential tank voltage, v = A cos(w t), from the tank's
//     energy balance (slowly varying amplitude):
//       C dA/dt = (I1 - G A) / 2                                                (1)
//     C and G: the tank's differential capacitance and loss at its resonance (coil, bank,
//     varactor, the pair off, buffer), functions of the code and VTUNE;
//     I1: the fundamental of the pair's differential current (i2 - i1)/2 in phase with v,
//       I1 = (2/pi) int_0^pi id(theta) cos(theta) dtheta,
//       id = (Id(vg + a cos th - vcm) - Id(vg - a cos th - vcm)) / 2,  a = kg A / 2    (2)
//     each device's gate swinging kg times the opposite drain's half swing (RB-CB);
//   - the bias loop: the pair's mean current against the tail on CTAIL,
//       CT dvcm/dt = Ipair(A, vg, vcm) - IB(vcm, o2, A) wb                      (3)
//     Ipair = (1/pi) int_0^pi (Id(vg + a cos th - vcm) + Id(vg - a cos th - vcm)) dth,
//     and gcm, the tail node's leakage, which holds vcm below VDD asleep;
//     the start-up stage driving vbias on CX (its pMOS on vcm through RX, against IX),
//       CX dvbias/dt = Ist(vcm, vbias) - (vbias - vg) / RBe                     (4)
//     and the two RB-CB branches as one: CG dvg/dt = (vbias - vg) / RBe        (5)
//   - the frequency f = 1 / (2 pi sqrt(L C(code, vtune))) for each code and VTUNE      (6)
//     C = c0 + sum bk dck - cva tanh((vtune - vvm) / svm) + cvq (vtune / VDD - 1/2)^2
//   - the supply current, asleep and awake, following the bias block's wake state wb, with
//     the change of IB from the DC run's (code 1000, no sink) added;
//   - the tail line keyed by the code (bias: 155 uA + 6.25 uA per LSB by design),
//       ibt = ibase + b0 wi0 + b1 wi1 + b2 wi2 + b3 wi3                          (9)
//   - the amplitude control (amp_ctl): the detector's net current into the integrator o2,
//     the mirrors' excess of the rectifying pair over the replica, from WAKE as wd,
//       i_d = wd (ic + it tanh((A - ath) / aw) - go2 (o2 - oref)),
//       i_int = pos(i_d) tanh((VDD - o2) / von) - pos(-i_d) tanh(o2 / von)       (10)
//     pos(x) = (x + sqrt(x^2 + e^2)) / 2; o2 on Ci and ox on Cx: asleep o2 at VDD and ox at
//     vss, awake a switch (gate on WAKE, forward less reverse as eq. (7) in weak-to-strong
//     form) shares o2's charge with ox, so o2 starts near Ci / (Ci + Cx) VDD,
//       ci do2/dt = i_int - isw,  cxo dox/dt = isw,
//       isw = kx/2 (F(WAKE - ox - vtx)^2 - F(WAKE - o2 - vtx)^2), F(x) = 2 n Ut ln(1 + e^(x / 2 n Ut))  (11)
//     the sinks from the line: the integrating path's degenerated nMOS on o2, and the
//     proportional path, kf times the excess at o2's reference level,
//       ims = gms vms ln(1 + exp((o2 - vms0) / vms)),  ipf = kf pos_ef(i_d(oref) - wd dpf)  (12)
//     and what they leave of the line, through the tail mirror (the sinks take at most
//     ibt - ifl, as their drains lose headroom; a smooth minimum over ek):
//       x = ims + ipf,  ibt_net = ibt - (x + ibt - ifl - sqrt((x - ibt + ifl)^2 + 4 ek^2)) / 2,
//       IB = mt ibt_net tanh(vcm / vk) (1 + lam (vcm - 0.4))                    (13)
//     the detector's currents after WAKE (its divider and gate bias): a smooth step on the
//     time awake tw (a state counting from WAKE, reset asleep),
//       wd = (s(tw) - s(0)) / (1 - s(0)),  s(t) = (1 + tanh((t - tdd) / tdr)) / 2       (14)
// Device law of a pair device (one for both, matched), continuous from weak to strong
// inversion (EKV-style interpolation, mobility degradation theta):
//   Vov = 2 n Ut ln(1 + exp((VGS - VT) / (2 n Ut))),  VT = VT0 + gam VSB - eta VDS,
//   Id = beta/2 Vov^2 / (1 + theta Vov)                                         (7)
// with the drain of the device whose gate is high at its low: VDS = VDD - (A/2) cos - vcm.
// The start-up stage's pMOS through RX, from off to its ohmic ceiling at wake:
//   Isat = gs vs ln(1 + exp((v0 - vcm) / vs)),
//   Ip = Isat tanh((VDD - vbias) / (Isat rtop)),  Ist = Ip ws - IX(vbias) wx    (8)
// Wake states: the deck's WAKE (0..VDD) drives first-order pairs: the bias block's
// tail current (wb: tb1, tb2, with the overshoot its block run shows, kov, to1, to2: the
// difference of two first-order lags, zero once settled), the stage's IX (wx: tx1, tx2) and
// the amplitude control's detector (wd: tdd, tdr, eq. (14));
// ws, the stage's top switch, follows WAKE within ts.
// Every parameter but five comes from block simulations of the transistors at the same
// corner (benches/model.py: DC and AC of the pair, the stage and the tank, a wake transient of
// the bias block into the tail and of the stage alone, DC of the macro's supply, and
// model_amp: the amplitude control and the bias block into the real tail with the tank nodes
// driven at several A, o2 held or swept, DC per code, o2's capacitance, a wake with no swing):
// lt is the specification's coil, fref the reference of the loss's frequency term, oref the
// level model_amp holds o2 at, ts, the stage's top switch after WAKE, is set at 0.2 ns, an
// estimate of its wake inverter's delay, and gsl, the clamps of o2 and ox asleep, 0.1 mS (it
// only sets their levels asleep). No parameter comes from the start-up transient. Continuous
// time only: no cross, timer, transition, idtmod or absdelay (they compile and are wrong);
// events come from the deck's PWL sources.
//
// Ports: vdd (supply; the model draws its current), wake, code3..code0, vtune (inputs, 0..VDD),
// env (the envelope A, a state node: the deck's 1 mV kick, a charge C x 1 mV, goes in here),
// vb, vc (vbias and vcm, state nodes), fghz (output: f in GHz, as a voltage).
`include "disciplines.vams"
`include "constants.vams"

module pilot_wake_va(vdd, wake, code3, code2, code1, code0, vtune, env, vb, vc, fghz);
  inout vdd, wake, code3, code2, code1, code0, vtune, env, vb, vc, fghz;
  electrical vdd, wake, code3, code2, code1, code0, vtune, env, vb, vc, fghz;
  electrical vg, wb1, wb, wo1, wo2, wx1, wx, ws, o2, ox, wr;

  // tank (model_tank: resonance and Rp of each code and VTUNE)
  parameter real lt = 2e-9;       // coil, differential (specification)
  parameter real c0 = 1.8e-12;    // diff capacitance at code 0, VTUNE's term aside
  parameter real dc0 = 70e-15;    // bank bit 0..3, diff capacitance added when on
  parameter real dc1 = 140e-15;
  parameter real dc2 = 280e-15;
  parameter real dc3 = 560e-15;
  parameter real cva = 70e-15;    // varactor: C = -cva tanh((vtune - vvm) / svm), about its mid
  parameter real vvm = 0.6;
  parameter real svm = 0.3;
  parameter real cvq = 0.0;       // and the ends' rise: + cvq (vtune / VDD - 1/2)^2 (the centred varactor)
  parameter real gw = 3e-3;       // the loss's term scaling as (fref/f)^2 (the coil's; the fit may give it
                                  // either sign, the bank's loss rising with f against it)
  parameter real fref = 2.44e9;
  parameter real g0 = 0.5e-3;     // the rest of the tank's loss at code 0
  parameter real dg0 = 0.0;       // bank bit 0..3, loss added when on
  parameter real dg1 = 0.0;
  parameter real dg2 = 0.0;
  parameter real dg3 = 0.0;
  parameter real gv = 0.0;        // varactor loss, per unit of -tanh(...) as its capacitance
  // pair (model_pair)
  parameter real beta = 0.1;      // A/V^2, one device
  parameter real vt0 = 0.35;
  parameter real gam = 0.15;      // dVT/dVSB
  parameter real eta = 0.05;      // DIBL, -dVT/dVDS
  parameter real nsub = 1.4;
  parameter real theta = 1.0;     // 1/V
  parameter real kg = 0.85;       // gate swing over the opposite drain's
  // tail (model_pair, model_wake, model_amp)
  parameter real mt = 12.75;      // the tail mirror's ratio IB / ibt at its flat part (model_amp, DC per code)
  parameter real vk = 0.1;        // compliance knee: IB = mt ibt_net tanh(vcm / vk) (1 + lam (vcm - 0.4))
  parameter real lam = 0.0;
  parameter real tb1 = 1e-9;      // tail current after WAKE: two first-order stages
  parameter real tb2 = 1e-9;
  parameter real kov = 0.0;       // and its overshoot, kov (exp(-t/to2) - exp(-t/to1)) after a step
  parameter real to1 = 3e-9;
  parameter real to2 = 5e-9;
  parameter real ct = 7.5e-12;    // vcm node
  parameter real gcm = 1e-6;      // vcm node's leakage (sets its level asleep)
  // stage (model_stage, model_pair, model_wake)
  parameter real gs = 1e-3;       // pMOS through RX: slope, knee and softness of Isat(vcm)
  parameter real v0 = 0.6;
  parameter real vs = 0.05;
  parameter real rtop = 1e3;      // the ohmic ceiling at wake: VDD - vbias = Ip rtop
  parameter real ix0 = 0.25e-3;   // IX = ix0 tanh(vbias / vxn) (1 + lx (vbias - 0.8))
  parameter real vxn = 0.1;
  parameter real lx = 0.0;
  parameter real tx1 = 1e-9;      // IX after WAKE: two first-order stages
  parameter real tx2 = 1e-9;
  parameter real ts = 0.2e-9;     // the stage's top switch after WAKE (an estimate, not fitted)
  parameter real cx = 2e-12;      // vbias node: CX and the stage's devices
  parameter real cg = 7e-12;      // the two RB-CB branches: CB + Cgs each, in parallel
  parameter real rbe = 500;       // RB / 2
  parameter real rpu = 5e3;       // vbias's pull-up to VDD asleep
  // the ibt line (model_amp: DC runs at codes 0, 1, 2, 4, 8, 15, the sink off), eq. (9)
  parameter real ibase = 155e-6;  // the line at code 0
  parameter real wi0 = 6.25e-6;   // bit 0..3, added when on
  parameter real wi1 = 12.5e-6;
  parameter real wi2 = 25e-6;
  parameter real wi3 = 50e-6;
  // amplitude control (model_amp), eq. (10) to (13)
  parameter real ic = 0.0;        // detector: i_d = ic + it tanh((A - ath) / aw) - go2 (o2 - oref), into o2
  parameter real it = 30e-6;      //   (the A sweep with o2 held at oref)
  parameter real ath = 0.47;
  parameter real aw = 0.2;
  parameter real go2 = 10e-6;     //   its slope in o2's level (DC sweep of o2, no swing)
  parameter real oref = 0.45;     //   o2's level in the A sweep (the deck's, not fitted)
  parameter real von = 0.1;       //   where o2's drive runs out near vss and VDD (DC sweep of o2)
  parameter real gms = 400e-6;    // integrating sink: ims = gms vms ln(1 + exp((o2 - vms0) / vms)) (IB against o2)
  parameter real vms0 = 0.35;
  parameter real vms = 0.1;
  parameter real ifl = 20e-6;     // what the sinks leave of the line at most, and the knee (IB against o2)
  parameter real ek = 5e-6;
  parameter real kf = 4.0;        // proportional sink: kf pos(i_d(oref) - dpf), smooth over ef (IB against A)
  parameter real dpf = 0.0;
  parameter real ef = 2e-6;
  parameter real ci = 0.45e-12;   // o2 alone (AC at 1 MHz asleep: Ci and the devices)
  parameter real cxo = 0.25e-12;  // Cx on ox (AC awake less asleep)
  parameter real kx = 1e-3;       // the o2-ox switch, forward less reverse (wake run: cxo dox/dt)
  parameter real vtx = 0.5;
  parameter real tdd = 3e-9;      // the detector's currents after WAKE: a smooth step tdd late, tdr wide (wake run)
  parameter real tdr = 0.5e-9;
  parameter real gsl = 1e-4;      // asleep: o2 to VDD, ox to vss (the cell's clamps; an estimate, not fitted)
  // supply (model_supply)
  parameter real ia = 7e-3;       // awake, DC
  parameter real isl = 3e-6;      // asleep
  parameter integer nq = 24;      // quadrature points on 0..pi

  real vddv, vdn, w, b0, b1, b2, b3, tv, c, g, f, a, h, ut, th, cs, ih, il, i1f, ipair;
  real vgv, vcv, isat, ip, ix, ist;
  real ibt, i0, idn, iint, ims, ipf, xs, ibn, ibs, fo, fx, isw, nut, wd, sd0;
  integer k;

  analog function real softplus;  // ln(1 + exp(x)), without overflow
    input x;
    real x;
    begin
      if (x > 40.0) softplus = x;
      else if (x < -40.0) softplus = exp(x);
      else softplus = ln(1.0 + exp(x));
    end
  endfunction

  analog function real pos_e;     // the positive part of x, smooth over e: pos_e(x) - pos_e(-x) = x
    input x, e;
    real x, e;
    begin
      pos_e = 0.5 * (x + sqrt(x * x + e * e));
    end
  endfunction

  analog function real id_dev;    // eq. (7)
    input vgs, vsb, vds, kb, kvt, kgam, keta, kn, kth, kut;
    real vgs, vsb, vds, kb, kvt, kgam, keta, kn, kth, kut, vo;
    begin
      vo = 2.0 * kn * kut * softplus((vgs - kvt - kgam * vsb + keta * vds) / (2.0 * kn * kut));
      id_dev = 0.5 * kb * vo * vo / (1.0 + kth * vo);
    end
  endfunction

  analog begin
    vddv = V(vdd);
    vdn = max(vddv, 0.5);     // the logic levels' scale (and no 0/0 at a first iteration)
    w = V(wake) / vdn;
    b0 = V(code0) / vdn; b1 = V(code1) / vdn; b2 = V(code2) / vdn; b3 = V(code3) / vdn;
    tv = tanh((V(vtune) - vvm) / svm);
    // eq. (6): the tank at this code and VTUNE
    c = c0 + b0 * dc0 + b1 * dc1 + b2 * dc2 + b3 * dc3 - cva * tv
        + cvq * (V(vtune) / vdn - 0.5) * (V(vtune) / vdn - 0.5);
    f = 1.0 / (2.0 * `M_PI * sqrt(lt * c));
    g = gw * (fref / f) * (fref / f) + g0 + b0 * dg0 + b1 * dg1 + b2 * dg2 + b3 * dg3 - gv * tv;
    V(fghz) <+ f * 1e-9;

    // eq. (2), (3): the pair's fundamental and mean current by quadrature over half a period
    ut = $vt;
    a = 0.5 * kg * V(env);    // gate swing of each device
    h = 0.5 * V(env);         // drain swing of each side
    vgv = V(vg);
    vcv = V(vc);
    i1f = 0.0;
    ipair = 0.0;
    for (k = 0; k < nq; k = k + 1) begin
      th = `M_PI * (k + 0.5) / nq;
      cs = cos(th);
      // ih: the device whose gate is high (its drain low), il: the other
      ih = id_dev(vgv + a * cs - vcv, vcv, vddv - h * cs - vcv, beta, vt0, gam, eta, nsub, theta, ut);
      il = id_dev(vgv - a * cs - vcv, vcv, vddv + h * cs - vcv, beta, vt0, gam, eta, nsub, theta, ut);
      i1f = i1f + (ih - il) * cs;
      ipair = ipair + ih + il;
    end
    i1f = i1f / nq;       // (2/pi) (pi/nq) sum of (ih - il)/2 cos
    ipair = ipair / nq;   // (1/pi) (pi/nq) sum of (ih + il)

    // eq. (1): the envelope (the deck's kick current adds C x 1 mV of charge)
    I(env) <+ c * ddt(V(env)) + 0.5 * (g * V(env) - i1f);

    // wake states, first order each
    I(wb1) <+ tb1 * ddt(V(wb1)) + V(wb1) - w;
    I(wb)  <+ tb2 * ddt(V(wb)) + V(wb) - V(wb1);
    I(wo1) <+ to1 * ddt(V(wo1)) + V(wo1) - w;
    I(wo2) <+ to2 * ddt(V(wo2)) + V(wo2) - w;
    I(wx1) <+ tx1 * ddt(V(wx1)) + V(wx1) - w;
    I(wx)  <+ tx2 * ddt(V(wx)) + V(wx) - V(wx1);
    I(ws)  <+ ts * ddt(V(ws)) + V(ws) - w;

    // eq. (9): the ibt line keyed by the code
    ibt = ibase + b0 * wi0 + b1 * wi1 + b2 * wi2 + b3 * wi3;
    // eq. (14): the detector's wake state: wr counts the time awake (in ns; back to 0 within
    // 0.1 ns asleep), wd a smooth step tdd after WAKE
    I(wr) <+ 1e-9 * ddt(V(wr)) - w + 10.0 * (1.0 - w) * V(wr);
    sd0 = 0.5 * (1.0 + tanh(-tdd / tdr));
    wd = (0.5 * (1.0 + tanh((1e-9 * V(wr) - tdd) / tdr)) - sd0) / (1.0 - sd0);
    // eq. (10): the detector's net current into o2
    i0 = wd * (ic + it * tanh((V(env) - ath) / aw));
    idn = i0 - wd * go2 * (V(o2) - oref);
    iint = pos_e(idn, 0.1e-6) * tanh((vddv - V(o2)) / von) - pos_e(-idn, 0.1e-6) * tanh(max(V(o2), 0.0) / von);
    // eq. (11): o2 on ci, ox on cxo; asleep o2 at VDD and ox at vss, at WAKE the switch
    // (gate on WAKE) shares o2's charge with ox
    nut = nsub * ut;
    fo = 2.0 * nut * softplus((V(wake) - V(o2) - vtx) / (2.0 * nut));
    fx = 2.0 * nut * softplus((V(wake) - V(ox) - vtx) / (2.0 * nut));
    isw = 0.5 * kx * (fx * fx - fo * fo);
    I(o2) <+ ci * ddt(V(o2)) - iint + isw + gsl * (1.0 - w) * (V(o2) - vddv);
    I(ox) <+ cxo * ddt(V(ox)) - isw + gsl * (1.0 - w) * V(ox);
    // eq. (12): the sinks from the line, the integrating path on o2 and the proportional path
    ims = gms * vms * softplus((V(o2) - vms0) / vms);
    ipf = kf * pos_e(i0 - wd * dpf, ef);
    // eq. (13): what the sinks leave of the line (with its floor), through the tail mirror
    xs = ims + ipf;
    ibn = ibt - 0.5 * (xs + ibt - ifl - sqrt((xs - ibt + ifl) * (xs - ibt + ifl) + 4.0 * ek * ek));
    ibs = mt * ibn * tanh(vcv / vk) * (1.0 + lam * (vcv - 0.4));

    // eq. (3): vcm on CTAIL
    I(vc) <+ ct * ddt(V(vc)) + gcm * vcv - ipair + ibs * (V(wb) + kov * (V(wo1) - V(wo2)));

    // eq. (8), (4), (5): the stage into vbias, the RB-CB branches
    isat = gs * vs * softplus((v0 - vcv) / vs);
    ip = isat * tanh((vddv - V(vb)) / (isat * rtop + 1e-15));
    ix = ix0 * tanh(V(vb) / vxn) * (1.0 + lx * (V(vb) - 0.8));
    ist = ip * V(ws) - ix * V(wx) + (vddv - V(vb)) / rpu * (1.0 - V(ws));
    I(vb) <+ cx * ddt(V(vb)) - ist + (V(vb) - vgv) / rbe;
    I(vg) <+ cg * ddt(vgv) - (V(vb) - vgv) / rbe;

    // supply: asleep, or awake as the bias block's wake state
    // (ia is the DC run's at code 1000 with no swing, so no sink: IB's change from there added)
    I(vdd) <+ isl + (ia - isl) * V(wb)
              + mt * (ibn - ibase - wi3) * tanh(vcv / vk) * (1.0 + lam * (vcv - 0.4)) * V(wb);
  end
endmodule
