* dualpre: two identical transimpedance preamps, signal (IN) and dummy (IND).
*
* Each preamp (dualpre_tia): npn13G2 common-emitter input, hv-NMOS cascode (gate VCP) with a
* keep-alive bleed under the collector (design review D6), load to the preamp's own filtered rail:
* an hv-PMOS current source mirrored from VBN (all of Ic, so Ic is set by bias, not headroom: D1),
* with an rppd in series with a cap_cmim to VSS across the load node, which sets the open-loop gain
* at the loop's crossover but draws no current from the rail; hv-NMOS source follower to SO;
* Rf = 7 kOhm (rppd) with 0.057 pF (cap_cmim) from FB back to IN. The loop is closed only through
* the SO-FB join that butrel.sp makes (the loop bench opens it). PO is a separate level-shifted
* output for diffstage: an hv-PMOS follower on SO, fed from the rail through an rppd.
* Each preamp also holds its rail's current bypass: an hv-PMOS current source from VDD into the rail
* (its gate held to VDD), which carries most of the rail's current, so that railfilt's rppd carries
* only the rest (about 0.4 mA) and can be 700 Ohm: the rail drops about 0.29 V at every corner and
* the 25 MHz square reaches the rail about 6 dB weaker than through the first cut's 199 Ohm (review
* of the first cut, C1 and C4).
*
* Levels (benches/blocks/dualpre.sp, block runner, transient at 45 ns, tt / ss_cold / ff_hot):
* IN 0.76 / 0.84 / 0.67 V, SO 0.78 / 0.86 / 0.68 V, PO 1.59 / 1.73 / 1.41 V, load node 1.71 / 1.89 /
* 1.49 V, collector 0.63 / 0.67 / 0.59 V, rail 3.01 / 2.72 / 3.30 V (0.29 / 0.27 / 0.30 V under VDD);
* Ic 2.45 / 2.41 / 2.48 mA a preamp (1.23 mA a half), bypass 2.34 / 2.31 / 2.37 mA a rail, railfilt's
* resistor 0.41 / 0.36 / 0.47 mA. XMp's VSD 1.30 / 0.83 / 1.81 V against a saturation voltage of
* 0.52 / 0.46 / 0.59 V (from .op); after a 120 fC pulse at ss_cold its least VSD is 0.63 V (the
* first cut, review C4: 0.625 V idle, and L about 0.27 V higher in that pulse). The bypass's VSD equals the rail's drop, against
* 0.14 to 0.19 V of saturation voltage.
* PO rises for a signal (charge leaving IN).
* VBP is in the port list but not used here: PO's source is an rppd from the rail, whose current
* grows with the supply and so offsets the drift of VBE + VSG (a VBP mirror gave 1.37 to 1.76 V).
*
* Ports: IN/IND inputs; SOS/SOD loop outputs; FBS/FBD feedback returns; POS/POD level-shifted
* outputs; VRS/VRD the two filtered rails (railfilt); VBN/VBP/VCP from bias; VDD, VSS.

