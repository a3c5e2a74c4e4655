* offset: the DC trip point with no signal. The threshold current is swept slowly through zero, from
* +6 uA to -6 uA over 2 us and back (it is ITH itself here, pushed into ITHP and drawn out of ITHN),
* and the comparator's output (xdut.fire) marks the trips; the mean of the two trip currents, as a
* voltage at the comparator input, over the gain of the bench's own 2 fC pulse at 100 ns. One value
* a sample; the seed is signoff's.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n ith=0 isw=6u tsw0=300n tsw=2u
xdut inp indp vdd vss irefp ithpp ithnp hitp butrel
* HIT pin load
chit hitp vss 100f
bswp 0 ithpp i = isw * (time < tsw0 ? 1 : (time < tsw0 + tsw ? 1 - 2 * (time - tsw0) / tsw : -1 + 2 * (time - tsw0 - tsw) / tsw))
bswn ithnp 0 i = isw * (time < tsw0 ? 1 : (time < tsw0 + tsw ? 1 - 2 * (time - tsw0) / tsw : -1 + 2 * (time - tsw0 - tsw) / tsw))
.options method=gear reltol=1e-4
* steps of 2 ns at most on the 2 us sweeps: trip_fc -0.0350 and 0.1262 fC against -0.0352 and
* 0.1273 with 0.5 ns steps (samples 1 and 2 at tt), 41 s a sample (db3ccd1) against about 100 s in the last whole run
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp xdut.fire
tran 0.2n 4.3u 0 2n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
let fire = v(xdut.fire)
wrdata offset.txt d v(hitp) fire
.endc
.end
