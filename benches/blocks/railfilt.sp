* railfilt block bench: DC drop, corner frequency and attenuation of the supply square
* Run: python3 benches/blocks/run.py railfilt --corner CORNER. The load is a 1.6 mA sink (a
* preamp's rail current at tt; its PMOS source and cascoded npn look like a current sink).
* Prints the rail drop, the -3 dB corner, the attenuation at 25 MHz (sine) and the peak-to-peak
* of a 50 mVpp, 25 MHz square with 1 ns edges on the supply (after 300 ns), as a ratio.
.option method=gear reltol=1e-4
vsup vsp 0 dc {vdd} ac 1 pulse({vdd-0.025} {vdd+0.025} 300n 1n 1n 19n 40n)
rsup vsp VDD 1
vgnd vgp 0 0
rgnd vgp VSS 1
xrf VDD VR VSS railfilt
iload VR VSS 1.6m
.control
ac dec 50 100k 1g
let h = db(v(VR)/v(VDD))
meas ac f3db when h=-3
meas ac a25 find h at=25meg
let f3 = f3db/1e6
set r0 = "corner $&f3 MHz; 25 MHz sine $&a25 dB"
tran 20p 700n 0 50p
meas tran m_vdd find v(VDD) at=299n
meas tran m_vr find v(VR) at=299n
let drop = m_vdd-m_vr
meas tran vdd_pp pp v(VDD) from=350n to=700n
meas tran vr_pp pp v(VR) from=350n to=700n
let sq = 20*log10(vr_pp/vdd_pp)
set r1 = "rail drop $&drop V at 1.6 mA; 25 MHz square $&vr_pp V pp of $&vdd_pp V pp ($&sq dB)"
echo
echo "==== railfilt block bench summary"
echo "$r0"
echo "$r1"
.endc
.end
