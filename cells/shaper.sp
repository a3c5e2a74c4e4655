* shaper: ion-tail cancellation and multipole shaping.
* Per leg: a passive pole-zero ladder (rppd || cap_cmim, twice, then a cap_cmim DC block and an rppd
* shunt to VREF) whose zeros sit at 0.8 x the two time constants fitted to the tube's A/(t + 1 ns)
* tail (6.52 ns and 62.1 ns instead of 8.13 ns and 77.8 ns: 20% under-compensated, so that the
* slow corners' +21% RC still leaves a small positive tail; at 10% the ss_hot undershoot was
* 4.2 fC), then three degenerated npn13G2 pairs (gain = 2 RL / (RB + 2 re'), re' = VT / I plus the
* npn's own 28 Ohm emitter resistance, 0.3 kOhm a device at 95 uA; D5; 6.6 x 1.69 x 3.7) with
* hv-NMOS cascodes on VCD and keep-alive bleeds (D6), each with a 1.5 ns load integration,
* AC-coupled to each other, and hv-NMOS source followers that drive the restorer's 8 pF couplers
* from about 200 Ohm (the bridge is 1 kOhm at baseline).
* Three pairs, not two: the cancellation keeps about 45% of the pulse's first-8-ns area and the
* ladder's load on diffstage another 0.54, so diffstage and the pairs together need a gain near
* 250 (6 x 6.6 x 1.69 x 3.7: the gain of 6 sits in diffstage, ahead of the ladder's noise).
* Bias: the VBN port takes the PTAT line VBT in butrel.sp (cells/ptat.sp): every unit sink here
* carries 9.5 uA at 27 C, 6.6 uA at ss_cold, 13.3 uA at ff_hot, proportional to T over an rppd,
* so re' stays a fixed share of each pair's rppd degeneration and the pairs' gain holds over
* temperature (review of the first cut, C3): from ss_cold to ff_hot the pairs' 2 fC peak ratio
* moves by -3% to +10% of tt (+-25% with constant tails, the whole channel).
* Headroom at 3.0 V (review of the first cut, C4): with tails that grow 26% hot, the loads drop
* 0.5 V (pair 1), 0.33 V (pair 2) and 0.52 V (pair 3) at tt, so each cascode keeps 0.77 V or more
* at ss_hot idle (0.39 V in the first cut at 1.1 V drops). VREF sits 0.25 V (at 19 uA, PTAT) under
* one VGS below VCD, so the collectors stand 0.13 to 0.26 V above the bases: with 120 fC the largest
* forward VBC of a pair here is 0.20 V (signoff sim stress, every corner).
* Pair 1's output swing is 2 x 95 uA x 4.74 kOhm = 0.9 V differential and pair 2's 0.6 V, so pair
* 2's and pair 3's bases move at most about 0.3 V from VREF in overload; the clamps help hot. The
* last pair limits at 2 x 95 uA x 5 kOhm = 0.95 V differential at tt (0.74 V ss_cold, 1.26 V
* ff_hot: PTAT; D7).
* The ladders' DC block lets the pairs sit at VREF (fixed from VSS, 1.25 to 1.49 V), under their
* cascoded collectors, whatever VDD does.
* Levels at idle (tt / ss_cold / ss_hot / ff_hot, transient of the channel): VREF 1.40 / 1.49 / 1.33
* / 1.25 V, pair 1 emitter 0.61 / 0.63 / 0.60 / 0.54 V, collector 1.58 / 1.62 / 1.59 / 1.49 V,
* load node 2.81 / 2.63 / 2.39 / 2.98 V; pair 3's load node 2.78 / 2.61 / 2.36 / 2.95 V.
* Ports: INP/INN from diffstage (VDD - 0.6 V DC, differential signal), OUTP/OUTN at about 1.8 V tt
* (VDD - 0.5 V - VGS; blocked by the restorer's couplers), OUTP - OUTN rises with INP - INN;
* VBN unit-sink gate (VBT in butrel.sp), VCD cascode gate fixed from VSS (about 2.6 V), no DC current.
* Current from VDD at tt: pairs 6 x 95 uA, bleeds 6 x 9.5 uA, VREF 19 uA, followers 2 x 240 uA:
* 1.12 mA (PTAT: 0.8 mA at ss_cold, 1.6 mA at ff_hot).
.subckt shaper INP INN OUTP OUTN VBN VCD VDD VSS
* ---- VREF: bias of the pairs' bases, one VGS and 0.25 V below VCD, so the cascoded collectors stand
* 0.13 to 0.26 V above the bases at idle
XMR VDD VCD RS VSS sg13_hv_nmos w=20u l=0.5u
XRRS RS VREF VSS rppd w=0.5u l=25.4u   $ 13.2 kOhm x 19 uA = 0.25 V (review of the first cut, C2/C4: forward VBC)
* 2 units, 19 uA, sets VGS a little below that of the 105 uA cascodes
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
* ---- pair 1: gain 6.6, 95 uA a side at 27 C
XQ1A K1A XP E1A VSS npn13G2 Nx=1
XQ1B K1B XN E1B VSS npn13G2 Nx=1
* 2 x 4.74 kOhm / 6.6 - 2 x 0.3 kOhm re' = 0.84 kOhm: re' is 42% of the degeneration, tracked by the PTAT tails
XRE1 E1A E1B VSS rppd w=2u l=6.21u
* tails: 10 units, 95 uA a side at 27 C (PTAT)
XT1A E1A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
XT1B E1B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
* keep-alive bleeds: one unit, 9.5 uA at 27 C under each collector
XB1A K1A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB1B K1B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes on VCD: w=40u, collector 1.49 to 1.62 V at 105 uA
XM1A O1N VCD K1A VSS sg13_hv_nmos w=40u l=0.5u
XM1B O1P VCD K1B VSS sg13_hv_nmos w=40u l=0.5u
* loads: 4.74 kOhm, 0.5 V drop at 105 uA (0.62 V hot): 0.8 V left across the cascode at ss_hot; the
* swing 0.9 V differential at 95 uA (0.6 V gave pair 1 a re' share of 60% and 6% of sample-to-sample gain spread)
XRL1A VDD O1N VSS rppd w=1u l=18.07u
XRL1B VDD O1P VSS rppd w=1u l=18.07u
* integration: 0.26 pF + about 60 fF of next pair, coupler and clamp: 1.5 ns with 4.74 kOhm || 150 kOhm
XCI1A O1N VDD cap_cmim w=13.26u l=13.26u
XCI1B O1P VDD cap_cmim w=13.26u l=13.26u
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
* ---- pair 2: gain 1.69, 95 uA a side at 27 C (the gain moved ahead: diffstage x3, preamp Rf x1.5);
* its large degeneration keeps it linear for the 20 fC pulse (0.16 V at its input)
XQ2A K2A YP E2A VSS npn13G2 Nx=1
XQ2B K2B YN E2B VSS npn13G2 Nx=1
* 2 x 3.16 kOhm / 1.69 - 2 x 0.3 kOhm re' = 3.13 kOhm
XRE2 E2A E2B VSS rppd w=1u l=11.84u
* tails: 10 units, 95 uA a side at 27 C (PTAT)
XT2A E2A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
XT2B E2B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
* keep-alive bleeds: one unit, 9.5 uA at 27 C under each collector
XB2A K2A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB2B K2B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes on VCD: w=40u, collector 1.49 to 1.62 V at 105 uA
XM2A O2N VCD K2A VSS sg13_hv_nmos w=40u l=0.5u
XM2B O2P VCD K2B VSS sg13_hv_nmos w=40u l=0.5u
* loads: 3.16 kOhm, 0.33 V drop at 105 uA; the swing 0.6 V differential keeps pair 3's bases within 0.3 V
XRL2A VDD O2N VSS rppd w=1u l=11.96u
XRL2B VDD O2P VSS rppd w=1u l=11.96u
* integration: 0.42 pF + about 60 fF of next pair, coupler and clamp: 1.5 ns with 3.16 kOhm || 150 kOhm
XCI2A O2N VDD cap_cmim w=16.77u l=16.77u
XCI2B O2P VDD cap_cmim w=16.77u l=16.77u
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
* ---- pair 3: gain 3.7, 95 uA a side at 27 C
XQ3A K3A ZP E3A VSS npn13G2 Nx=1
XQ3B K3B ZN E3B VSS npn13G2 Nx=1
* 2 x 5 kOhm / 3.7 - 2 x 0.3 kOhm re' = 2.11 kOhm
XRE3 E3A E3B VSS rppd w=1u l=7.89u
* tails: 10 units, 95 uA a side at 27 C (PTAT)
XT3A E3A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
XT3B E3B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10
* keep-alive bleeds: one unit, 9.5 uA at 27 C under each collector
XB3A K3A VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB3B K3B VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes on VCD: w=40u, collector 1.49 to 1.62 V at 105 uA
XM3A O3N VCD K3A VSS sg13_hv_nmos w=40u l=0.5u
XM3B O3P VCD K3B VSS sg13_hv_nmos w=40u l=0.5u
* loads: 5 kOhm, 0.52 V drop at 105 uA (0.66 V hot); swing 2 x 95 uA x 5 kOhm = 0.95 V differential
XRL3A VDD O3N VSS rppd w=1u l=19.08u
XRL3B VDD O3P VSS rppd w=1u l=19.08u
* integration: 0.2 pF + follower input: 1.5 ns with 5 kOhm
XCI3A O3N VDD cap_cmim w=11.49u l=11.49u
XCI3B O3P VDD cap_cmim w=11.49u l=11.49u
* ---- output followers: 240 uA at 27 C (PTAT: 165 uA ss_cold), w=200u: about 190 Ohm out, sink > 1 pF x 0.16 V/ns
XFP VDD O3P OUTP VSS sg13_hv_nmos w=200u l=0.45u ng=10
XFN VDD O3N OUTN VSS sg13_hv_nmos w=200u l=0.45u ng=10
XFSP OUTP VBN VSS VSS sg13_hv_nmos w=2u l=2u m=25
XFSN OUTN VBN VSS VSS sg13_hv_nmos w=2u l=2u m=25
* wire load, estimated: 30 fF on each output run to the restorer
CWP OUTP VSS 30f
CWN OUTN VSS 30f
.ends shaper
