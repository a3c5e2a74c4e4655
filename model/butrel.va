// butrel_ch: the Butrel channel from IN to HIT as continuous-time equations (OpenVAF, no events).
`include "disciplines.vams"
`include "constants.vams"

module butrel_ch(in, cmp, hit, mode, gnd);
  inout in, cmp, hit, mode, gnd;
  electrical in, cmp, hit, mode, gnd;
  electrical p1, p2, p3, h1, h2, h3, d1, z1, z2, a1, a2, l3, s4, bc, ci, hy, eg, vc, sc, sb, sa, sq;

  // Defaults: model/fit.py at tt (signoff sim signoff/butrel.toml model --corner tt on the extracted
  // core, 2026-12-22, its params.json); each names the block bench of benches/model/ that measures it.
  // preamp (preamp.sp, 2 fC through the tube network, loaded by diffstage)
  parameter real rin = 20.56 from (0:inf);       // input resistance at the virtual ground
  parameter real rt = 6414 from (0:inf);         // transimpedance to pos - pod, V/A
  parameter real tp1 = 5.111e-10 from (0:inf);   // first pole
  parameter real tp2 = 4.994e-10 from (0:inf);   // second pole
  parameter real tpz = 8.457e-09 from (0:inf);   // pole-zero pair: zero
  parameter real tpp = 7.919e-09 from (0:inf);   // and pole
  // diffstage and shaper (shaper.sp: ac run from the preamp's output, loaded by blr and comp)
  parameter real gsh = 20.87 from (0:inf);       // mid-band gain, from the 2 fC pulse
  parameter real ti = 1.065e-09 from (0:inf);    // diffstage's and each pair's integration
  parameter real tf = 1.137e-09 from (0:inf);    // the followers' pole
  parameter real tq1 = 4.188e-09 from (0:inf);   // ladder pole 1
  parameter real tz1 = 6.073e-09 from (0:inf);   // ladder zero 1
  parameter real tq2 = 3.168e-08 from (0:inf);   // ladder pole 2
  parameter real tz2 = 5.096e-08 from (0:inf);   // ladder zero 2
  parameter real thp1 = 6.193e-07 from (0:inf);  // couplings: the ladder's DC block
  parameter real thp2 = 2.723e-07 from (0:inf);  // and the pairs' AC couplings
  parameter real thp3 = 1.218e-06 from (0:inf);
  parameter real vlim = 0.7898 from (0:inf);     // last pair's limit, V (20 and 120 fC pulses)
  parameter real nl = 31.55 from [1:inf);        // its knee's sharpness
  // bridge (blr.sp: step and pulses of both signs, loaded by comp)
  parameter real cc = 4e-12 from (0:inf);        // the two 8 pF couplers in series (cells/blr.sp)
  parameter real g0 = 0.0007203 from (0:inf);    // baseline conductance across the outputs
  parameter real cl = 3.261e-13 from (0:inf);    // load beside the couplers (comp's input)
  parameter real rlo = 0.1885 from (0:1);        // least conductance over g0, signal's polarity
  parameter real rhi = 1.196 from (1:inf);       // largest over g0, on reversal
  parameter real vsg = 0.02266 from (0:inf);     // output swing that steers the bridge, V
  parameter real rout = 10 from (0:inf);         // interface: output resistance at cmp
  // comparator (comp.sp at the nominal ITH, loaded by the one-shot; model/fit_comp.py)
  parameter real tc = 2.016e-09 from (0:inf);    // input RC integration
  parameter real vth = 0.02878;                  // midpoint of the trips, V (up 31.9, down 25.7 mV at tt)
  parameter real vhy = 0.009773 from [0:inf);    // hysteresis: the trips sit at vth +-0.30 vhy with vw = vhy/10
  parameter real vw = 0.0009773 from (0:inf);    // width of the smooth decision: vhy/10, not measured
  parameter real th = 3.905e-09 from (0:inf);    // decision state's time constant (delays at +5, +100 mV)
  // one-shot (oneshot.sp, driven as the comparator drives it; model/fit_comp.py)
  parameter real tw = 8.05e-09 from (0:inf);     // width: HIT for a 2 ns fire, through the replica
  parameter real td = 6.113e-10 from (0:inf);    // edge memory: the cell's three-inverter delay
  parameter real tr = 1e-10 from (0:inf);        // timing capacitor's reset: fixed (200 Ohm switch on 0.42 pF)
  parameter real vdd = 3.3 from (0:inf);         // the corner's supply
  parameter real rhit = 100 from (0:inf);        // interface: output resistance at hit
  // stretcher (stretch.sp: the tap from a stand-in of the preamp's outputs, a real-edged fire, HIT
  // loaded by its pin and the level-down; model/fit_stretch.py); its state sq in seconds of run-down.
  // Defaults: model/fit.py at tt (signoff sim signoff/butrel.toml model --corner tt, uncommitted on
  // top of d0cdfed: the cell's couplers and the bench's two flat taps for thp and tl)
  parameter real kq = 248.5 from (0:inf);        // integration gain: run-down per volt-second of tap, 1/V
  parameter real thp = 1.247e-07 from (0:inf);   // couplers' high-pass from the tap
  parameter real tl = 2.76e-08 from (0:inf);     // leak at idle
  parameter real tg = 2.213e-08 from (0:inf);    // gate from the fire
  parameter real tped = 2.722e-08 from [0:inf);  // pedestal: run-down added over the gate
  parameter real ve = 1e-10 from (0:inf);        // run-down's end: smooth edge, fixed
  parameter real tb = 1e-10 from (0:inf);        // busy latch's time constant, fixed

  real iin, vs, vb, g, x, fire, p, u, xt, arm, m, busy, late, gate, run, idle, empty, bx, hs;

  analog begin
    // preamp: virtual ground at in, transimpedance rt, two poles, a pole-zero pair;
    // charge leaving in (the tube's electrons) raises the output
    iin = V(in, gnd) / rin;
    I(in, gnd) <+ iin;
    I(p1, gnd) <+ V(p1, gnd) + rt * iin;
    I(p1, gnd) <+ ddt(tp1 * V(p1, gnd));
    I(p2, gnd) <+ V(p2, gnd) - V(p1, gnd);
    I(p2, gnd) <+ ddt(tp2 * V(p2, gnd));
    I(p3, gnd) <+ V(p3, gnd) - (V(p2, gnd) + tpz * ddt(V(p2, gnd)));
    I(p3, gnd) <+ ddt(tpp * V(p3, gnd));
    // couplings: three high-passes, x less its lowpass
    I(h1, gnd) <+ V(h1, gnd) - gsh * V(p3, gnd);
    I(h1, gnd) <+ ddt(thp1 * V(h1, gnd));
    I(h2, gnd) <+ V(h2, gnd) - (gsh * V(p3, gnd) - V(h1, gnd));
    I(h2, gnd) <+ ddt(thp2 * V(h2, gnd));
    I(h3, gnd) <+ V(h3, gnd) - (gsh * V(p3, gnd) - V(h1, gnd) - V(h2, gnd));
    I(h3, gnd) <+ ddt(thp3 * V(h3, gnd));
    // diffstage's integration
    I(d1, gnd) <+ V(d1, gnd) - (gsh * V(p3, gnd) - V(h1, gnd) - V(h2, gnd) - V(h3, gnd));
    I(d1, gnd) <+ ddt(ti * V(d1, gnd));
    // pole-zero ladder: poles tq1, tq2, zeros tz1, tz2
    I(z1, gnd) <+ V(z1, gnd) - V(d1, gnd);
    I(z1, gnd) <+ ddt(tq1 * V(z1, gnd));
    I(z2, gnd) <+ V(z2, gnd) - (V(z1, gnd) + tz1 * ddt(V(z1, gnd)));
    I(z2, gnd) <+ ddt(tq2 * V(z2, gnd));
    // pairs 1 and 2: integrations (zero tz2 on the first)
    I(a1, gnd) <+ V(a1, gnd) - (V(z2, gnd) + tz2 * ddt(V(z2, gnd)));
    I(a1, gnd) <+ ddt(ti * V(a1, gnd));
    I(a2, gnd) <+ V(a2, gnd) - V(a1, gnd);
    I(a2, gnd) <+ ddt(ti * V(a2, gnd));
    // pair 3: the limit, then its integration; the followers' pole
    u = V(a2, gnd);
    I(l3, gnd) <+ V(l3, gnd) - u / pow(1 + pow(abs(u / vlim), nl), 1 / nl);
    I(l3, gnd) <+ ddt(ti * V(l3, gnd));
    I(s4, gnd) <+ V(s4, gnd) - V(l3, gnd);
    I(s4, gnd) <+ ddt(tf * V(s4, gnd));
    // bridge: couplers cc from the shaper to bc, conductance g(V(bc)) across the outputs:
    // g0 at baseline, rlo g0 in the signal's polarity, rhi g0 on reversal
    vs = V(s4, gnd);
    vb = V(bc, gnd);
    g = g0 * (rlo + (rhi - rlo) / (1 + (rhi - 1) / (1 - rlo) * limexp(vb / vsg)));
    I(bc, gnd) <+ ddt(cc * (vb - vs));
    I(bc, gnd) <+ g * vb;
    I(bc, gnd) <+ ddt(cl * vb);
    I(cmp, gnd) <+ (V(cmp, gnd) - vb) / rout;
    // comparator: input RC, a smooth decision with its own state fed back (hysteresis vhy)
    I(ci, gnd) <+ V(ci, gnd) - vb;
    I(ci, gnd) <+ ddt(tc * V(ci, gnd));
    x = (V(ci, gnd) - vth + vhy * (V(hy, gnd) - 0.5)) / vw;
    I(hy, gnd) <+ V(hy, gnd) - 0.5 * (1 + tanh(x));
    I(hy, gnd) <+ ddt(th * V(hy, gnd));
    // fire: the state through the output inverters' sharp edge
    fire = 0.5 * (1 + tanh((V(hy, gnd) - 0.5) / 0.05));
    // one-shot: the fire's rising edge (fire and not its delayed copy) empties the timing
    // capacitor, which recharges as rppd x cap_cmim; P is high while it is under half
    I(eg, gnd) <+ V(eg, gnd) - fire;
    I(eg, gnd) <+ ddt(td * V(eg, gnd));
    I(vc, gnd) <+ (V(vc, gnd) - 1) * ln(2) / tw
                  + fire * (1 - 0.5 * (1 + tanh((V(eg, gnd) - 0.5) / 0.05))) * V(vc, gnd) / tr;
    I(vc, gnd) <+ ddt(V(vc, gnd));
    p = 0.5 * (1 + tanh((0.5 - V(vc, gnd)) / 0.05));
    // stretcher, charge mode only: the couplers pass xt, the tap less its lowpass sc over thp; the
    // fire's edge arms the busy latch sb from idle; the gate timer sa ramps 0 to 1 over tg from the
    // arming; sq leaks to xt at idle, integrates it with the pedestal through the gate, then runs
    // down at 1 s/s (input open) until empty, which clears sb; counting mode holds sb clear and sq
    // empty
    I(sc, gnd) <+ V(sc, gnd) - V(p3, gnd);
    I(sc, gnd) <+ ddt(thp * V(sc, gnd));
    xt = V(p3, gnd) - V(sc, gnd);
    arm = fire * (1 - 0.5 * (1 + tanh((V(eg, gnd) - 0.5) / 0.05)));
    m = 0.5 * (1 + tanh((V(mode, gnd) / vdd - 0.5) / 0.05));
    busy = 0.5 * (1 + tanh((V(sb, gnd) - 0.5) / 0.05));
    late = 0.5 * (1 + tanh((V(sa, gnd) - 1) / 0.01));
    gate = busy * (1 - late);
    run = busy * late;
    idle = 1 - busy;
    empty = 0.5 * (1 - tanh((V(sq, gnd) - 3 * ve) / ve));
    bx = 8 * (V(sb, gnd) - 0.5) + 8 * (arm * m - (1 - m) - late * empty);
    I(sb, gnd) <+ V(sb, gnd) - 0.5 * (1 + tanh(bx));
    I(sb, gnd) <+ ddt(tb * V(sb, gnd));
    I(sa, gnd) <+ -busy * (1 - 0.5 * (1 + tanh((V(sa, gnd) - 2) / 0.01))) / tg + idle * V(sa, gnd) / tb;
    I(sa, gnd) <+ ddt(V(sa, gnd));
    I(sq, gnd) <+ -idle * (kq * xt - V(sq, gnd) / tl) - gate * (kq * xt + tped / tg)
                  + run * 0.5 * (1 + tanh((V(sq, gnd) - 2 * ve) / ve)) + (1 - m) * V(sq, gnd) / tb;
    I(sq, gnd) <+ ddt(V(sq, gnd));
    // HIT: the one-shot OR (busy AND charge mode)
    hs = fire + p - fire * p;
    I(hit, gnd) <+ (V(hit, gnd) - vdd * (hs + busy * m - hs * busy * m)) / rhit;
  end
endmodule
