* overload: a 1.2 pC pulse, then a 4 fC pulse 300 ns after it, which must fire exactly once, and
* nothing else may fire: no fire before the 1.2 pC pulse, one fire for it, none after the 4 fC
* pulse's own (review of the first cut, C4). The record runs 1.9 us past the 4 fC pulse, so that a
* fire from the slow baseline after the overload (the shaper's 0.9 us couplings) is seen.
* measure/benches.py (overload) holds the same pulse times.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=1.2p t1=200n q2=4f t2=500n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.5 ns at most: the same fire counts and shift_mv 5.313 against 5.314 with 0.1 ns
* steps (signoff sim overload, tt, on db3ccd1), 75 s against 187 s in the last whole run
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 0.1n 2400n 0 0.5n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata overload.txt d v(hitp)
.endc
.end
