* model block bench (c): the comparator's trips and delays for the channel model's fit (model/fit.py fills the @...@)
.include @HEADER@
.include @NETLIST@
* ITH at its nominal value (benches/stimulus.inc's ith_nom)
.param ith=@ITH@ vcm=1.6
* supply through 1 Ohm each side
VSUP vddb 0 {vdd}
RVDD vddb vdd 1
RVSS vss 0 1
* bias stand-ins, own supply (as benches/blocks/comp.sp)
VBSUP vddbias 0 {vdd}
XSN vbn vbn vss vss sg13_hv_nmos w=2u l=2u      $ VBN: 10 uA diode
IBN 0 vbn 11u
RBN vbn 0 1meg
CBN vbn 0 1p
XSP vbp vbp vddbias vddbias sg13_hv_pmos w=8u l=2u   $ VBP: 10 uA diode
IBP vbp 0 11u
RBP vbp vddbias 1meg
CBP vbp vddbias 1p
* threshold current: into ITHP, out of ITHN, 1 MOhm || 1 pF each
ITP 0 ithp {ith}
RTP ithp 0 1meg
CTP ithp 0 1p
ITN ithn 0 {ith}
RTN ithn 0 1meg
CTN ithn 0 1p
* slow ramp, 8.3 mV/us: 10 -> 50 -> 10 mV across both trips (up about 24 to 37 mV and down about 7
* mV lower, ff_cold to ff_hot, with the threshold mirrors of review of the core, E1)
Vr vr 0 PWL(0 0 0.1u 0 0.2u 10m 5.0u 50m 9.8u 10m 9.9u 0)
* trip hold: tracks the pin difference on the up ramp until FIRE passes half supply
Btrk 0 trp I = (time < 5.0u && v(fire) < 0.5 * v(vdd)) ? 1m * (v(cmp_p) - v(cmp_n) - v(trp)) : 0
Ctrk trp 0 1p
Rtrk trp 0 1e12
* steps from 0 to the held trip +5 mV (10.0 us) and +100 mV (10.4 us), 0.2 ns edges, 200 ns each
Vs1 s1 0 PWL(0 0 10.0u 0 10.0002u 1 10.2u 1 10.2002u 0)
Vs2 s2 0 PWL(0 0 10.4u 0 10.4002u 1 10.6u 1 10.6002u 0)
Bd vd 0 V = v(vr) + v(s1) * (v(trp) + 5m) + v(s2) * (v(trp) + 100m)
* restorer stand-in: 1.6 V common mode, 500 Ohm a side
Bp inps 0 V = {vcm} + 0.5 * v(vd)
Bn inns 0 V = {vcm} - 0.5 * v(vd)
RSP inps cmp_p 500
RSN inns cmp_n 500
xcmp cmp_p cmp_n ithp ithn fire vbn vbp vdd vss comp
xos fire hit vdd vss oneshot
CL hit vss 100f                  $ HIT pin load
* wire loads, as cells/butrel.sp
cw7 cmp_p vss 20f
cw8 cmp_n vss 20f
cw9 fire vss 20f
.options method=gear reltol=1e-4
* max step 1 ns: at 2 ns gear can stop on the comparator's snap (benches/blocks/comp.sp)
.control
set wr_vecnames
set wr_singlescale
save cmp_p cmp_n fire vdd
tran 0.1n 10.8u 0 1n
let vb = v(cmp_p) - v(cmp_n)
wrdata @TABLE@ vb v(fire) v(vdd)
.endc
.end
