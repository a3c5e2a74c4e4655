* shaper: ion-tail cancellation and multipole shaping.
* Per leg: a passive pole-zero ladder (rppd || cap_cmim, twice, then a cap_cmim DC block and an rppd
* shunt to VREF) whose zeros sit at 0.8 x the two time constants fitted to the tube's A/(t + 1 ns)
* tail (6.52 ns and 62.1 ns instead of 8.13 ns and 77.8 ns: 20% under-compensated, so that the
* slow corners' +21% RC still leaves a small positive tail; at 10% the ss_hot undershoot was
* 4.2 fC), then three degenerated npn13G2 pairs (gain = 2 RL / (RB + 2 re),
* D5; 7 x 1.72 x 3.8) with hv-NMOS cascodes on VCD and keep-alive bleeds (D6), each with a 1.5 ns load
* integration, AC-coupled to each other, and hv-NMOS source followers that drive the restorer's
* 8 pF couplers from about 200 Ohm (the bridge is 1 kOhm at baseline).
* Three pairs, not two: the cancellation keeps about 45% of the pulse's first-8-ns area and the
* ladder's load on diffstage another 0.54, so diffstage and the pairs together need a gain near
* 275 (6 x 7 x 1.72 x 3.8: the gain of 6 sits in diffstage, ahead of the ladder's noise); two pairs under a
* 3.0 V supply would need re to be a third of their degeneration, and their gain would then drift
* with temperature (D5). Here re is 18% to 20% of each pair's degeneration.
* The last pair limits at 2 x 100 uA x 5 kOhm = 1.0 V differential (D7); antiparallel
* diode-connected hv-PMOS across the first two pairs' outputs keep the next pair's bases within
* about 0.38 V of VREF in overload, so no pair goes into deep saturation.
* The ladders' DC block lets both pairs sit at VREF = VCD - VGS (fixed from VSS, about 1.45 V),
* just above their cascoded collectors, whatever VDD does.
* Ports: INP/INN from diffstage (VDD - 0.63 V DC, differential signal), OUTP/OUTN at about 1.6 V
* (VDD - 0.55 V - VGS; blocked by the restorer's couplers), OUTP - OUTN rises with INP - INN;
* VBN bias gate (unit 10 uA), VCD cascode gate fixed from VSS (about 2.4 V), no DC current.
* Current from VDD: pairs 6 x 100 uA, bleeds 6 x 10 uA, VREF 20 uA, followers 2 x 250 uA: 1.18 mA.
.subckt shaper INP INN OUTP OUTN VBN VCD VDD VSS
* ---- VREF: bias of both pairs' bases, one VGS below VCD like the cascode sources (VBC about 0.15 V)
XMR VDD VCD VREF VSS sg13_hv_nmos w=20u l=0.5u
* 2 VBN units, 20 uA, sets VGS a little below that of the 110 uA cascodes
XMRS VREF VBN VSS VSS sg13_hv_nmos w=2u l=2u m=2
* 2 pF holds VREF through the pairs' common-mode base currents
XCR VREF VSS cap_cmim w=36.46u l=36.46u
* ---- pole-zero ladders (values fitted with diffstage's 3 kOhm || 0.58 pF output and 60 fF base load)
* zero 1: 53.9 kOhm x 0.121 pF = 6.52 ns
XR1P INP AP VSS rppd w=0.5u l=104.63u
XC1P INP AP cap_cmim w=8.89u l=8.89u
XR1N INN AN VSS rppd w=0.5u l=104.63u
XC1N INN AN cap_cmim w=8.89u l=8.89u
* zero 2: 45.1 kOhm x 1.378 pF = 62.1 ns
XR2P AP BP VSS rppd w=0.5u l=87.50u
XC2P AP BP cap_cmim w=30.23u l=30.23u
XR2N AN BN VSS rppd w=0.5u l=87.50u
XC2N AN BN cap_cmim w=30.23u l=30.23u
* DC block: 2.28 pF with the 14.6 kOhm shunt and the ladder, 300 ns high-pass (the restorer removes it)
XCAP BP XP cap_cmim w=38.93u l=38.93u
XCAN BN XN cap_cmim w=38.93u l=38.93u
* shunt: 14.6 kOhm to VREF, with the series arms sets the ladder's poles (about 2.5 ns and 41 ns)
XR3P XP VREF VSS rppd w=0.5u l=28.14u
XR3N XN VREF VSS rppd w=0.5u l=28.14u
* ---- pair 1: gain 7, 100 uA a side
XQ1A K1A XP E1A VSS npn13G2 Nx=1
XQ1B K1B XN E1B VSS npn13G2 Nx=1
* 2 x 10 kOhm / 7 - 2 x 260 Ohm re = 2.34 kOhm
XRE1 E1A E1B VSS rppd w=1u l=8.78u
* tails: 10 VBN units, 100 uA a side
XT1A E1A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
XT1B E1B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
* keep-alive bleeds: one VBN unit, 10 uA under each collector
XB1A K1A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB1B K1B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes on VCD: w=40u, collector near 1.4 V at 110 uA
XM1A O1N VCD K1A VSS sg13_hv_nmos w=40u l=0.5u
XM1B O1P VCD K1B VSS sg13_hv_nmos w=40u l=0.5u
* loads: 10 kOhm, 1.1 V drop at 110 uA, 0.5 V left across the cascode at VDD = 3.0 V
XRL1A VDD O1N VSS rppd w=1u l=38.42u
XRL1B VDD O1P VSS rppd w=1u l=38.42u
* integration: 0.1 pF + next pair, coupler and clamp: 1.5 ns with 10 kOhm || 150 kOhm
XCI1A O1N VDD cap_cmim w=8.11u l=8.11u
XCI1B O1P VDD cap_cmim w=8.11u l=8.11u
* overload clamp: antiparallel diode-connected hv-PMOS, each in its own n-well on its source (no
* body effect), about +-0.8 V differential; off at baseline. Not npn13G2 diodes: an npn idling at
* zero current with the kit's self-heating gave NaN operating points in some mismatch samples
XDC1A O1N O1N O1P O1P sg13_hv_pmos w=4u l=0.45u
XDC1B O1P O1P O1N O1N sg13_hv_pmos w=4u l=0.45u
* ---- coupling to pair 2: 6 pF x 150 kOhm = 0.9 us, so the high-pass tail after an overload stays small
XCC2P O1P YP cap_cmim w=63.18u l=63.18u
XCC2N O1N YN cap_cmim w=63.18u l=63.18u
XRB2P YP VREF VSS rppd w=0.5u l=291.57u
XRB2N YN VREF VSS rppd w=0.5u l=291.57u
* ---- pair 2: gain 1.72, 100 uA a side (the gain moved ahead: diffstage x3, preamp Rf x1.5);
* 1.72, not 1.55: at 1.55 the 20 fC gain was 14.7 mV/fC at ff_hot, under the 15 mV/fC row
XQ2A K2A YP E2A VSS npn13G2 Nx=1
XQ2B K2B YN E2B VSS npn13G2 Nx=1
* 2 x 10 kOhm / 1.72 - 2 x 260 Ohm re = 11.1 kOhm
XRE2 E2A E2B VSS rppd w=1u l=42.5u
* tails: 10 VBN units, 100 uA a side
XT2A E2A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
XT2B E2B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
* keep-alive bleeds: one VBN unit, 10 uA under each collector
XB2A K2A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB2B K2B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes on VCD: w=40u, collector near 1.4 V at 110 uA
XM2A O2N VCD K2A VSS sg13_hv_nmos w=40u l=0.5u
XM2B O2P VCD K2B VSS sg13_hv_nmos w=40u l=0.5u
* loads: 10 kOhm, 1.1 V drop at 110 uA
XRL2A VDD O2N VSS rppd w=1u l=38.42u
XRL2B VDD O2P VSS rppd w=1u l=38.42u
* integration: 0.1 pF + next pair, coupler and clamp: 1.5 ns with 10 kOhm || 150 kOhm
XCI2A O2N VDD cap_cmim w=8.11u l=8.11u
XCI2B O2P VDD cap_cmim w=8.11u l=8.11u
* overload clamp: antiparallel diode-connected hv-PMOS, each in its own n-well on its source (no
* body effect), about +-0.8 V differential; off at baseline. Not npn13G2 diodes: an npn idling at
* zero current with the kit's self-heating gave NaN operating points in some mismatch samples
XDC2A O2N O2N O2P O2P sg13_hv_pmos w=4u l=0.45u
XDC2B O2P O2P O2N O2N sg13_hv_pmos w=4u l=0.45u
* ---- coupling to pair 3: 6 pF x 150 kOhm = 0.9 us, so the high-pass tail after an overload stays small
XCC3P O2P ZP cap_cmim w=63.18u l=63.18u
XCC3N O2N ZN cap_cmim w=63.18u l=63.18u
XRB3P ZP VREF VSS rppd w=0.5u l=291.57u
XRB3N ZN VREF VSS rppd w=0.5u l=291.57u
* ---- pair 3: gain 3.8, 100 uA a side
XQ3A K3A ZP E3A VSS npn13G2 Nx=1
XQ3B K3B ZN E3B VSS npn13G2 Nx=1
* 2 x 5 kOhm / 3.8 - 2 x 260 Ohm re = 2.11 kOhm
XRE3 E3A E3B VSS rppd w=1u l=7.89u
* tails: 10 VBN units, 100 uA a side
XT3A E3A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
XT3B E3B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
* keep-alive bleeds: one VBN unit, 10 uA under each collector
XB3A K3A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB3B K3B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes on VCD: w=40u, collector near 1.4 V at 110 uA
XM3A O3N VCD K3A VSS sg13_hv_nmos w=40u l=0.5u
XM3B O3P VCD K3B VSS sg13_hv_nmos w=40u l=0.5u
* loads: 5 kOhm, 0.55 V drop at 110 uA; swing 2 x 100 uA x 5 kOhm = 1.0 V differential
XRL3A VDD O3N VSS rppd w=1u l=19.08u
XRL3B VDD O3P VSS rppd w=1u l=19.08u
* integration: 0.2 pF + follower input: 1.5 ns with 5 kOhm
XCI3A O3N VDD cap_cmim w=11.49u l=11.49u
XCI3B O3P VDD cap_cmim w=11.49u l=11.49u
* ---- output followers: 250 uA, w=200u: about 190 Ohm out, sink 250 uA > 1 pF x 0.25 V/ns
XFP VDD O3P OUTP VSS sg13_hv_nmos w=200u l=0.45u ng=10
XFN VDD O3N OUTN VSS sg13_hv_nmos w=200u l=0.45u ng=10
XFSP OUTP VBN VSS VSS sg13_hv_nmos w=2u l=2u m=25
XFSN OUTN VBN VSS VSS sg13_hv_nmos w=2u l=2u m=25
* wire load, estimated: 30 fF on each output run to the restorer
CWP OUTP VSS 30f
CWN OUTN VSS 30f
.ends shaper
