* diffstage on its own: differential gain from the two preamp outputs to OUTP - OUTN
* The inputs come from preamp stand-ins at 1.6 V (their DC level) through 300 Ohm with 5 pF to VSS,
* the preamp's output impedance and wiring; the bias is the bias cell fed from IREF, with the PTAT
* line (ptat) for diffstage and shaper as in butrel.sp; the load is the next stage, the shaper with
* its restorer and 1 pF for each comparator input. Prints gain: the real
* part of (OUTP - OUTN) / (INP - INN) at 1 MHz, so a swapped output reads -6 (the design's gain is
* 2 RL / (RB + 2 re) = 6, cells/diffstage.sp).
.include cells/bias.sp
* supply and ground pins through 1 Ohm from bench sources; IREF 20 uA from 1 MOhm || 1 pF
vsup vsup0 0 {vdd}
rvddpin vsup0 vdd 1
rvsspin 0 vss 1
iref 0 irefp 20u
riref irefp 0 1meg
ciref irefp 0 1p
.include cells/shaper.sp
.include cells/ptat.sp
.include cells/blr.sp
xbias irefp vbn vbp vcp vcd vdd vss bias
* diffstage and shaper biased from the PTAT line, as butrel.sp does
xptat vbt vdd vss ptat
vpos ps vss dc 1.6 ac 0.5
rpos ps pos 300
cpos pos vss 5p
vpod pd vss dc 1.6 ac -0.5
rpod pd pod 300
cpod pod vss 5p
xdut pos pod dp dn vbt vcd vdd vss diffstage
xshp dp dn shp shn vbt vcd vdd vss shaper
xblr shp shn cmpp cmpn vbn vbp vdd vss blr
clp cmpp vss 1p
cln cmpn vss 1p
.options method=gear reltol=1e-4
.control
ac lin 1 1meg 1meg
let g = (v(dp) - v(dn)) / (v(pos) - v(pod))
let gain = real(g)
print gain
.endc
.end
