* startup: the supply ramps from 0 to {vdd} in 100 us (IREF and ITH rise with it), then a 20 fC
* pulse at 110 us must fire exactly once; every npn13G2 terminal is recorded through the ramp
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param tramp=100u q1=20f t1=110u t2=111u t3=112u t4=113u t5=114u t6=115u t7=116u t8=117u t9=118u
.param t10=119u t11=120u t12=121u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 10 ns at most: at 20 ns the ramp stopped at ss_cold ("timestep too small" near VDD =
* 1.54 V, the comparator's first inverter turning; doc/failures.md)
.control
set wr_vecnames
set wr_singlescale
tran 10n 110.4u 0 10n
wrdata startup.txt v(hitp)
linearize
write startup.raw
.endc
.end
