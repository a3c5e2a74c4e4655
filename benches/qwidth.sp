* qwidth: charge mode, HIT width against charge. Pulses of 4, 10, 20, 50, 100, 200 fC 1.5 us apart,
* the first at 2 us, once the stretcher's bias has settled. MODE rises at 100 ns: the operating point
* is counting mode's, which every counting bench finds; with MODE high from t = 0 the channel's
* operating point failed at ss_cold and, after small changes to the cell, at tt (doc/failures.md).
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=0 tmode1=100n
.param q1=4f t1=2u q2=10f t2=3.5u q3=20f t3=5u q4=50f t4=6.5u q5=100f t5=8u q6=200f t6=9.5u
.param t7=11u t8=11.1u t9=11.2u t10=11.3u t11=11.4u t12=11.5u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* largest step 0.4 ns: at 0.5 ns ff_cold stopped at 5.05 us ("timestep too small" in the PTAT
* cell's npn13G2); tt, ss_cold, ss_hot and ff_hot were run at 0.5 ns. Widths are read where HIT
* crosses VDD/2, interpolated; a finer-step check of their accuracy (0.2 ns) has not been run yet.
.control
set wr_vecnames
set wr_singlescale
save hitp xdut.pos xdut.pod xdut.fire xdut.xstr.xc xdut.xstr.l
tran 0.1n 11u 0 0.4n
wrdata qwidth.txt v(hitp) v(xdut.pos) v(xdut.pod) v(xdut.fire) v(xdut.xstr.xc) v(xdut.xstr.l)
.endc
.end
