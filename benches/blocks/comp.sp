comp block bench: trip points, hysteresis, delay, near-threshold fire, current, npn VCE
* The runner prepends the kit's corner models, .param vdd, .temp and every cells/*.sp.
* VDD and VSS through 1 Ohm; bias stand-ins (own bench supply so that I(VSUP) is the comparator's):
* VBN a diode-connected sg13_hv_nmos 2u/2u, VBP a diode-connected sg13_hv_pmos 8u/2u, each fed
* by a bench current source with 1 MOhm || 1 pF (11 uA: 10 uA in the diode, 1 uA in the 1 MOhm).
* Inputs: the bridge as 500 Ohm a side at 1.6 V common mode; differential = slow ramps (vr) plus
* 7 ns-peaking semi-Gaussian pulses (B-source, bench only). ITH: pushed into ITHP and drawn out
* of ITHN, 1 MOhm || 1 pF to bench ground each. OUT is loaded by the one-shot (HIT 100 fF).
.param vcm=1.6
VSUP vddb 0 {vdd}
RVDD vddb vdd 1
RVSS vss 0 1
VBSUP vddbias 0 {vdd}
* bias stand-ins
XSN vbn vbn vss vss sg13_hv_nmos w=2u l=2u
IBN 0 vbn 11u
RBN vbn 0 1meg
CBN vbn 0 1p
XSP vbp vbp vddbias vddbias sg13_hv_pmos w=8u l=2u
IBP vbp 0 11u
RBP vbp vddbias 1meg
CBP vbp vddbias 1p
* threshold current: 10 uA for the pulses and the first ramp, 5 uA for the second, 0 for the third
ITP 0 ithp PWL(0 10u 4.5u 10u 4.501u 5u 6.7u 5u 6.701u 0)
RTP ithp 0 1meg
CTP ithp 0 1p
ITN ithn 0 PWL(0 10u 4.5u 10u 4.501u 5u 6.7u 5u 6.701u 0)
RTN ithn 0 1meg
CTN ithn 0 1p
* slow differential ramps, 30 mV/us up and back across each trip pair: 20..50 mV (ITH 10 uA),
* 3..33 mV (5 uA), -15..+15 mV (0)
Vr vr 0 PWL(0 0 2.35u 0 2.4u 20m 3.4u 50m 4.4u 20m 4.45u 3m 4.6u 3m 5.6u 33m 6.6u 3m 6.65u -15m
+ 6.8u -15m 7.8u 15m 8.8u -15m)
* pulses (peak at t0 + 7 ns): +1 V, -1 V, 100 mV, then 42/43/44/46/50 mV near the pulse threshold
* at ITH = 10 uA (static rising trip 38.5 mV; the 2 ns input integration takes about 12% of a
* 7 ns pulse's peak). A window whose pulse does not fire reports a later pulse's time in
* fire_after_t0_*: read those with out*_ns.
.func sg(t0) {pow(max(time-t0,0)/7n,4)*exp(4-4*max(time-t0,0)/7n)}
Bpl vpl 0 V = 1.0*sg(1.0u) - 1.0*sg(1.3u) + 0.1*sg(1.6u) + 42m*sg(1.8u) + 43m*sg(1.9u)
+ + 44m*sg(2.0u) + 46m*sg(2.1u) + 50m*sg(2.2u)
Bp inps 0 V = {vcm} + 0.5*(v(vr) + v(vpl))
Bn inns 0 V = {vcm} - 0.5*(v(vr) + v(vpl))
RSP inps inp 500
RSN inns inn 500
Ediff vdiff 0 inp inn 1
XDUT inp inn ithp ithn out vbn vbp vdd vss comp
XOS out hit vdd vss oneshot
CL hit vss 100f
.option method=gear reltol=1e-4
* max step 1 ns: at 2 ns the comparator's regenerative snap on a slow ramp can stop gear
* with 'timestep too small' (seen at some seeds and corners)
.control
save v(vdiff) v(out) v(hit) i(VSUP) v(vddb) v(inps) v(inp) v(inns) v(inn) v(xdut.c1) v(xdut.e1) v(xdut.c2) v(xdut.e2) v(xdut.bp) v(xdut.bn) v(xdut.gq) v(xdut.t) v(xdut.o1) v(xdut.o2) v(xdut.y)
tran 0.1n 8.8u 0 1n
let h = v(vddb)[1]/2
* idle current, ITH = 10 uA, no signal
meas tran isup avg i(VSUP) from=0.5u to=0.95u
let idd_ua = -isup*1e6
let ibp = (v(inps)-v(inp))/500
let ibn = (v(inns)-v(inn))/500
meas tran ibias_p avg ibp from=0.5u to=0.95u
meas tran ibias_n avg ibn from=0.5u to=0.95u
let iin_p_ua = ibias_p*1e6
let iin_n_ua = ibias_n*1e6
print idd_ua iin_p_ua iin_n_ua
* trip points (differential at the pins when OUT crosses VDD/2), ITH = 10, 5, 0 uA
meas tran trip10_rise find v(vdiff) when v(out)=$&h rise=1 td=2.4u
meas tran trip10_fall find v(vdiff) when v(out)=$&h fall=1 td=3.4u
meas tran trip5_rise find v(vdiff) when v(out)=$&h rise=1 td=4.6u
meas tran trip5_fall find v(vdiff) when v(out)=$&h fall=1 td=5.6u
meas tran trip0_rise find v(vdiff) when v(out)=$&h rise=1 td=6.8u
meas tran trip0_fall find v(vdiff) when v(out)=$&h fall=1 td=7.8u
let trip10_mv = 500*(trip10_rise+trip10_fall)
let trip5_mv = 500*(trip5_rise+trip5_fall)
let trip0_mv = 500*(trip0_rise+trip0_fall)
let hyst10_mv = 1000*(trip10_rise-trip10_fall)
let hyst5_mv = 1000*(trip5_rise-trip5_fall)
let hyst0_mv = 1000*(trip0_rise-trip0_fall)
let mv_per_ua = (trip10_mv-trip0_mv)/10
let offset_mv = trip0_mv
print trip10_mv trip5_mv trip0_mv hyst10_mv hyst5_mv hyst0_mv mv_per_ua offset_mv
let tr10 = trip10_rise
* delay: from the pin differential crossing the static rising trip to OUT at VDD/2
meas tran tin_100m when v(vdiff)=$&tr10 rise=1 td=1.59u
meas tran tout_100m when v(out)=$&h rise=1 td=1.59u
meas tran tin_1v when v(vdiff)=$&tr10 rise=1 td=0.99u
meas tran tout_1v when v(out)=$&h rise=1 td=0.99u
meas tran toff_1v when v(out)=$&h fall=1 td=0.99u
let delay_100m_ns = (tout_100m-tin_100m)*1e9
let delay_1v_ns = (tout_1v-tin_1v)*1e9
let out_1v_width_ns = (toff_1v-tout_1v)*1e9
meas tran tfireA when v(out)=$&h rise=1 td=2.0u
meas tran tfireB when v(out)=$&h rise=1 td=2.2u
let fire_after_t0_44m_ns = (tfireA-2.0u)*1e9
let fire_after_t0_50m_ns = (tfireB-2.2u)*1e9
let fire_after_t0_100m_ns = (tout_100m-1.6u)*1e9
let fire_after_t0_1v_ns = (tout_1v-1.0u)*1e9
print delay_100m_ns delay_1v_ns out_1v_width_ns fire_after_t0_44m_ns fire_after_t0_50m_ns fire_after_t0_100m_ns fire_after_t0_1v_ns
* near-threshold pulses: OUT and HIT high time (integral / VDD) in each 100 ns window
meas tran iout42 integ v(out) from=1.8u to=1.9u
meas tran iout43 integ v(out) from=1.9u to=2.0u
meas tran iout44 integ v(out) from=2.0u to=2.1u
meas tran iout46 integ v(out) from=2.1u to=2.2u
meas tran iout50 integ v(out) from=2.2u to=2.3u
meas tran ihit42 integ v(hit) from=1.8u to=1.9u
meas tran ihit43 integ v(hit) from=1.9u to=2.0u
meas tran ihit44 integ v(hit) from=2.0u to=2.1u
meas tran ihit46 integ v(hit) from=2.1u to=2.2u
meas tran ihit50 integ v(hit) from=2.2u to=2.3u
meas tran ineg integ v(out) from=1.3u to=1.4u
let s = 1e9/(2*h)
let out42_ns = iout42*s
let out43_ns = iout43*s
let out44_ns = iout44*s
let out46_ns = iout46*s
let out50_ns = iout50*s
let hit42_ns = ihit42*s
let hit43_ns = ihit43*s
let hit44_ns = ihit44*s
let hit46_ns = ihit46*s
let hit50_ns = ihit50*s
let out_neg1v_ns = ineg*s
print out42_ns out43_ns out44_ns out46_ns out50_ns hit42_ns hit43_ns hit44_ns hit46_ns hit50_ns out_neg1v_ns
* npn stress over the whole run (+-1 V pulses included): largest VCE and reverse VBE
let vce_q1 = v(xdut.c1)-v(xdut.e1)
let vce_q2 = v(xdut.c2)-v(xdut.e2)
let vce_qdx = v(xdut.gq)-v(xdut.t)
let vbr_q1 = v(xdut.e1)-v(xdut.bp)
let vbr_q2 = v(xdut.e2)-v(xdut.bn)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q1_min min vce_q1
meas tran vce_q2_min min vce_q2
meas tran vce_qdx_max max vce_qdx
meas tran vbe_rev_q1_max max vbr_q1
meas tran vbe_rev_q2_max max vbr_q2
let vcb1 = v(xdut.c1)-v(xdut.bp)
* forward base-collector voltage over the whole run (the +-1 V pulses are twice what the shaper lets
* through, so this reads above the channel's stress bench)
let vbcf1 = v(xdut.bp)-v(xdut.c1)
let vbcf2 = v(xdut.bn)-v(xdut.c2)
meas tran vbc_fwd_q1_max max vbcf1
meas tran vbc_fwd_q2_max max vbcf2
meas tran vcb_q1_idle avg vcb1 from=0.5u to=0.95u
meas tran vce_q1_idle avg vce_q1 from=0.5u to=0.95u
meas tran vo1_idle avg v(xdut.o1) from=0.5u to=0.95u
meas tran vt_idle avg v(xdut.t) from=0.5u to=0.95u
.endc
.end
