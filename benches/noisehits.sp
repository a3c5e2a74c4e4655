* noisehits: how often noise alone crosses the threshold (review of the first cut, C1), by Rice's
* formula rate = f0 exp(-Vt^2 / 2 sigma^2), read at the comparator's decision node: behind its 2 ns
* input filter (xdut.xcmp.bp - xdut.xcmp.bn), where the noise that decides is (C7).
*   Vt: the static trip voltage at that node at the nominal ITH, from idle. A slow differential
*       current ramp (0 to 20 uA over 4 us, 100 times slower than the filter) is pushed into cmp_p
*       and drawn out of cmp_n from sources of 100 MOhm || 0.1 pF (a probe: small beside the
*       restorer's 8 pF couplers, and 16 nA of common mode at 1.6 V); the bridge
*       turns it into a slowly rising differential voltage, and the comparator's output
*       (xdut.fire) marks the trip. The node's level at the trip, less its idle level, is Vt.
*   sigma, f0: .noise at the same node, the restorer linearised at baseline; f0 is the spectrum's
*       rms frequency. The ramp source is zero at the operating point, so it does not enter.
* The bench's own 2 fC pulse at 100 ns gives the gain at the comparator input, printed beside.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n iramp=20u tr0=400n trmp=4u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
* the probe's ramp, into cmp_p and out of cmp_n, each from 100 MOhm || 0.1 pF to bench ground
irp 0 rmpp pwl(0 0 {tr0} 0 {tr0 + trmp} {iramp})
rrp rmpp 0 100meg
crp rmpp 0 0.1p
vrp rmpp xdut.cmp_p dc 0
irn rmpn 0 pwl(0 0 {tr0} 0 {tr0 + trmp} {iramp})
rrn rmpn 0 100meg
crn rmpn 0 0.1p
vrn xdut.cmp_n rmpn dc 0
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 0.2n 4.5u 0 0.5n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
let dd = v(xdut.xcmp.bp) - v(xdut.xcmp.bn)
let fire = v(xdut.fire)
wrdata noisehits_trip.txt d dd fire v(hitp)
noise v(xdut.xcmp.bp, xdut.xcmp.bn) itube dec 20 10k 5g
setplot noise1
wrdata noisehits_noise.txt onoise_spectrum
.endc
.end
