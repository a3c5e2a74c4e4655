* railfilt block bench: DC drop, corner frequency and attenuation of the supply square, each rail
* loaded by its preamp
* Run: python3 benches/blocks/run.py railfilt --corner CORNER. Both rails as in butrel.sp, each with
* its preamp of dualpre, which holds the rail's current bypass (an hv-PMOS source from VDD into the
* rail) and draws the rail's load; bias from IREF, the tube network on IN, 7 pF on IND, 0.3 pF on each
* level-shifted output, both loops closed. Prints the rail's drop and the resistor's current, the
* -3 dB corner and the attenuation at 25 MHz (a sine on the supply pin, to the rail), and the
* peak-to-peak of a 50 mVpp, 25 MHz square with 1 ns edges on the supply (after 300 ns), as a ratio.
.option method=gear reltol=1e-4
vsup vsp 0 dc {vdd} ac 1 pulse({vdd} {vdd+0.05} 300n 1n 1n 19n 40n)
rsup vsp VDD 1
vgnd vgp 0 0
rgnd vgp VSS 1
iref 0 IREF 20u
rref IREF 0 1meg
cref IREF 0 1p
xbias IREF VBN VBP VCP VCD VDD VSS bias
vmrs VDD VDDS 0
xrfs VDDS VRS VSS railfilt
xrfd VDD VRD VSS railfilt
xpre IN IND SOS SOD SOS SOD POS POD VRS VRD VBN VBP VCP VDD VSS dualpre
ctube TB VSS 10p
rtube TB IN 24
cin IN VSS 12p
cind IND VSS 7p
cpos POS VSS 0.3p
cpod POD VSS 0.3p
.control
op
ac dec 50 100k 1g
let h = db(v(VRS)/v(VDD))
meas ac f3db when h=-3
meas ac a25 find h at=25meg
let f3 = f3db/1e6
set r0 = "corner $&f3 MHz; 25 MHz sine $&a25 dB"
tran 20p 700n 0 50p
meas tran m_vdd find v(VDD) at=299n
meas tran m_vr find v(VRS) at=299n
meas tran m_ir find i(vmrs) at=299n
let drop = m_vdd-m_vr
let ir_ma = m_ir*1e3
meas tran vdd_pp pp v(VDD) from=350n to=700n
meas tran vr_pp pp v(VRS) from=350n to=700n
let sq = 20*log10(vr_pp/vdd_pp)
set r1 = "rail drop $&drop V, resistor current $&ir_ma mA; 25 MHz square $&vr_pp V pp of $&vdd_pp V pp ($&sq dB)"
echo
echo "==== railfilt block bench summary (signal preamp's rail VRS)"
echo "$r0"
echo "$r1"
.endc
.end
