* model block bench (a): the linear path for the channel model's fit (model/fit.py fills the @...@).
* The leaf cells as cells/butrel.sp joins them, from the tube network of benches/stimulus.inc to the
* comparator's input: bias, ptat, the two rail filters, dualpre, diffstage, shaper and blr, the blr's
* outputs loaded by the comparator itself (its next stage); the comparator's output carries its wire
* load only (no one-shot). A 0 V source in series with IN reads the current into the preamp.
* Written: the current into IN and the voltage at IN, the preamp's output (pos - pod), the shaper's
* (shp - shn) and the comparator input (cmp_p - cmp_n), for one pulse of @Q@ fC at 100 ns.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/stimulus.inc
.param q1=@Q@f t1=100n
.subckt modelchain IN IND VDD VSS IREF ITHP ITHN FIRE
vmi IN inx dc 0
xbias   IREF vbn vbp vcp vcd VDD VSS bias
xptat   vbt VDD VSS ptat
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
xpre    inx IND sos sod sos sod pos pod vrs vrd vbn vbp vcp VDD VSS dualpre
xdiff   pos pod dp dn vbt vcd VDD VSS diffstage
xshp    dp dn shp shn vbt vcd VDD VSS shaper
xblr    shp shn cmp_p cmp_n vbn vbp VDD VSS blr
xcmp    cmp_p cmp_n ITHP ITHN FIRE vbn vbp VDD VSS comp
* wire loads, estimated, as cells/butrel.sp
cw1 pos VSS 20f
cw2 pod VSS 20f
cw3 dp VSS 20f
cw4 dn VSS 20f
cw5 shp VSS 20f
cw6 shn VSS 20f
cw7 cmp_p VSS 20f
cw8 cmp_n VSS 20f
cw9 FIRE VSS 20f
cw10 vbn VSS 50f
cw11 vbp VDD 50f
cw12 vcd VSS 50f
cw13 vbt VSS 50f
.ends modelchain
.include @ROOT@/benches/nodeset.inc
xdut inp indp vdd vss irefp ithpp ithnp firep modelchain
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save inp v.xdut.vmi#branch xdut.pos xdut.pod xdut.shp xdut.shn xdut.cmp_p xdut.cmp_n
tran 20p 300n 0 50p
let iin = i(v.xdut.vmi)
let pre = v(xdut.pos) - v(xdut.pod)
let shd = v(xdut.shp) - v(xdut.shn)
let cmpd = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata @TABLE@ iin v(inp) pre shd cmpd
.endc
.end
