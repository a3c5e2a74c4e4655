Butrel review bench: idle levels, gain by stage and the bridge's currents of the whole channel
* Run by doc/review_tables.py (python3 benches/blocks/run.py review --extracted --corner C) on the
* drawn core's extraction, as the rows run it; writes review.txt in its run folder. The extraction is
* flat: dualpre's and diffstage's inner nodes are Magic's labelled nets (xs_c, not xs.c), and the
* signal preamp's eight input npn13G2 are Magic's X663 to X670 (base IN; doc/review_tables.py
* stops if the extraction's differ). The whole channel with the bench conventions of
* benches/stimulus.inc: a 2 fC pulse at 100 ns (gain by stage: the charge at the threshold, design
* review D2 and D10) and a 120 fC pulse at 600 ns (the bridge's currents, D4). Idle levels (D1) are
* read from this transient at 90 ns, never from .op.
.include ../../../benches/stimulus.inc
.include ../../../benches/nodeset.inc
.param q1=2f t1=100n q2=120f t2=600n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
* bridge diodes: four separate npn13G2 each (cells/blr.sp); a diode's current is the sum of its
* instances' collector and base currents; the signal preamp's input npn13G2: XQa1 to XQb4 in
* cells/dualpre.sp, X663 to X670 in the extraction
save inp xdut.sos xdut.sod xdut.pos xdut.pod xdut.dp xdut.dn xdut.shp xdut.shn xdut.cmp_p xdut.cmp_n
+ xdut.xcmp.bp xdut.xcmp.bn xdut.vrs xdut.vrd xdut.xpre.xs_l xdut.xpre.xs_c xdut.xpre.xd_l xdut.xpre.xd_c
+ xdut.xdiff.e1 xdut.xdiff.e2 xdut.xdiff.c1 xdut.xdiff.c2 xdut.vcp xdut.vcd xdut.vbn vdd vss hitp
+ @q.xdut.xpre.x663.qnpn13g2[ic] @q.xdut.xpre.x664.qnpn13g2[ic] @q.xdut.xpre.x665.qnpn13g2[ic] @q.xdut.xpre.x666.qnpn13g2[ic]
+ @q.xdut.xpre.x667.qnpn13g2[ic] @q.xdut.xpre.x668.qnpn13g2[ic] @q.xdut.xpre.x669.qnpn13g2[ic] @q.xdut.xpre.x670.qnpn13g2[ic]
+ @q.xdut.xblr.xd1a.qnpn13g2[ic] @q.xdut.xblr.xd1b.qnpn13g2[ic] @q.xdut.xblr.xd1c.qnpn13g2[ic] @q.xdut.xblr.xd1d.qnpn13g2[ic]
+ @q.xdut.xblr.xd1a.qnpn13g2[ib] @q.xdut.xblr.xd1b.qnpn13g2[ib] @q.xdut.xblr.xd1c.qnpn13g2[ib] @q.xdut.xblr.xd1d.qnpn13g2[ib]
+ @q.xdut.xblr.xd2a.qnpn13g2[ic] @q.xdut.xblr.xd2b.qnpn13g2[ic] @q.xdut.xblr.xd2c.qnpn13g2[ic] @q.xdut.xblr.xd2d.qnpn13g2[ic]
+ @q.xdut.xblr.xd2a.qnpn13g2[ib] @q.xdut.xblr.xd2b.qnpn13g2[ib] @q.xdut.xblr.xd2c.qnpn13g2[ib] @q.xdut.xblr.xd2d.qnpn13g2[ib]
+ @q.xdut.xblr.xd3a.qnpn13g2[ic] @q.xdut.xblr.xd3b.qnpn13g2[ic] @q.xdut.xblr.xd3c.qnpn13g2[ic] @q.xdut.xblr.xd3d.qnpn13g2[ic]
+ @q.xdut.xblr.xd3a.qnpn13g2[ib] @q.xdut.xblr.xd3b.qnpn13g2[ib] @q.xdut.xblr.xd3c.qnpn13g2[ib] @q.xdut.xblr.xd3d.qnpn13g2[ib]
+ @q.xdut.xblr.xd4a.qnpn13g2[ic] @q.xdut.xblr.xd4b.qnpn13g2[ic] @q.xdut.xblr.xd4c.qnpn13g2[ic] @q.xdut.xblr.xd4d.qnpn13g2[ic]
+ @q.xdut.xblr.xd4a.qnpn13g2[ib] @q.xdut.xblr.xd4b.qnpn13g2[ib] @q.xdut.xblr.xd4c.qnpn13g2[ib] @q.xdut.xblr.xd4d.qnpn13g2[ib]
tran 50p 1000n 0 100p
let ic_in_s = @q.xdut.xpre.x663.qnpn13g2[ic] + @q.xdut.xpre.x664.qnpn13g2[ic] + @q.xdut.xpre.x665.qnpn13g2[ic] + @q.xdut.xpre.x666.qnpn13g2[ic] + @q.xdut.xpre.x667.qnpn13g2[ic] + @q.xdut.xpre.x668.qnpn13g2[ic] + @q.xdut.xpre.x669.qnpn13g2[ic] + @q.xdut.xpre.x670.qnpn13g2[ic]
let id1 = @q.xdut.xblr.xd1a.qnpn13g2[ic] + @q.xdut.xblr.xd1b.qnpn13g2[ic] + @q.xdut.xblr.xd1c.qnpn13g2[ic] + @q.xdut.xblr.xd1d.qnpn13g2[ic] + @q.xdut.xblr.xd1a.qnpn13g2[ib] + @q.xdut.xblr.xd1b.qnpn13g2[ib] + @q.xdut.xblr.xd1c.qnpn13g2[ib] + @q.xdut.xblr.xd1d.qnpn13g2[ib]
let id2 = @q.xdut.xblr.xd2a.qnpn13g2[ic] + @q.xdut.xblr.xd2b.qnpn13g2[ic] + @q.xdut.xblr.xd2c.qnpn13g2[ic] + @q.xdut.xblr.xd2d.qnpn13g2[ic] + @q.xdut.xblr.xd2a.qnpn13g2[ib] + @q.xdut.xblr.xd2b.qnpn13g2[ib] + @q.xdut.xblr.xd2c.qnpn13g2[ib] + @q.xdut.xblr.xd2d.qnpn13g2[ib]
let id3 = @q.xdut.xblr.xd3a.qnpn13g2[ic] + @q.xdut.xblr.xd3b.qnpn13g2[ic] + @q.xdut.xblr.xd3c.qnpn13g2[ic] + @q.xdut.xblr.xd3d.qnpn13g2[ic] + @q.xdut.xblr.xd3a.qnpn13g2[ib] + @q.xdut.xblr.xd3b.qnpn13g2[ib] + @q.xdut.xblr.xd3c.qnpn13g2[ib] + @q.xdut.xblr.xd3d.qnpn13g2[ib]
let id4 = @q.xdut.xblr.xd4a.qnpn13g2[ic] + @q.xdut.xblr.xd4b.qnpn13g2[ic] + @q.xdut.xblr.xd4c.qnpn13g2[ic] + @q.xdut.xblr.xd4d.qnpn13g2[ic] + @q.xdut.xblr.xd4a.qnpn13g2[ib] + @q.xdut.xblr.xd4b.qnpn13g2[ib] + @q.xdut.xblr.xd4c.qnpn13g2[ib] + @q.xdut.xblr.xd4d.qnpn13g2[ib]
wrdata review.txt v(inp) v(xdut.sos) v(xdut.sod) v(xdut.pos) v(xdut.pod) v(xdut.dp) v(xdut.dn)
+ v(xdut.shp) v(xdut.shn) v(xdut.cmp_p) v(xdut.cmp_n) v(xdut.xcmp.bp) v(xdut.xcmp.bn) v(xdut.vrs) v(xdut.vrd)
+ v(xdut.xpre.xs_l) v(xdut.xpre.xs_c) v(xdut.xpre.xd_l) v(xdut.xpre.xd_c) v(xdut.xdiff.e1) v(xdut.xdiff.e2)
+ v(xdut.xdiff.c1) v(xdut.xdiff.c2) v(xdut.vcp) v(xdut.vcd) v(vdd) v(vss) v(hitp) ic_in_s id1 id2 id3 id4
.endc
.end
