* Butrel bench conventions (architecture, "Bench conventions"): the tube and its input network,
* the pins through their source impedances, and the loads. Every bench includes this file, sets
* the .params it changes, and instantiates xdut; benches share no results.
*
* Nodes: vsup0 is the bench supply before any ripple; vddb and vssb are the bench sides of the 1 Ohm
* pin resistors; bench ground is node 0. All input capacitors return to VSS (the chip's analog
* ground pin), not to bench ground.

* ---- what a bench may change ------------------------------------------------------------------
* Tube pulses: charge in the first 8 ns (C) and start times (s); q = 0 leaves a pulse out.
.param q1=0 t1=100n q2=0 t2=600n q3=0 t3=1.1u q4=0 t4=1.6u q5=0 t5=2.1u q6=0 t6=2.6u
.param q7=0 t7=3.1u q8=0 t8=3.6u q9=0 t9=4.1u q10=0 t10=4.6u q11=0 t11=5.1u q12=0 t12=5.6u
* Threshold current pushed into ITHP and drawn out of ITHN. ith_nom is the design's nominal value,
* the ITH for 2 fC at tt: 1.950 fC there by the threshold bench's charge bisection with the
* comparator's threshold mirrors (signoff sim threshold, every corner, extracted core, 6a7624f:
* 1.892 fC ff_cold to 2.243 fC ss_hot; README names the whole run). First found on the schematic by
* three bisections at tt: 9.4 uA gave 2.185 fC, 8.4 uA 2.038 fC.
.param ith_nom=8.2u
.param ith={ith_nom}
* Input capacitor from IN to VSS: with the tube's 10 pF, 22 pF in all (the datasheet's ENC curve sweeps it).
.param cinp=12p
* Supply ramp (startup bench): 0 for a supply that is up from the start.
.param tramp=0
* Starting guesses (benches/nodeset.inc): 1 takes the channel's levels; 0, for a bench whose circuit
* is not the channel as it stands (a loop opened for Tian's break), takes the few a supply ramp takes.
.param opguess=1
* Square wave on the supply pin and on the ground pin (ripple and stress benches): peak-to-peak
* amplitudes, their starts and how many periods each runs; 25 MHz with 1 ns edges. Each square is
* centred on its pin's nominal level by a step of minus half its amplitude, tcen before the square
* starts, over tcedge, and back up over tcedge once the square's last period ends (the starts must
* lie beyond tcen).
.param ripvdd=0 ripvss=0 tripple=300n trippless=300n nripvdd=100000 nripvss=100000
.param tcen=150n tcedge=20n

* ---- supply and ground pins ---------------------------------------------------------------------
vsup vsup0 0 dc {vdd} pwl(0 {tramp > 0 ? 0 : vdd} {tramp > 0 ? tramp : 1n} {vdd})
* Each square runs from 0 to its amplitude on a centring step (vcend, vcens) that is 0 at the
* start, so the operating point is the one every other bench finds (a square about zero from t = 0
* moved the start by 25 mV, and some mismatch samples then lost their operating point:
* doc/failures.md); the step then takes the pin down by half the amplitude, so the square swings
* about the nominal level and the supply dips under it (review of the core, E5).
* A square of zero amplitude starts at 1 s, after every bench: its edges would still set a time
* step breakpoint every 20 ns (the startup bench took 65294 steps for 110 us, 7 times as long).
vcend vcend vsup0 dc 0 pwl(0 0 {tripple - tcen} 0 {tripple - tcen + tcedge} {-ripvdd / 2}
+ {tripple + nripvdd * 40n} {-ripvdd / 2} {tripple + nripvdd * 40n + tcedge} 0)
vripd vddb vcend dc 0 pulse(0 {ripvdd} {ripvdd == 0 ? 1 : tripple} 1n 1n 19n 40n {nripvdd})
vcens vcens 0 dc 0 pwl(0 0 {trippless - tcen} 0 {trippless - tcen + tcedge} {-ripvss / 2}
+ {trippless + nripvss * 40n} {-ripvss / 2} {trippless + nripvss * 40n + tcedge} 0)
vrips vssb vcens dc 0 pulse(0 {ripvss} {ripvss == 0 ? 1 : trippless} 1n 1n 19n 40n {nripvss})
rvddpin vddb vdd 1
rvsspin vssb vss 1

* MODE: 0 counting, 1 charge, from mode at t = 0; each of tmode1 to tmode4 (in order, 2 ns edges)
* turns it over. 1 s: after every bench.
.param mode=0 tmode1=1 tmode2=2 tmode3=3 tmode4=4

