* stress: a 120 fC pulse at 400 ns and a 1.2 pC pulse at 1.4 us, in two transients: the first with
* the 50 mVpp supply square on, the second with the ground square (alterparam and reset: one
* mismatch draw, one operating point). Each square runs from 300 ns to the end, +-25 mV about its
* pin's nominal level after a centring step of -25 mV at 150 ns (benches/stimulus.inc), so the supply
* dips 25 mV under its nominal (2.975 V at the ss corners: review of the core, E5). Every npn13G2
* terminal is recorded (stress_vdd.raw, stress_vss.raw) and the post prints, for each square, the
* largest |VCE|, reverse VBE and forward VBC (before the 1.2 pC pulse), and their instance.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=120f t1=400n q2=1.2p t2=1.4u ripvdd=50m tripple=300n ripvss=0 trippless=300n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
tran 0.1n 2.4u 0 0.2n
linearize
write stress_vdd.raw
alterparam ripvdd=0
alterparam ripvss=50m
reset
tran 0.1n 2.4u 0 0.2n
linearize
write stress_vss.raw
.endc
.end
