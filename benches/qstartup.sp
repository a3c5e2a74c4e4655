* qstartup: the startup bench with MODE high (review of the charge-mode plan, T1): the supply ramps
* from 0 to {vdd} in 100 us with MODE following it (IREF and ITH rise with it), then a 20 fC pulse
* at 110 us must give exactly one HIT, of a legal width, and HIT must be low before it; every
* npn13G2 terminal is recorded through the ramp
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=1 tramp=100u q1=20f t1=110u t2=111u t3=112u t4=113u t5=114u t6=115u t7=116u t8=117u
.param t9=118u t10=119u t11=120u t12=121u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* 10 GOhm from every node to bench ground (0.3 nA at 3.3 V, under a thousandth of the least bias
* current): without it the ramp's transient stopped at tt (42 us, "timestep too small" as the
* comparator's first inverter turned at 1.39 V); trap or maxord=2 stopped there too, and trap with
* rshunt stopped at four corners (doc/failures.md)
.options rshunt=1e10
* steps of 20 ns at most: the ramp waits on nothing faster
.control
set wr_vecnames
set wr_singlescale
tran 10n 110.8u 0 20n
wrdata qstartup.txt v(hitp)
linearize
write qstartup.raw
.endc
.end
