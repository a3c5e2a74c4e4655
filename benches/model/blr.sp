* model block bench: the restorer (blr) for the channel model's bridge parameters
.include @HEADER@
.include @NETLIST@
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VSSS vsss 0 0
RVSS vsss vss 1
* bias stand-ins: unit diodes fed 10 uA through 1 MOhm || 1 pF
VBNS vbns 0 11.05
RBN vbns vbn 1MEG
CBN vbns vbn 1p
XBN vbn vbn vss vss sg13_hv_nmos w=2u l=2u
VBPS vbps 0 {vdd-1.07-10}
RBP vbp vbps 1MEG
CBP vbp vbps 1p
XBP vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
* shaper stand-in: 1.8 V common mode, 190 Ohm a side (its followers)
* +4 mV step (baseline), then 7 ns semi-Gaussian pulses:
* +60 mV (2 fC), +550 mV (20 fC), -300 mV (reversal), +1 V (the last pair's limit)
.func sg(t0) {pow(max(time-t0,0)/7n,4)*exp(4-4*max(time-t0,0)/7n)}
VST st 0 pwl(0 0 100n 0 100.2n 4m)
Bsd sd 0 v = v(st) + 60m*sg(300n) + 550m*sg(550n) - 300m*sg(800n) + 1.0*sg(1050n)
Bsp sp vss v = 1.8 + 0.5*v(sd)
Bsn sn vss v = 1.8 - 0.5*v(sd)
RSP sp inp 190
RSN sn inn 190
XBLR inp inn cmpp cmpn vbn vbp vdd vss blr
* loaded by the comparator at the nominal ITH, and the one-shot behind it
ITP 0 ithp @ITH@
RTP ithp 0 1meg
CTP ithp 0 1p
ITN ithn 0 @ITH@
RTN ithn 0 1meg
CTN ithn 0 1p
XCMP cmpp cmpn ithp ithn fire vbn vbp vdd vss comp
XOS fire hit vdd vss oneshot
CHIT hit vss 100f
cw7 cmpp vss 20f
cw8 cmpn vss 20f
cw9 fire vss 20f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save inp inn cmpp cmpn
tran 20p 1300n 0 50p
let vin = v(inp) - v(inn)
let vout = v(cmpp) - v(cmpn)
wrdata @TABLE@ vin vout
.endc
.end