.subckt dualpre_tia IN SO FB PO VR VBN VCP VDD VSS
* input: eight separate Nx=10 instances, 80 units, in two halves (a, b) for the cross-quad: the
* base resistance was 31% of the input device's noise with 40 units; 80 units halve it (ENC 0.529 ->
* 0.499 fC at tt in a copy of the noise bench), for 0.4 pF more at the input
XQa1 C IN VSS VSS npn13G2 Nx=10
XQa2 C IN VSS VSS npn13G2 Nx=10
XQa3 C IN VSS VSS npn13G2 Nx=10
XQa4 C IN VSS VSS npn13G2 Nx=10
XQb1 C IN VSS VSS npn13G2 Nx=10
XQb2 C IN VSS VSS npn13G2 Nx=10
XQb3 C IN VSS VSS npn13G2 Nx=10
XQb4 C IN VSS VSS npn13G2 Nx=10
* cascode, gate VCP: w=140u (scaled with Ic from w=80u at 1.3 mA) keeps its overdrive near 0.44 V,
* so VCE is about 0.65 V at tt and 0.70 V at ss_cold, while V_G - V_T stays 1.01 V at ff_hot
XMc L VCP C VSS sg13_hv_nmos w=140u l=0.5u ng=14
* keep-alive bleed under the collector: two VBN units in series, 4.7 uA
XMb1 C VBN NB VSS sg13_hv_nmos w=2u l=2u
XMb2 NB VBN VSS VSS sg13_hv_nmos w=2u l=2u
* load resistance, AC only: 3.65 kOhm rppd in series with 4.8 pF to VSS (zero at 9 MHz, far under
* the loop's crossover near 150 MHz, so the loop sees 3.65 kOhm there as in the first cut). In the
* first cut the rppd ran to the rail and fed the rail's ripple into the load node (0.27 mS); to VSS
* through a capacitor it feeds none and draws no DC current (ripple at the comparator input 7 dB
* lower, ac from the supply pin, ss_hot)
XRL LR L VSS rppd w=2u l=28u
XCL LR VSS cap_cmim w=56.6u l=56.6u
* PMOS current source, all of Ic: 128 fingers of the local diode's w=4u l=2u, the diode fed by two
* VBN units (19 uA) and referred to the rail, so that rail ripple does not move the current. 128
* fingers (96 in the first cut) give about 2.4 mA: collector shot noise falls as 1/Ic. l=2u: lower
* gm, so its drain noise stays near 6% of the output noise power.
XMpd PG PG VR VR sg13_hv_pmos w=4u l=2u
XMnd1 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMnd2 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMp L PG VR VR sg13_hv_pmos w=512u l=2u ng=128
* 2.4 pF holds PG to the rail. In the first cut (Mp at l=0.5u, no Cf) Mp's Cgd moved PG with L
* above 10 MHz and halved the load impedance there (crossover 84 MHz, phase dip to -114 deg); with
* l=2u and Cf it is still worth 3 deg of margin, so it stays
XCpg PG VR cap_cmim w=40u l=40u
* source follower to SO, 140 uA from 15 VBN units; drain on the rail
XMsf VR L SO VSS sg13_hv_nmos w=40u l=0.5u ng=4
XMss SO VBN VSS VSS sg13_hv_nmos w=2u l=2u m=15
* feedback: Rf 7.0 kOhm (rppd, 260 Ohm/sq) and Cf 0.057 pF (Rf Cf = 0.4 ns, as at 6 kOhm with
* 0.067 pF). 7 kOhm, not 6: less Rf noise current and 17% more signal over the later stages' noise
* (ENC 0.437 -> 0.407 fC at tt, copy of the noise bench); 8 kOhm gave 0.382 fC but peaking 8.02 ns
* at tt, over the 8 ns limit, and in the first cut an ss_hot undershoot over 3 fC
XRf FB IN VSS rppd w=2u l=53.8u
XCf FB IN cap_cmim w=6.1u l=6.1u
* level shifter: hv-PMOS follower on SO (bulk on its source), about 110 uA at tt through 12.9 kOhm
* from the rail: PO = SO + VSG, about 1.6 V; 0.89 of SO's swing reaches PO with 0.3 pF load
XMpf VSS SO PO PO sg13_hv_pmos w=80u l=0.5u ng=8
XRps VR PO VSS rppd w=1u l=50u
* rail bypass: 120 fingers of the diode's w=40u l=1u carry about 2.2 mA from VDD into the rail, so
* that railfilt's 700 Ohm carries only the rest of the rail's 2.7 mA. Both this and the load source
* XMp are whole multiples of two VBN units, so their ratio holds at every corner (ss_cold to ff_hot:
* 2.175 and 2.418 mA, 0.1%). Wide and short: its saturation voltage is 0.14 to 0.19 V against the
* rail's 0.29 V drop. Its gate is held to VDD by 10 pF (w=l=81.6u) and its own 13 pF of gate
* capacitance: its 0.8 pF from gate to rail otherwise moves the gate and the current with the supply.
XMbd PB PB VDD VDD sg13_hv_pmos w=40u l=1u
XMbn1 PB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMbn2 PB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMby VR PB VDD VDD sg13_hv_pmos w=4800u l=1u ng=120
XCpb PB VDD cap_cmim w=81.6u l=81.6u
.ends dualpre_tia

.subckt dualpre IN IND SOS SOD FBS FBD POS POD VRS VRD VBN VBP VCP VDD VSS
XS IN SOS FBS POS VRS VBN VCP VDD VSS dualpre_tia
XD IND SOD FBD POD VRD VBN VCP VDD VSS dualpre_tia
* balance capacitor on IND (design review D3), 5.0 pF: IND carries 12 pF (7 pF bench + 5 pF), IN 22 pF.
* The first cut balanced both at 22 pF with 15 pF here, so the dummy's series noise counted at the
* signal's weight (40% of the output noise power, review of the first cut, C1). With the rail bypass
* and the AC-only load above, the rail's ripple moves each input about 10 dB less, so 10 pF of
* imbalance now gives less ripple at the comparator than 1.5 pF did (0.16 against 0.19 fC at ss_hot,
* ripple bench). It moves by +-10% with the cap corners, the bench's capacitors do not.
XCd1 IND VSS cap_cmim w=57.69u l=57.69u
.ends dualpre
