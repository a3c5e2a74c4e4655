* diffstage: turns the two preamp outputs (POS, POD) into a symmetric differential signal, gain 6.
* Degenerated npn13G2 pair with split tails (gain = 2 RL / (RB + 2 re) = 6: design review D5;
* gain 6, not 2, so the shaper's pole-zero ladder noise counts 3 x less at the input),
* hv-NMOS cascodes on VCD with a keep-alive bleed under each collector (VCE rule, D6),
* rppd loads to VDD with cap_cmim across them (1.5 ns integration together with the shaper's
* pole-zero network, which loads these outputs and was fitted with them).
* Bias: the VBN port takes the PTAT line VBT in butrel.sp (cells/ptat.sp): a unit sink carries
* 9.5 uA at 27 C (6.6 uA ss_cold, 13.3 uA ff_hot), so re stays a fixed share of RB and the gain
* holds over temperature (review of the first cut, C3).
* Headroom (review of the first cut, C4): the collectors sit at VCD less the wide cascodes' VGS,
* 1.51 to 1.65 V over the corners, against bases at 1.41 to 1.72 V: idle VBC at most 0.14 V
* (ff_cold), and with 120 fC at most 0.30 V (signoff sim stress, ff_cold); the first cut had
* 0.35 V at ss_cold idle with VCD 0.23 V lower and w=40u cascodes.
* Levels at idle (tt / ss_cold / ss_hot / ff_hot, transient of the channel): bases 1.58 / 1.72 /
* 1.49 / 1.41 V, collectors 1.61 / 1.65 / 1.63 / 1.53 V, emitters 0.80 / 0.87 / 0.77 / 0.70 V,
* outputs 2.71 / 2.55 / 2.25 / 2.84 V.
* Ports: INP (POS) and INN (POD), about 1.6 V DC (1.4 to 1.8 V), no DC current drawn but the
* npn base currents (about 1 uA); OUTP/OUTN at VDD - 0.6 V (0.45 V cold, 0.75 V hot), OUTP - OUTN
* rises when INP rises; VBN unit-sink gate (VBT in butrel.sp), VCD cascode gate fixed from VSS
* (2.44 to 2.75 V), no DC current.
* Current from VDD at tt: 2 x (190 + 9.5) uA = 0.40 mA (0.28 mA ss_cold, 0.56 mA ff_hot).
.subckt diffstage INP INN OUTP OUTN VBN VCD VDD VSS
* input pair: two separate Nx=1 halves a side (each side Nx=2 in all), 190 uA a side at 27 C
* (0.1 mA per emitter unit), small input capacitance; drawn as a cross-quad (layout/core.py), and
* separate instances so that each half draws its own mismatch, as the cross-quad averages it
XQ1A C1 INP E1 VSS npn13G2 Nx=1
XQ1B C1 INP E1 VSS npn13G2 Nx=1
XQ2A C2 INN E2 VSS npn13G2 Nx=1
XQ2B C2 INN E2 VSS npn13G2 Nx=1
* emitter degeneration between the split tails, no DC current: 2 x 3 k / 6 - 2 x 130 Ohm re = 0.74 kOhm
* (the ladder's resistors were 0.65 fC of the ENC at gain 2)
XRE E1 E2 VSS rppd w=1u l=2.64u
* tails: 20 units each, 190 uA a side at 27 C (PTAT)
XT1 E1 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=20
XT2 E2 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=20
* keep-alive bleed: one unit, 9.5 uA at 27 C under each collector, holds the cascode on when its npn is off
XB1 C1 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XB2 C2 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* cascodes, gate VCD: w=120u (a third of w=40u's current density, less VGS) puts the collector near its base; at
* w=40u the collector fell 0.1 V more and VBC reached 0.40 V at ff_cold with 120 fC; ng=6 keeps the drain area small
XM1 OUTN VCD C1 VSS sg13_hv_nmos w=120u l=0.5u ng=6
XM2 OUTP VCD C2 VSS sg13_hv_nmos w=120u l=0.5u ng=6
* loads: 3 kOhm, 0.6 V drop at 200 uA (0.75 V hot), leaves 0.62 V across each cascode at ss_hot idle
XRL1 VDD OUTN VSS rppd w=1u l=11.34u
XRL2 VDD OUTP VSS rppd w=1u l=11.34u
* integration: 0.54 pF across each load and about 40 fF more of the wide cascodes' drains: the 0.58 pF
* that the shaper's pole-zero load was fitted with (1.5 ns pole; 2 fC peak here within 1% of the first cut)
XCI1 OUTN VDD cap_cmim w=18.9u l=18.9u
XCI2 OUTP VDD cap_cmim w=18.9u l=18.9u
* No estimated wire load inside the cell: the block is drawn (layout/core.py), its own wiring is in
* its extraction (signoff/core.toml), and the run from its outputs to the shaper is butrel.sp's
* cw3/cw4 (20 fF each; the first cut counted that run twice, here and there).
.ends diffstage
