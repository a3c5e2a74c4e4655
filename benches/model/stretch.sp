* model block bench: the stretcher (stretch) for the channel model's charge-mode parameters (model/fit.py fills the @...@)
.include @HEADER@
.include @NETLIST@
* supply through 1 Ohm each side
VSUP vddb 0 {vdd}
RVDD vddb vdd 1
RVSS vss 0 1
* the channel's bias cell: IREF 20 uA through 1 MOhm || 1 pF (benches/stimulus.inc); the run-down
* comes from its units
IREF 0 iref 20u
RREF iref 0 1meg
CREF iref 0 1p
xbias iref vbn vbp vcp vcd vdd vss bias
* MODE high from the start through 1 kOhm, into the pin's own cell
VMODE modes 0 {vdd}
RMODE modes mode 1k
xmode mode modei modeb vdd vss modein
* preamp outputs' stand-in: PO's 1.6 V idle level (cells/dualpre.sp), 0.7 kOhm a side (1/gm of
* XMpf at 110 uA); the signal on POS only, POD the idle dummy's, as in the channel
.func tubei(q, t0) {q / (ln(7.5) + 1 - 5 * ln(1.2)) * (time > t0 && time < t0 + 200u ? min((time - t0) / 0.2n, 1) / (time - t0 + 1n) : 0)}
* tap pulses, 4, 20, 60, 120, 200 fC: the tube and its network (benches/stimulus.inc) into the
* preamp's 21 Ohm input, 6.4 kOhm and two 0.5 ns poles (the preamp bench at tt)
bst 0 tb i = tubei(4f, 4u) + tubei(20f, 5u) + tubei(60f, 6u) + tubei(120f, 7u) + tubei(200f, 8u)
ctb tb 0 10p
rtb tb ti 24
cti ti 0 12p
vti ti tix 0
rti tix 0 21
hst a 0 vti 6400
rsa a a1 1k
csa a1 0 0.5p
esa a2 0 a1 0 1
rsb a2 b 1k
csb b 0 0.5p
* and four flat ones: 4 mV for 400 ns ending 1 ns before the fire at 2 us (the couplers' undershoot
* into the gate), 10 mV from 150 ns before the fire at 2.5 us to 100 ns after it (the couplers'
* decay: the held level and the gate see 10 mV e^(-150 ns / thp)), 10 mV from 2 ns before the fire
* at 3 us to 100 ns after it (the gate), 10 mV for 40 ns ending 30 ns before the fire at 3.5 us
* (the idle leak)
VRL rl 0 pwl(0 0 1.599u 0 1.6u 4m 1.998u 4m 1.999u 0 2.349u 0 2.35u 10m 2.6u 10m 2.601u 0
+ 2.998u 0 2.999u 10m 3.1u 10m 3.101u 0 3.429u 0 3.43u 10m 3.47u 10m 3.471u 0)
* breakpoints at each tube pulse's start (a B source sets none)
vbrk brk 0 pwl(0 0 4u 0 4.0002u 1m 5u 1m 5.0002u 0 6u 0 6.0002u 1m 7u 1m 7.0002u 0 8u 0 8.0002u 1m)
rbrk brk 0 1meg
Btp tps vss v = 1.6 + v(b) + v(rl)
Btn tns vss v = 1.6
RTP tps tp 700
RTN tns tn 700
* comparator output stand-in: CMOS edges of 0.3 ns through 500 Ohm, 10 ns fires, 1 us apart after
* 1 us for the bias and the stretcher's ready (about 0.9 us): alone at 1 us, with the flat inputs
* at 2, 2.5, 3 and 3.5 us, and 8.8, 7.0, 6.2, 5.6, 5.4 ns after the tube pulses' starts (the
* channel's fire delays, 4 to 200 fC)
VDRV drv 0 pwl(0 0 1u 0 1.0003u {vdd} 1.01u {vdd} 1.0103u 0
+ 2u 0 2.0003u {vdd} 2.01u {vdd} 2.0103u 0
+ 2.5u 0 2.5003u {vdd} 2.51u {vdd} 2.5103u 0
+ 3u 0 3.0003u {vdd} 3.01u {vdd} 3.0103u 0
+ 3.5u 0 3.5003u {vdd} 3.51u {vdd} 3.5103u 0
+ 4.0088u 0 4.0091u {vdd} 4.0188u {vdd} 4.0191u 0
+ 5.007u 0 5.0073u {vdd} 5.017u {vdd} 5.0173u 0
+ 6.0062u 0 6.0065u {vdd} 6.0162u {vdd} 6.0165u 0
+ 7.0056u 0 7.0059u {vdd} 7.0156u {vdd} 7.0159u 0
+ 8.0054u 0 8.0057u {vdd} 8.0154u {vdd} 8.0157u 0)
RDRV drv fire 500
xos fire hos vdd vss oneshot
xst fire hos tp tn modei vbn vdd vss hit stretch
* HIT's loads: the pin's 100 fF and the level-down to the logic's 20 fF
CHIT hit vss 100f
VDDD vdddb 0 {vddd}
RVDDD vdddb vddd 1
xld hit hitd vddd vss leveldown
CHITD hitd vss 20f
* wire loads, as cells/butrel.sp
cw1 tp vss 20f
cw2 tn vss 20f
cw9 fire vss 20f
cw10 vbn vss 50f
cw11 vbp vdd 50f
cw12 vcd vss 50f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save tp tn fire hit vdd
tran 0.1n 8.9u 0 0.5n
let tap = v(tp) - v(tn)
wrdata @TABLE@ tap v(fire) v(hit) v(vdd)
.endc
.end
