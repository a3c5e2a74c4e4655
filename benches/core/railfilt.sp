* railfilt on its own: attenuation of the supply at 25 MHz, from the VDD pin to each filtered rail
* Both rails as in butrel.sp, each loaded by its preamp (dualpre with its bias, its input networks,
* both loops closed, the diffstage on POS and POD and the shaper after it). Prints att_db: the smaller
* of the two rails' attenuations of a 25 MHz sine on the VDD pin, in dB (design review D3 plans 10 dB).
.include benches/stimulus.inc
.include cells/bias.sp
.include cells/shaper.sp
.include cells/ptat.sp
xbias irefp vbn vbp vcp vcd vdd vss bias
* diffstage and shaper biased from the PTAT line, as butrel.sp does
xptat vbt vdd vss ptat
xrfs vdd vrs vss railfilt
xrfd vdd vrd vss railfilt
xpre inp indp sos sod sos sod pos pod vrs vrd vbn vbp vcp vdd vss dualpre
xdiff pos pod dp dn vbt vcd vdd vss diffstage
xshp dp dn shp shn vbt vcd vdd vss shaper
.options method=gear reltol=1e-4
.control
alter vsup acmag=1
ac lin 3 20meg 30meg
let hs = db(v(vrs)/v(vdd))
let hd = db(v(vrd)/v(vdd))
meas ac hs25 find hs at=25meg
meas ac hd25 find hd at=25meg
let att_s = -hs25
let att_d = -hd25
let att_db = min(att_s, att_d)
print att_s att_d att_db
.endc
.end
