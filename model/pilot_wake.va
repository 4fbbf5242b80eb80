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
//       CT dvcm/dt = Ipair(A, vg, vcm) - IB(vcm) wb                             (3)
//     Ipair = (1/pi) int_0^pi (Id(vg + a cos th - vcm) + Id(vg - a cos th - vcm)) dth,
//     and gcm, the tail node's leakage, which holds vcm below VDD asleep;
//     the start-up stage driving vbias on CX (its pMOS on vcm through RX, against IX),
//       CX dvbias/dt = Ist(vcm, vbias) - (vbias - vg) / RBe                     (4)
//     and the two RB-CB branches as one: CG dvg/dt = (vbias - vg) / RBe        (5)
//   - the frequency f = 1 / (2 pi sqrt(L C(code, vtune))) for each code and VTUNE      (6)
//   - the supply current, asleep and awake, following the bias block's wake state wb.
// Device law of a pair device (one for both, matched), continuous from weak to strong
// inversion (EKV-style interpolation, mobility degradation theta):
//   Vov = 2 n Ut ln(1 + exp((VGS - VT) / (2 n Ut))),  VT = VT0 + gam VSB - eta VDS,
//   Id = beta/2 Vov^2 / (1 + theta Vov)                                         (7)
// with the drain of the device whose gate is high at its low: VDS = VDD - (A/2) cos - vcm.
// The start-up stage's pMOS through RX, from off to its ohmic ceiling at wake:
//   Isat = gs vs ln(1 + exp((v0 - vcm) / vs)),
//   Ip = Isat tanh((VDD - vbias) / (Isat rtop)),  Ist = Ip ws - IX(vbias) wx    (8)
// Wake states: the deck's WAKE (0..VDD) drives two first-order pairs, the bias block's
// tail current (wb: tb1, tb2, with the overshoot its block run shows, kov, to1, to2: the
// difference of two first-order lags, zero once settled) and the stage's IX (wx: tx1, tx2);
// ws, the stage's top switch, follows WAKE within ts.
// Every parameter but three comes from block simulations of the transistors at the same
// corner (benches/model.py: DC and AC of the pair, the stage and the tank, a wake transient of
// the bias block into the tail and of the stage alone, DC of the macro's supply): lt is the
// specification's coil, fref the reference of the loss's frequency term, and ts, the stage's
// top switch after WAKE, is set at 0.2 ns, an estimate of its wake inverter's delay. Continuous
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
  electrical vg, wb1, wb, wo1, wo2, wx1, wx, ws;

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
  // tail (model_pair, model_wake)
  parameter real ib0 = 2.5e-3;    // IB at its flat part
  parameter real vk = 0.1;        // compliance knee: IB = ib0 tanh(vcm / vk) (1 + lam (vcm - 0.4))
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
  // supply (model_supply)
  parameter real ia = 7e-3;       // awake, DC
  parameter real isl = 3e-6;      // asleep
  parameter integer nq = 24;      // quadrature points on 0..pi

  real vddv, vdn, w, b0, b1, b2, b3, tv, c, g, f, a, h, ut, th, cs, ih, il, i1f, ipair;
  real vgv, vcv, isat, ip, ix, ist;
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
    c = c0 + b0 * dc0 + b1 * dc1 + b2 * dc2 + b3 * dc3 - cva * tv;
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

    // eq. (3): vcm on CTAIL
    I(vc) <+ ct * ddt(V(vc)) + gcm * vcv - ipair + ib0 * tanh(vcv / vk) * (1.0 + lam * (vcv - 0.4))
                           * (V(wb) + kov * (V(wo1) - V(wo2)));

    // eq. (8), (4), (5): the stage into vbias, the RB-CB branches
    isat = gs * vs * softplus((v0 - vcv) / vs);
    ip = isat * tanh((vddv - V(vb)) / (isat * rtop + 1e-15));
    ix = ix0 * tanh(V(vb) / vxn) * (1.0 + lx * (V(vb) - 0.8));
    ist = ip * V(ws) - ix * V(wx) + (vddv - V(vb)) / rpu * (1.0 - V(ws));
    I(vb) <+ cx * ddt(V(vb)) - ist + (V(vb) - vgv) / rbe;
    I(vg) <+ cg * ddt(vgv) - (V(vb) - vgv) / rbe;

    // supply: asleep, or awake as the bias block's wake state
    I(vdd) <+ isl + (ia - isl) * V(wb);
  end
endmodule