* ---- the charge-mode pins ----------------------------------------------------------------------
* VDDD: the logic's supply, vddd from the corner, through 1 Ohm; it ramps with the supply.
vddds vdddb 0 dc {vddd} pwl(0 {tramp > 0 ? 0 : vddd} {tramp > 0 ? tramp : 1n} {vddd})
rvdddpin vdddb vdddp 1
* MODE: a 3.3 V CMOS driver through 1 kOhm. vmlev sets the level (0 or 1) with the edges' time
* step breakpoints; bmode scales it by the bench supply, so MODE high follows a supply ramp.
vmlev mlev 0 dc {mode} pwl(0 {mode} {tmode1} {mode} {tmode1 + 2n} {1 - mode} {tmode2} {1 - mode}
+ {tmode2 + 2n} {mode} {tmode3} {mode} {tmode3 + 2n} {1 - mode} {tmode4} {1 - mode} {tmode4 + 2n} {mode})
bmode modes 0 v = v(mlev) * max(0, v(vsup0))
rmode modes modep 1k
* HITD: the logic's input pin, 20 fF; 10 MOhm, a DC path where a bench holds no butrel (the model's
* block benches: ngspice found the node singular at ss_hot), 0.12 uA from the 1.2 V driver
chitd hitdp vss 20f
rhitd hitdp vss 10meg

* ---- reference and threshold currents -----------------------------------------------------------
* IREF: 20 uA into the pin from a source of 1 MOhm || 1 pF on bench ground; it rises with the bench
* supply during a ramp (full once the supply passes 90%) and is a constant 20 uA after.
biref 0 irefp i = 20u * min(1, max(0, v(vsup0)) / (0.9 * {vdd}))
riref irefp 0 1meg
ciref irefp 0 1p
* ITH: pushed into ITHP and drawn out of ITHN, each with 1 MOhm || 1 pF on bench ground; it follows
* the supply during a ramp as IREF does.
bithp 0 ithpp i = {ith} * min(1, max(0, v(vsup0)) / (0.9 * {vdd}))
rithp ithpp 0 1meg
cithp ithpp 0 1p
bithn ithnp 0 i = {ith} * min(1, max(0, v(vsup0)) / (0.9 * {vdd}))
rithn ithnp 0 1meg
cithn ithnp 0 1p

* ---- the tube on IN ---------------------------------------------------------------------------
* A current rising linearly over 0.2 ns, then A/(t - t0 + 1 ns) to t0 + 200 us, leaving IN through
* 24 Ohm with 10 pF across the tube; cinp (12 pF) from IN to VSS makes 22 pF in all. A is scaled so that the
* first 8 ns, the rise included, carry exactly Q (review of the first cut, C5): the ramp carries
* A (1 - 5 ln 1.2) and the rest A ln(9 ns / 1.2 ns), so A = Q / (ln 7.5 + 1 - 5 ln 1.2) = Q / 2.10329.
* With A = Q / ln 9 the first 8 ns carried 0.957 Q. tests/test_stimulus.py integrates it.
.func tubei(q, t0) {q / (ln(7.5) + 1 - 5 * ln(1.2)) * (time > t0 && time < t0 + 200u ? min((time - t0) / 0.2n, 1) / (time - t0 + 1n) : 0)}
btube tube vss i = tubei(q1, t1) + tubei(q2, t2) + tubei(q3, t3) + tubei(q4, t4) + tubei(q5, t5)
+ + tubei(q6, t6) + tubei(q7, t7) + tubei(q8, t8) + tubei(q9, t9) + tubei(q10, t10) + tubei(q11, t11)
+ + tubei(q12, t12)
* A B source sets no time step breakpoints: this source, loaded by 1 MOhm and read by nothing, puts
* one at each pulse's start, so the 0.2 ns rise is resolved (the start times must rise in order).
vbrk brk 0 pwl(0 0 {t1} 0 {t1+0.2n} 1m {t2} 0 {t2+0.2n} 1m {t3} 0 {t3+0.2n} 1m {t4} 0 {t4+0.2n} 1m
+ {t5} 0 {t5+0.2n} 1m {t6} 0 {t6+0.2n} 1m {t7} 0 {t7+0.2n} 1m {t8} 0 {t8+0.2n} 1m {t9} 0 {t9+0.2n} 1m
+ {t10} 0 {t10+0.2n} 1m {t11} 0 {t11+0.2n} 1m {t12} 0 {t12+0.2n} 1m)
rbrk brk 0 1meg
* Zero-valued source at the same place: the input that .noise refers to (a B source can't be one).
itube tube vss dc 0 ac 0
ctube tube vss 10p
rtube tube inp 24
cin inp vss {cinp}
* ---- the dummy input --------------------------------------------------------------------------
cind indp vss 7p
