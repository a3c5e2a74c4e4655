* railfilt: one RC-filtered rail for one preamp (architecture "railfilt"; design review D3).
* Ports: VDD supply in, VR filtered rail out, VSS analog ground (the cap's return).
* R = 1 kOhm (rppd), C = 14 x 7.36 pF = 103 pF (cap_cmim, each instance under the kit's 8 pF PCell
* limit): corner 1/(2 pi R C) = 1.5 MHz at tt. The rail's current (about 2.8 mA at tt) comes mostly
* from the current bypass that dualpre holds beside each rail (an hv-PMOS source from VDD, about
* 2.5 mA); this resistor carries the rest and so sets the rail's DC level.
* Levels (benches/blocks/dualpre.sp, transient, tt / ss_cold / ff_hot): rail 2.99 / 2.72 / 3.27 V,
* 0.31 / 0.28 / 0.33 V under VDD, this resistor carrying 0.30 / 0.26 / 0.36 mA.
.subckt railfilt VDD VR VSS
* 1 kOhm at tt: 260 Ohm/sq x 15.2/4 sq plus two heads; 4 um wide for its 0.3 mA. The first cut's
* 199 Ohm carried all 2.39 mA and dropped 0.48 V at ss_cold (rail 2.52 V)
XR VDD VR VSS rppd w=4u l=15.2u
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
