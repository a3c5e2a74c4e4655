* noise: ENC at the comparator input, .noise with the restorer linearised at its baseline, over the
* gain per fC of the bench's own 2 fC pulse (design review D10). ngspice's default solver: KLU
* breaks .noise.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 20p 300n 0 50p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata noise_gain.txt d v(hitp)
noise v(xdut.cmp_p, xdut.cmp_n) itube dec 20 10k 5g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
