* model block bench (b): the bridge's baseline conductance for the channel model's fit (model/fit.py
* fills the @...@). The blr alone, its inputs driven from a stand-in of the shaper's output followers
* (1.8 V common mode through 190 Ohm each, the followers' output resistance), its outputs loaded by
* 1 pF each (the comparator's input, as benches/blocks/blr.sp). The stand-in steps the input
* difference by +4 mV at 100 ns (0.2 ns edge): the outputs jump and decay with the couplers and the
* bridge's small-signal conductance at baseline. Bias stand-ins as benches/blocks/blr.sp.
.include @HEADER@
.include @NETLIST@
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VSSS vsss 0 0
RVSS vsss vss 1
* VBN: a diode-connected unit hv-NMOS fed 10 uA (Thevenin 11.05 V through 1 MOhm || 1 pF)
VBNS vbns 0 11.05
RBN vbns vbn 1MEG
CBN vbns vbn 1p
XBN vbn vbn vss vss sg13_hv_nmos w=2u l=2u
* VBP: a diode-connected unit hv-PMOS on VDD drawing 10 uA through 1 MOhm || 1 pF
VBPS vbps 0 {vdd-1.07-10}
RBP vbp vbps 1MEG
CBP vbp vbps 1p
XBP vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
* shaper stand-in: +-2 mV about 1.8 V, through 190 Ohm each
VSP sp vss pwl(0 1.8 100n 1.8 100.2n 1.802)
VSN sn vss pwl(0 1.8 100n 1.8 100.2n 1.798)
RSP sp inp 190
RSN sn inn 190
XBLR inp inn cmpp cmpn vbn vbp vdd vss blr
CLP cmpp vss 1p
CLN cmpn vss 1p
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save inp inn cmpp cmpn
tran 20p 200n 0 50p
let vin = v(inp) - v(inn)
let vout = v(cmpp) - v(cmpn)
wrdata @TABLE@ vin vout
.endc
.end
