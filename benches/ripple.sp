* ripple: a 50 mVpp, 25 MHz square with 1 ns edges on the supply source (against bench ground) for
* 400 ns from 300 ns, then the same square on the ground source from 800 ns to 1200 ns; a 2 fC pulse
* at 100 ns gives the gain. For each square: the false hits and the peak disturbance at the
* comparator input over that gain, each from 20 ns after its start to its end, from the baseline of
* the 50 ns before it. One transient holds both squares, so both see one operating point and one
* mismatch draw. Each square runs from 0 to 50 mV (benches/stimulus.inc): squares about zero moved
* the operating point by 25 mV, and some mismatch samples then lost it (doc/failures.md).
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n ripvdd=50m tripple=300n nripvdd=10 ripvss=50m trippless=800n nripvss=10
xdut inp indp vdd vss irefp ithpp ithnp hitp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 50p 1210n 0 100p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata ripple.txt d v(hitp)
.endc
.end
