* ripple: a 50 mVpp, 25 MHz square with 1 ns edges on the supply source, then on the ground
* source (each against bench ground), from 300 ns, after a 2 fC pulse at 100 ns that gives the
* gain; false hits and the peak disturbance at the comparator input over that gain, each run
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n tripple=300n
xdut inp indp vdd vss irefp ithpp ithnp hitp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
alterparam ripvdd=50m
alterparam ripvss=0
reset
tran 50p 800n 0 100p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata ripple_vdd.txt d v(hitp)
alterparam ripvdd=0
alterparam ripvss=50m
reset
tran 50p 800n 0 100p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata ripple_vss.txt d v(hitp)
.endc
.end
