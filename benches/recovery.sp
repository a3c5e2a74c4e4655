* recovery: distance from baseline from 40 ns to 400 ns after a 120 fC pulse, and undershoot, each
* over the gain of the bench's own 2 fC pulse 500 ns before it
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n q2=120f t2=600n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 50p 1100n 0 100p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata recovery.txt d v(hitp)
.endc
.end
