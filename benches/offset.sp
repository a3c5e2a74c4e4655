* offset: the DC trip point with no signal and no threshold current (ITH = 0). A slow differential
* probe current is pushed into cmp_p and drawn out of cmp_n from sources of 100 MOhm || 0.1 pF (as
* in the noisehits bench): 0 until 300 ns, down to -isw by 500 ns, up to +isw over 2 us and back to
* -isw over 2 us; the bridge turns it into a slow differential voltage d at the comparator input,
* and the comparator's output (xdut.fire) marks the trips. The mean of d at the fire and at the
* release, less d's idle level before the sweep, over the gain of the bench's own 2 fC pulse at
* 100 ns: the threshold's offset in charge. The trip is read as a voltage at the comparator input,
* not through the threshold current's scale, which the comparator's ITHP mirrors make one-sided
* (review of the core, E1). One value a sample; the seed is signoff's.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n ith=0 isw=10u tsw0=500n tsw=2u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
* the probe's triangle, into cmp_p and out of cmp_n, each from 100 MOhm || 0.1 pF to bench ground
irp 0 rmpp pwl(0 0 300n 0 {tsw0} {-isw} {tsw0 + tsw} {isw} {tsw0 + 2 * tsw} {-isw})
rrp rmpp 0 100meg
crp rmpp 0 0.1p
vrp rmpp xdut.cmp_p dc 0
irn rmpn 0 pwl(0 0 300n 0 {tsw0} {-isw} {tsw0 + tsw} {isw} {tsw0 + 2 * tsw} {-isw})
rrn rmpn 0 100meg
crn rmpn 0 0.1p
vrn xdut.cmp_n rmpn dc 0
.options method=gear reltol=1e-4
* 10 pA a junction at 1 V (gmin 1e-11): without it sample 22 stopped at the comparator's release
* ("timestep too small" in XQDX; doc/failures.md)
.options gmin=1e-11
* steps of 2 ns at most on the 2 us sweeps (the fire's edges set their own)
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp xdut.fire
tran 0.2n 4.5u 0 2n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
let fire = v(xdut.fire)
wrdata offset.txt d v(hitp) fire
.endc
.end
