* walk: fire times of 4, 20 and 120 fC pulses, each from its own start (stretch row)
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=4f t1=100n q2=20f t2=600n q3=120f t3=1100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.1 ns at most: walk_ns 3.393 against 3.384 with 50 ps steps, 127 s against 216 s
* (signoff sim walk, tt, on db3ccd1)
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 50p 1500n 0 0.1n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata walk.txt d v(hitp)
.endc
.end
