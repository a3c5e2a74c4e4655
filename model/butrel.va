// butrel_ch: the Butrel channel from IN to HIT as continuous-time equations (OpenVAF, no events).
// Ports: in (the preamp's virtual ground; the tube current enters here and returns to gnd),
// cmp (V(cmp,gnd) = cmp_p - cmp_n, baseline 0 V), hit (the one-shot output), gnd.
// Parameters: model/fit.py fits them at each corner from the block benches of benches/model/
// (benches/model.py, the `model` bench); the defaults are its tt fit. The comparator, the one-shot,
// cc, rhi, rout and the third ladder pair are not fitted: their defaults are rough figures, kept.
`include "disciplines.vams"
`include "constants.vams"

module butrel_ch(in, cmp, hit, gnd);
  inout in, cmp, hit, gnd;
  electrical in, cmp, hit, gnd;
  electrical p1, p2, d1, d2, d3, z1, z2, z3, sh, bc, ci, hy, os;

  // Defaults: the tt fit of model/fit.py (signoff sim signoff/butrel.toml model --corner tt,
  // params.json of that run); the fitted ones name their block bench in benches/model/.
  // preamp: input resistance, transimpedance, its two poles
  parameter real rin = 21.29 from (0:inf);     // chain.sp, 2 fC: input resistance at the virtual ground
  parameter real rt = 6598 from (0:inf);       // chain.sp, 2 fC: transimpedance to pos - pod, V/A
  parameter real tp1 = 0.458e-9 from (0:inf);  // chain.sp, 2 fC: first pole of the preamp's output
  parameter real tp2 = 0.490e-9 from (0:inf);  // chain.sp, 2 fC: second pole
  // diffstage and shaper: mid-band gain, three integrations
  parameter real gsh = 13.55 from (0:inf);     // chain.sp: gain, scaled last to the 20 fC peak at cmp
  parameter real ti = 2.119e-9 from (0:inf);   // chain.sp, 2 fC: each stage's integration
  parameter real vlim = 5.0 from (0:inf);      // chain.sp, 20 fC: the last pair's limit, V (the fit's
                                               // grid ends at 5 V: no compression at 20 fC)
  // pole-zero ladder: three zero/pole pairs
  parameter real tz1 = 6.369e-9 from (0:inf);  // chain.sp, 2 fC: ladder zero 1
  parameter real tq1 = 3.516e-9 from (0:inf);  // chain.sp, 2 fC: ladder pole 1
  parameter real tz2 = 63.78e-9 from (0:inf);  // chain.sp, 2 fC: ladder zero 2
  parameter real tq2 = 21.34e-9 from (0:inf);  // chain.sp, 2 fC: ladder pole 2
  parameter real tz3 = 3e-6 from (0:inf);      // not fitted: the third pair neutral (tz3 = tq3)
  parameter real tq3 = 3e-6 from (0:inf);      // not fitted: pole 3
  // bridge: couplers and the steered conductance across their outputs
  parameter real cc = 4e-12 from (0:inf);      // not fitted: the two 8 pF couplers in series
  parameter real g0 = 0.7058e-3 from (0:inf);  // blr.sp: baseline conductance across the outputs (step)
  parameter real rlo = 0.1282 from (0:1);      // chain.sp: least conductance over baseline, signal's polarity
  parameter real rhi = 3.0 from (1:inf);       // not fitted: largest over baseline on reversal (the cell's
                                               // comment: 3.1 x at tt); it sets the undershoot, not the peak
  parameter real vsg = 41.3e-3 from (0:inf);   // chain.sp: output swing that steers the bridge, V
  parameter real cl = 0.1255e-12 from (0:inf); // chain.sp: differential load beside the couplers (the comparator)
  parameter real rout = 10 from (0:inf);       // not fitted: output resistance at cmp
  // comparator: 2 ns integration, trip, hysteresis, smoothness (not fitted: rough figures)
  parameter real tc = 2e-9 from (0:inf);       // not fitted: cells/comp.sp's 2 ns input RC integration
  parameter real vth = 40e-3;                  // not fitted: trip at the nominal ITH (8.2 uA), V, rough
  parameter real vhy = 5e-3 from [0:inf);      // not fitted: hysteresis, V (the cell's comment: 6 to 7 mV)
  parameter real vw = 1e-3 from (0:inf);       // not fitted: width of the smooth decision, V
  parameter real th = 0.5e-9 from (0:inf);     // not fitted: decision state's time constant
  // one-shot: width and supply (not fitted)
  parameter real tw = 7.5e-9 from (0:inf);     // not fitted: fire width
  parameter real tr = 0.3e-9 from (0:inf);     // not fitted: charge time of the timing state
  parameter real vdd = 3.3 from (0:inf);       // the corner's supply
  parameter real rhit = 100 from (0:inf);      // not fitted: output resistance at hit

  real iin, vs, vb, g, fire, hold, x;

  analog begin
    // preamp: virtual ground at in, transimpedance rt with two poles
    iin = V(in, gnd) / rin;
    I(in, gnd) <+ iin;
    I(p1, gnd) <+ V(p1, gnd) - rt * iin;
    I(p1, gnd) <+ ddt(tp1 * V(p1, gnd));
    I(p2, gnd) <+ V(p2, gnd) - V(p1, gnd);
    I(p2, gnd) <+ ddt(tp2 * V(p2, gnd));
    // diffstage and two shaper pairs: one integration each, gain gsh over the chain
    I(d1, gnd) <+ V(d1, gnd) - gsh * V(p2, gnd);
    I(d1, gnd) <+ ddt(ti * V(d1, gnd));
    // pole-zero ladder: each pair is (1 + s tz) / (1 + s tq)
    I(z1, gnd) <+ V(z1, gnd) - V(d1, gnd);
    I(z1, gnd) <+ ddt(tq1 * V(z1, gnd));
    I(z2, gnd) <+ V(z2, gnd) - (V(z1, gnd) + tz1 * ddt(V(z1, gnd)));
    I(z2, gnd) <+ ddt(tq2 * V(z2, gnd));
    I(z3, gnd) <+ V(z3, gnd) - (V(z2, gnd) + tz2 * ddt(V(z2, gnd)));
    I(z3, gnd) <+ ddt(tq3 * V(z3, gnd));
    I(d2, gnd) <+ V(d2, gnd) - (V(z3, gnd) + tz3 * ddt(V(z3, gnd)));
    I(d2, gnd) <+ ddt(ti * V(d2, gnd));
    // the last pair limits at vlim differential
    I(d3, gnd) <+ V(d3, gnd) - vlim * tanh(V(d2, gnd) / vlim);
    I(d3, gnd) <+ ddt(ti * V(d3, gnd));
    // bridge: coupler cc from the shaper's output to bc, conductance g(V(bc)) across the outputs;
    // g is g0 at baseline, falls to rlo*g0 in the signal's polarity and rises to rhi*g0 on reversal
    vs = V(d3, gnd);
    vb = V(bc, gnd);
    g = g0 * (rlo + (rhi - rlo) / (1 + (rhi - 1) / (1 - rlo) * limexp(vb / vsg)));
    I(bc, gnd) <+ ddt(cc * (vb - vs));
    I(bc, gnd) <+ g * vb;
    I(bc, gnd) <+ ddt(cl * vb);
    // comparator input: its 2 ns RC integration, seen at cmp through rout
    I(ci, gnd) <+ V(ci, gnd) - vb;
    I(ci, gnd) <+ ddt(tc * V(ci, gnd));
    I(cmp, gnd) <+ (V(cmp, gnd) - vb) / rout;
    // comparator: a smooth decision with positive feedback of its own state (hysteresis vhy)
    x = (V(ci, gnd) - vth + vhy * (V(hy, gnd) - 0.5)) / vw;
    I(hy, gnd) <+ V(hy, gnd) - 0.5 * (1 + tanh(x));
    I(hy, gnd) <+ ddt(th * V(hy, gnd));
    fire = V(hy, gnd);
    // one-shot: a timing state charged fast while the comparator fires, decaying with tw;
    // the output is high while the state or the comparator is high (ORed, as the cell)
    I(os, gnd) <+ V(os, gnd) / tw - fire * (1 - V(os, gnd)) / tr;
    I(os, gnd) <+ ddt(V(os, gnd));
    hold = 0.5 * (1 + tanh((V(os, gnd) * exp(1) - 1) / 0.05));
    I(hit, gnd) <+ (V(hit, gnd) - vdd * (fire + hold - fire * hold)) / rhit;
  end
endmodule
