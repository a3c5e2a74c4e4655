* noisetable: the noise bench (benches/noise.sp) with ngspice's noise summary by device, for the tables
* of doc/noise_table.md. Not a row bench: doc/noise_table.py runs it at one corner with the kit's
* corner models, the drawn core's extraction and the other cells of cells/ in front, and reads its
* five tables: the 2 fC pulse (gain at the comparator input and at its decision node), and at each
* of the two nodes the output noise spectrum and every noise source integrated over the band
* (ngspice's summary plot, one line a source). Same tube, pins, pulse, band and solver as the noise
* bench (ngspice's default solver: KLU breaks .noise); the decision node is noisehits' (the
* comparator's xcmp.bp - xcmp.bn, behind its input filter).
.include benches/stimulus.inc
.include benches/nodeset.inc
.param q1=2f t1=100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4 noopiter
.control
set wr_vecnames
set wr_singlescale
tran 20p 300n 0 50p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
let dd = v(xdut.xcmp.bp) - v(xdut.xcmp.bn)
wrdata noisetable_gain.txt d dd v(hitp)
* the last argument (1) asks for the summary of every noise source
noise v(xdut.cmp_p, xdut.cmp_n) itube dec 20 10k 5g 1
setplot noise2
print all > noisetable_totals.txt
setplot noise1
wrdata noisetable_spectrum.txt onoise_spectrum
noise v(xdut.xcmp.bp, xdut.xcmp.bn) itube dec 20 10k 5g 1
setplot noise4
print all > noisetable_totals_dec.txt
setplot noise3
wrdata noisetable_spectrum_dec.txt onoise_spectrum
.endc
.end
