* model block bench: diffstage and shaper for the channel model's shaping parameters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/stimulus.inc
* the channel with a series source between dualpre's POS and diffstage: dualpre idle sets the
* levels and source impedance; blr and comp load the shaper
.subckt modelshp IN IND VDD VSS IREF ITHP ITHN FIRE DRV
xbias   IREF vbn vbp vcp vcd VDD VSS bias
xptat   vbt VDD VSS ptat
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
xpre    IN IND sos sod sos sod posd pod vrs vrd vbn vbp vcp VDD VSS dualpre
bser    px posd v = v(DRV)
vser    pos px dc 0 ac 1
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
.ends modelshp
* stand-in of the preamp's pulses: the tube's current, two 0.5 ns poles, 6.6 kOhm;
* 2 fC (threshold size), 20 fC, 120 fC (the last pair's limit)
.param t2=400n t3=700n
bst 0 st i = tubei(2f, 100n) + tubei(20f, 400n) + tubei(120f, 700n)
rst st 0 1
cst st 0 0.5n
est a 0 st 0 6600
rsa a b 1k
csa b 0 0.5p
.include @ROOT@/benches/nodeset.inc
* not the whole channel: the few starting guesses (with the channel's levels the shaper's bench
* lost its operating point at ff_hot, CI on c47afa5)
.param opguess=0
xdut inp indp vdd vss irefp ithpp ithnp firep b modelshp
.options method=gear reltol=1e-4
* 10 pA a junction at 1 V (gmin 1e-11): without it the operating point failed at ss_cold
* (doc/failures.md)
.options gmin=1e-11
.control
set wr_vecnames
set wr_singlescale
save xdut.pos xdut.pod xdut.shp xdut.shn
ac dec 20 100k 5g
let h = (v(xdut.shp) - v(xdut.shn)) / (v(xdut.pos) - v(xdut.pod))
wrdata @ACTABLE@ h
tran 20p 1000n 0 50p
let din = v(xdut.pos) - v(xdut.pod)
let shd = v(xdut.shp) - v(xdut.shn)
wrdata @TABLE@ din shd
.endc
.end
