* dualpre: two transimpedance preamps, signal (IN, dualpre_tia) and dummy (IND, dualpre_tiad),
* the same device for device but for the dummy's feedback and ripple injector (see dualpre_tiad).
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
* only the rest (about 0.3 mA) and can be 1 kOhm: the rail drops about 0.3 V at every corner and a
* 25 MHz sine on the supply reaches the rail about 8 dB weaker than through the first cut's 199 Ohm
* (review of the first cut, C1 and C4).
*
* Levels (benches/blocks/dualpre.sp, block runner, transient at 45 ns, tt / ss_cold / ff_hot):
* IN 0.76 / 0.84 / 0.67 V, SO 0.79 / 0.86 / 0.69 V, PO 1.59 / 1.74 / 1.41 V, load node 1.71 / 1.89 /
* 1.50 V, collector 0.62 / 0.67 / 0.58 V, rail 2.99 / 2.72 / 3.27 V (0.31 / 0.28 / 0.33 V under VDD);
* Ic 2.60 / 2.56 / 2.64 mA a preamp (1.30 mA a half), bypass 2.60 / 2.56 / 2.63 mA a rail, railfilt's
* resistor 0.30 / 0.26 / 0.36 mA. XMp's VSD 1.28 / 0.82 / 1.77 V against a saturation voltage of
* 0.52 / 0.46 / 0.59 V (from .op); through a 120 fC pulse at ss_cold its least VSD is 0.62 V (the
* first cut, review C4: 0.625 V idle, and L about 0.27 V higher in that pulse). The bypass's VSD
* equals the rail's drop, against 0.14 / 0.14 / 0.19 V of saturation voltage.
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
* PMOS current source, all of Ic: 136 fingers of the local diode's w=4u l=2u, the diode fed by two
* VBN units (19 uA) and referred to the rail, so that rail ripple does not move the current. 136
* fingers (96 in the first cut) give about 2.6 mA: collector shot noise falls as 1/Ic, and the
* channel stays under 26 mW at tt. l=2u: lower gm, so its drain noise stays near 6% of the output
* noise power.
XMpd PG PG VR VR sg13_hv_pmos w=4u l=2u
XMnd1 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMnd2 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMp L PG VR VR sg13_hv_pmos w=544u l=2u ng=136
* 2.4 pF holds PG to the rail: in the first cut (Mp at l=0.5u) Mp's Cgd moved PG with L above
* 10 MHz and halved the load impedance there. At l=2u it costs margin: 74.1 deg for the signal loop
* at tt against 78.3 without it, 63.2 against 65.7 for the dummy (copies of the loop bench,
* extracted core)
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
* rail bypass: 133 fingers of the diode's w=40u l=1u carry about 2.5 mA from VDD into the rail, so
* that railfilt's 1 kOhm carries only the rest of the rail's 2.8 mA. Both this and the load source
* XMp are whole multiples of two VBN units, so their ratio holds at every corner (a 120-finger copy
* and a 128-finger XMp gave 2.175 and 2.418 mA at ss_cold, tt and ff_hot alike, within 0.1%). Wide
* and short: its saturation voltage is 0.14 to 0.19 V against the rail's 0.3 V drop. Its gate is held
* to VDD by 20 pF (w=l=115u) and its own 14 pF of gate capacitance: its 0.8 pF from gate to rail
* otherwise moves the gate, and so the current, with the supply (20 pF against 10: 2 dB less
* ripple on the rail at 25 MHz).
XMbd PB PB VDD VDD sg13_hv_pmos w=40u l=1u
XMbn1 PB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMbn2 PB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMby VR PB VDD VDD sg13_hv_pmos w=5320u l=1u ng=133
* XCpb: 4 x 57.5 um squares, 20 pF in all (one 115 um square is over the kit's largest MIM, rule MIM.g)
XCpb1 PB VDD cap_cmim w=57.5u l=57.5u
XCpb2 PB VDD cap_cmim w=57.5u l=57.5u
XCpb3 PB VDD cap_cmim w=57.5u l=57.5u
XCpb4 PB VDD cap_cmim w=57.5u l=57.5u
.ends dualpre_tia

.subckt dualpre_tiad IN SO FB PO VR VBN VCP VDD VSS
* the dummy preamp: dualpre_tia device for device, the same sizes (keep the two equal), but for its
* feedback (Rf 3.5 kOhm above 5 MHz, 7 kOhm at DC; XRc in series with Cf) and the ripple injector
* XRX, XCX from its rail into its load node L (below, and in dualpre)
XQa1 C IN VSS VSS npn13G2 Nx=10
XQa2 C IN VSS VSS npn13G2 Nx=10
XQa3 C IN VSS VSS npn13G2 Nx=10
XQa4 C IN VSS VSS npn13G2 Nx=10
XQb1 C IN VSS VSS npn13G2 Nx=10
XQb2 C IN VSS VSS npn13G2 Nx=10
XQb3 C IN VSS VSS npn13G2 Nx=10
XQb4 C IN VSS VSS npn13G2 Nx=10
XMc L VCP C VSS sg13_hv_nmos w=140u l=0.5u ng=14
XMb1 C VBN NB VSS sg13_hv_nmos w=2u l=2u
XMb2 NB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XRL LR L VSS rppd w=2u l=28u
XCL LR VSS cap_cmim w=56.6u l=56.6u
XMpd PG PG VR VR sg13_hv_pmos w=4u l=2u
XMnd1 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMnd2 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMp L PG VR VR sg13_hv_pmos w=544u l=2u ng=136
XCpg PG VR cap_cmim w=40u l=40u
XMsf VR L SO VSS sg13_hv_nmos w=40u l=0.5u ng=4
XMss SO VBN VSS VSS sg13_hv_nmos w=2u l=2u m=15
* feedback: 3.5 kOhm (XRf) in series with 3.5 kOhm (XRf2) that 8.9 pF (XCf2) bypasses above 5 MHz,
* with 0.075 pF (XCf, with XRc in series) across. The dummy's output noise from its own Rf and its
* series noise both scale with its Rf in band: at 3.5 kOhm against 7 the dummy carries a third of
* the output noise power it did (ENC 0.377 -> 0.359 fC at tt, 0.510 -> 0.488 at ff_hot, copy of the
* noise bench). At DC it is 7 kOhm like the signal's, so the base current drops the same 73 mV on
* both and POD stays POS's level (load nodes within 0.2 mV at tt).
XRf FB FM VSS rppd w=2u l=26.9u
XRf2 FM IN VSS rppd w=2u l=26.9u
* XCf2: 2 x 54.45 um squares, 8.9 pF in all (one 77 um square is over the kit's largest MIM)
XCf2a FM IN cap_cmim w=54.45u l=54.45u
XCf2b FM IN cap_cmim w=54.45u l=54.45u
XCf FB FC cap_cmim w=7u l=7u
* XRc, 1 kOhm (rppd), with XCf: a lead at the loop's crossover. 7 pF on IND against 3.5 kOhm is a
* larger feedback factor than the signal's, so this loop crosses at 260 to 460 MHz, where the input
* npn13G2, cascode and follower cost phase: 59.2 deg at the worst crossing (ss, 3.6 V, -40 C; a copy
* of the loop bench on the extracted core), against 46.0 with 0.11 pF and 2 kOhm (attempts in the
* failures record). In band XCf is over 80 kOhm at 25 MHz, beside 3.5 kOhm.
XRc FC IN VSS rppd w=2u l=7.7u
XMpf VSS SO PO PO sg13_hv_pmos w=80u l=0.5u ng=8
XRps VR PO VSS rppd w=1u l=50u
XMbd PB PB VDD VDD sg13_hv_pmos w=40u l=1u
XMbn1 PB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMbn2 PB VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMby VR PB VDD VDD sg13_hv_pmos w=5320u l=1u ng=133
* XCpb: 4 x 57.5 um squares, 20 pF in all (one 115 um square is over the kit's largest MIM, rule MIM.g)
XCpb1 PB VDD cap_cmim w=57.5u l=57.5u
XCpb2 PB VDD cap_cmim w=57.5u l=57.5u
XCpb3 PB VDD cap_cmim w=57.5u l=57.5u
XCpb4 PB VDD cap_cmim w=57.5u l=57.5u
* ripple injector: 2.0 kOhm rppd and 10 pF cap_cmim in series from the rail to the load node (1.25
* kOhm in the first balance over-injected at ff_hot: review of the core, E2; see dualpre)
XRX VR XX VSS rppd w=2u l=15.4u
* XCX: 2 x 57.7 um squares, 10 pF in all (one 81.6 um square is over the kit's largest MIM)
XCXa XX L cap_cmim w=57.7u l=57.7u
XCXb XX L cap_cmim w=57.7u l=57.7u
.ends dualpre_tiad

.subckt dualpre IN IND SOS SOD FBS FBD POS POD VRS VRD VBN VBP VCP VDD VSS
XS IN SOS FBS POS VRS VBN VCP VDD VSS dualpre_tia
XD IND SOD FBD POD VRD VBN VCP VDD VSS dualpre_tiad
* Ripple balance without a balance capacitor (design review D3). IND carries only the bench's 7 pF,
* IN 22 pF: the first cut put 15 pF on IND so that both loops matched, and the dummy's series noise
* then counted at the signal's weight (40% of the output noise power, review of the first cut, C1).
* A supply ripple reaches each input as v_b = i/gm, i being the current the rail drives into the
* load node (XMp's drain admittance, about 0.12 mS at 25 MHz), and each output carries v_b jw Rf
* C_in in band: 7 kOhm x 22 pF on the signal side, 3.5 kOhm x 7 pF on the dummy's. The dummy's XRX
* and XCX (dualpre_tiad) feed its load node from its rail with about six times XMp's admittance, so
* that the dummy's input moves about 6 times as far as the signal's and the two outputs' ripple
* match. XRX was 1.25 kOhm, centred by an ac run from the supply pin (30 dB or more at 25 and 75 MHz
* at all five corners); under the square the dummy was over-fed at ff_hot (review of the core, E2):
* the supply square gave 0.110 fC there, all of it the preamps' difference (ff_hot, extracted core,
* copies of the ripple bench with the square on one pin). Re-centred on ff_hot, where the figure is
* highest: 1.0 / 1.25 / 1.5 / 1.75 / 2.0 kOhm gave 0.152 / 0.110 / 0.078 / 0.053 / 0.032 fC there,
* and 2.0 kOhm 0.014 fC at tt (0.056 before) and 0.036 at ss_cold (0.015). XCX, 10 pF (cap_cmim)
* in series, so that it draws no DC current and the dummy's Ic and POD stay the signal preamp's.
.ends dualpre
