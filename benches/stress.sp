* stress: 120 fC and 1.2 pC pulses with the 50 mVpp supply square on; every npn13G2 terminal is
* recorded (stress.raw) and the post prints the largest |VCE| and reverse VBE, and their instance
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=120f t1=400n q2=1.2p t2=1.4u ripvdd=50m tripple=300n
xdut inp indp vdd vss irefp ithpp ithnp hitp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
tran 0.1n 2.4u 0 0.2n
linearize
write stress.raw
.endc
.end
