* railfilt: one RC-filtered rail for one preamp (architecture "railfilt"; design review D3).
* Ports: VDD supply in, VR filtered rail out, VSS analog ground (the cap's return).
* R = 199 Ohm (rppd, 10 um wide for the 1.6 to 1.8 mA a preamp draws), C = 14 x 7.36 pF = 103 pF
* (cap_cmim, each instance under the kit's 8 pF PCell limit): corner 1/(2 pi R C) = 7.8 MHz at tt.
* Rail drop at tt is 0.32 V (1.59 mA); at ss_cold (3.0 V, rppd wcs) the preamp's current source
* still keeps 0.35 V above its saturation voltage (benches/blocks/dualpre.sp prints both).
.subckt railfilt VDD VR VSS
* 199 Ohm at tt: 260 Ohm/sq x 7.4/10.006 sq plus two 3.5 Ohm heads
XR VDD VR VSS rppd w=10u l=7.4u
* 14 x (70 um)^2 at 1.5 fF/um^2 + edge: 103 pF
XC1 VR VSS cap_cmim w=70u l=70u
XC2 VR VSS cap_cmim w=70u l=70u
XC3 VR VSS cap_cmim w=70u l=70u
XC4 VR VSS cap_cmim w=70u l=70u
XC5 VR VSS cap_cmim w=70u l=70u
XC6 VR VSS cap_cmim w=70u l=70u
XC7 VR VSS cap_cmim w=70u l=70u
XC8 VR VSS cap_cmim w=70u l=70u
XC9 VR VSS cap_cmim w=70u l=70u
XC10 VR VSS cap_cmim w=70u l=70u
XC11 VR VSS cap_cmim w=70u l=70u
XC12 VR VSS cap_cmim w=70u l=70u
XC13 VR VSS cap_cmim w=70u l=70u
XC14 VR VSS cap_cmim w=70u l=70u
.ends railfilt
