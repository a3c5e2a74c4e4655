* diffstage: turns the two preamp outputs (POS, POD) into a symmetric differential signal, gain 6.
* Degenerated npn13G2 pair with split tails (gain = 2 RL / (RB + 2 re) = 6: design review D5;
* gain 6, not 2, so the shaper's pole-zero ladder noise counts 3 x less at the input),
* hv-NMOS cascodes on VCD with a keep-alive bleed under each collector (VCE rule, D6),
* rppd loads to VDD with cap_cmim across them (1.5 ns integration together with the shaper's
* pole-zero network, which loads these outputs and was fitted with them).
* Ports: INP (POS) and INN (POD), about 1.6 V DC (1.4 to 1.8 V), no DC current drawn but the
* npn base currents (about 1 uA); OUTP/OUTN at VDD - 0.63 V, OUTP - OUTN rises when INP rises;
* VBN bias gate (unit sink 10 uA), VCD cascode gate fixed from VSS (about 2.4 V), no DC current.
* Current from VDD: 2 x (200 + 10) uA = 0.42 mA.
.subckt diffstage INP INN OUTP OUTN VBN VCD VDD VSS
* input pair: Nx=2 each, 200 uA (0.1 mA per emitter unit), small input capacitance
XQ1 C1 INP E1 VSS npn13G2 Nx=2
XQ2 C2 INN E2 VSS npn13G2 Nx=2
* emitter degeneration between the split tails, no DC current: 2 x 3 k / 6 - 2 x 130 Ohm re = 0.74 kOhm
* (the ladder's resistors were 0.65 fC of the ENC at gain 2)
XRE E1 E2 VSS rppd w=1u l=2.64u
* tails: 20 VBN units each, 200 uA a side
XT1 E1 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=20
XT2 E2 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=20
* keep-alive bleed: one VBN unit, 10 uA under each collector, holds the cascode on when its npn is off
XB1 C1 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB2 C2 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes, gate VCD: w=40u puts the collector near 1.33 V at 210 uA (VBC <= 0.3 V at a 1.6 V input)
XM1 OUTN VCD C1 VSS sg13_hv_nmos w=40u l=0.5u
XM2 OUTP VCD C2 VSS sg13_hv_nmos w=40u l=0.5u
* loads: 3 kOhm, 0.63 V drop at 210 uA, leaves 1 V across each cascode at VDD = 3.0 V
XRL1 VDD OUTN VSS rppd w=1u l=11.34u
XRL2 VDD OUTP VSS rppd w=1u l=11.34u
* integration: 0.58 pF across each load, fitted with the shaper's pole-zero load (1.5 ns pole)
XCI1 OUTN VDD cap_cmim w=19.58u l=19.58u
XCI2 OUTP VDD cap_cmim w=19.58u l=19.58u
* wire load, estimated: 20 fF on each output run to the shaper
CW1 OUTN VSS 20f
CW2 OUTP VSS 20f
.ends diffstage
