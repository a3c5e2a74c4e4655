* qstress: the stress bench in charge mode (architecture, "Time-over-threshold mode": the VCE rule
* in charge mode). MODE rises at 100 ns (the charge-mode operating point fails at ss_cold); a 120 fC pulse at 2 us, once the stretcher's bias has
* settled, and a 1.2 pC pulse at 3 us, after the 120 fC run-down; two transients, the first with
* the 50 mVpp supply square on, the second with the ground square (alterparam and reset: one
* mismatch draw). Each square runs from 1.8 us to the end, +-25 mV about its pin's nominal level
* after a centring step of -25 mV at 1.65 us (benches/stimulus.inc). Every npn13G2 terminal is
* recorded (qstress_vdd.raw, qstress_vss.raw) at the simulator's own time points, and the post
* prints, for each square, the largest |VCE|, reverse VBE and forward VBC (before the 1.2 pC pulse).
* A copy of the stress bench rather than two more transients in it: the CPU is the same (a fresh
* ngspice start and its operating point took 1.98 s, a reset and its operating point 1.88 s, on the
* stress deck at tt), and a bench of its own runs beside the counting one.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=0 tmode1=100n q1=120f t1=2u q2=1.2p t2=3u t3=10u t4=11u t5=12u t6=13u t7=14u t8=15u t9=16u
.param t10=17u t11=18u t12=19u
.param ripvdd=50m tripple=1.8u ripvss=0 trippless=1.8u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.4 ns at most, as the qwidth bench's (0.5 ns stopped at ff_cold there); the squares'
* edges are breakpoints
.control
tran 0.1n 4.6u 0 0.4n
write qstress_vdd.raw
alterparam ripvdd=0
alterparam ripvss=50m
reset
tran 0.1n 4.6u 0 0.4n
write qstress_vss.raw
.endc
.end
