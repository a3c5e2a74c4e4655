// butrel_ch: the Butrel channel from IN to HIT as continuous-time equations (OpenVAF, no events).
// Ports: in (the preamp's virtual ground; the tube current enters here and returns to gnd),
// cmp (V(cmp,gnd) = cmp_p - cmp_n, baseline 0 V), hit (the one-shot output), gnd.
// Defaults are rough budget figures (the architecture's budgets, typical) until model/fit.py's tt
// fit replaces them; each comment names the block bench that is to measure the parameter.
`include "disciplines.vams"
`include "constants.vams"

module butrel_ch(in, cmp, hit, gnd);
  inout in, cmp, hit, gnd;
  electrical in, cmp, hit, gnd;
  electrical p1, p2, d1, d2, d3, z1, z2, z3, sh, bc, ci, hy, os;

  // preamp (dualpre bench): input resistance, transimpedance, its two poles
  parameter real rin = 50 from (0:inf);      // dualpre bench: input impedance at the virtual ground
  parameter real rt = 2.0e3 from (0:inf);    // dualpre bench: transimpedance (Rf), V/A
  parameter real tp1 = 1.0e-9 from (0:inf);  // dualpre bench: first pole of the tube response
  parameter real tp2 = 0.5e-9 from (0:inf);  // dualpre bench: second pole
  // diffstage and shaper (diffstage and shaper benches): mid-band gain, three integrations
  parameter real gsh = 85 from (0:inf);      // diffstage+shaper bench: mid-band differential gain
  parameter real ti = 1.5e-9 from (0:inf);   // diffstage+shaper bench: each stage's integration
  parameter real vlim = 1.0 from (0:inf);    // shaper bench: the last pair's differential limit, V
  // pole-zero ladder (shaper bench): three zero/pole pairs
  parameter real tz1 = 30e-9 from (0:inf);   // shaper bench: ladder zero 1
  parameter real tq1 = 20e-9 from (0:inf);   // shaper bench: ladder pole 1
  parameter real tz2 = 300e-9 from (0:inf);  // shaper bench: ladder zero 2
  parameter real tq2 = 200e-9 from (0:inf);  // shaper bench: ladder pole 2
  parameter real tz3 = 3e-6 from (0:inf);    // shaper bench: ladder zero 3
  parameter real tq3 = 2e-6 from (0:inf);    // shaper bench: ladder pole 3
  // bridge (blr bench): couplers and the steered conductance across their outputs
  parameter real cc = 4e-12 from (0:inf);    // blr bench: the two 8 pF couplers in series
  parameter real g0 = 1.0e-3 from (0:inf);   // blr bench: baseline conductance across the outputs
  parameter real rlo = 0.4 from (0:1);       // blr bench: least conductance over baseline, signal's polarity
  parameter real rhi = 3.0 from (1:inf);     // blr bench: largest conductance over baseline, on reversal
  parameter real vsg = 0.05 from (0:inf);    // blr bench: output swing that steers the bridge, V
  parameter real cl = 1e-12 from (0:inf);    // comp bench: differential load of the comparator input
  parameter real rout = 10 from (0:inf);     // output resistance at cmp
  // comparator (comp bench): 2 ns integration, trip, hysteresis, smoothness
  parameter real tc = 2e-9 from (0:inf);     // comp bench: input RC integration
  parameter real vth = 40e-3;                // comp bench: trip at the nominal ITH (8.2 uA), V
  parameter real vhy = 5e-3 from [0:inf);    // comp bench: hysteresis, V
  parameter real vw = 1e-3 from (0:inf);     // comp bench: width of the smooth decision, V
  parameter real th = 0.5e-9 from (0:inf);   // comp bench: decision state's time constant
  // one-shot (oneshot bench): width and supply
  parameter real tw = 7.5e-9 from (0:inf);   // oneshot bench: fire width
  parameter real tr = 0.3e-9 from (0:inf);   // oneshot bench: charge time of the timing state
  parameter real vdd = 3.3 from (0:inf);     // the corner's supply
  parameter real rhit = 100 from (0:inf);    // oneshot bench: output resistance at hit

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
