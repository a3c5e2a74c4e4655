* model block bench: the preamp (dualpre) for the channel model's preamp parameters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/stimulus.inc
.param q1=@Q@f t1=100n
* dualpre with its rails and bias, loaded by diffstage (its next stage)
.subckt modelpre IN IND VDD VSS IREF
vmi IN inx dc 0
xbias   IREF vbn vbp vcp vcd VDD VSS bias
xptat   vbt VDD VSS ptat
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
xpre    inx IND sos sod sos sod pos pod vrs vrd vbn vbp vcp VDD VSS dualpre
xdiff   pos pod dp dn vbt vcd VDD VSS diffstage
* wire loads, estimated, as cells/butrel.sp
cw1 pos VSS 20f
cw2 pod VSS 20f
cw3 dp VSS 20f
cw4 dn VSS 20f
cw10 vbn VSS 50f
cw11 vbp VDD 50f
cw12 vcd VSS 50f
cw13 vbt VSS 50f
.ends modelpre
.include @ROOT@/benches/nodeset.inc
* not the whole channel: the few starting guesses (with the channel's levels the shaper's bench
* lost its operating point at ff_hot, CI on c47afa5)
.param opguess=0
xdut inp indp vdd vss irefp modelpre
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save inp v.xdut.vmi#branch xdut.pos xdut.pod
tran 20p 220n 0 50p
let iin = i(v.xdut.vmi)
let pre = v(xdut.pos) - v(xdut.pod)
wrdata @TABLE@ iin v(inp) pre
.endc
.end
