* dualpre: two identical transimpedance preamps, signal (IN) and dummy (IND).
*
* Each preamp (dualpre_tia): npn13G2 common-emitter input, hv-NMOS cascode (gate VCP) with a
* keep-alive bleed under the collector (design review D6), load to the preamp's own filtered rail:
* an hv-PMOS current source mirrored from VBN (most of Ic, so Ic is set by bias, not headroom: D1)
* in parallel with an rppd that carries the rest and sets the open-loop gain; hv-NMOS source
* follower to SO; Rf = 6 kOhm (rppd) with 0.067 pF (cap_cmim) from FB back to IN. The loop is
* closed only through the SO-FB join that butrel.sp makes (the loop bench opens it). PO is a
* separate level-shifted output for diffstage: an hv-PMOS follower on SO, fed from the rail
* through an rppd.
*
* Levels (benches/blocks/dualpre.sp, block runner, tt / ss_cold): IN 0.78 / 0.85 V, SO 0.79 /
* 0.86 V, PO 1.58 / 1.72 V, load node 1.72 / 1.90 V, collector 0.65 / 0.70 V, rail 2.82 / 2.53 V;
* Ic 2.13 / 1.94 mA a preamp (1.06 mA a half), rail current 2.39 / 2.17 mA. PO rises for a signal
* (charge leaving IN).
* VBP is in the port list but not used here: PO's source is an rppd from the rail, whose current
* grows with the supply and so offsets the drift of VBE + VSG (a VBP mirror gave 1.37 to 1.76 V).
*
* Ports: IN/IND inputs; SOS/SOD loop outputs; FBS/FBD feedback returns; POS/POD level-shifted
* outputs; VRS/VRD the two filtered rails (railfilt); VBN/VBP/VCP from bias; VDD, VSS.

.subckt dualpre_tia IN SO FB PO VR VBN VCP VSS
* input: two halves (for the later cross-quad) of two separate Nx=10 instances each, 40 units in
* all: rbb' of the input was the largest series noise source (0.46 fC of the ENC with 2 x Nx=8)
XQa1 C IN VSS VSS npn13G2 Nx=10
XQa2 C IN VSS VSS npn13G2 Nx=10
XQb1 C IN VSS VSS npn13G2 Nx=10
XQb2 C IN VSS VSS npn13G2 Nx=10
* cascode, gate VCP: w=140u (scaled with Ic from w=80u at 1.3 mA) keeps its overdrive near 0.44 V,
* so VCE is 0.65 V at tt and 0.70 V at ss_cold, while V_G - V_T stays 1.01 V at ff_hot
XMc L VCP C VSS sg13_hv_nmos w=140u l=0.5u ng=14
* keep-alive bleed under the collector: two VBN units in series, 4.7 uA
XMb1 C VBN NB VSS sg13_hv_nmos w=2u l=2u
XMb2 NB VBN VSS VSS sg13_hv_nmos w=2u l=2u
* rppd load, 3.65 kOhm: carries 0.33 mA at tt (0.2 mA at ss_cold, 0.5 mA at ff_hot)
XRL VR L VSS rppd w=2u l=28u
* PMOS current source, about 1.9 mA (collector shot noise falls as 1/sqrt(Ic)): 96 fingers of the
* local diode's w=4u l=2u, the diode fed by two VBN units (19 uA) and referred to the rail so that
* rail ripple does not move the current. l=2u: lower gm, so its drain noise is 0.08 fC instead of
* 0.13 fC at l=0.5u (hand estimate); VSD at ss_cold is 0.63 V against a saturation voltage of 0.46 V.
XMpd PG PG VR VR sg13_hv_pmos w=4u l=2u
XMnd1 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMnd2 PG VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMp L PG VR VR sg13_hv_pmos w=384u l=2u ng=96
* 2.4 pF holds PG to the rail. In the first cut (Mp at l=0.5u, no Cf) Mp's Cgd moved PG with L
* above 10 MHz and halved the load impedance there (crossover 84 MHz, phase dip to -114 deg); with
* l=2u and Cf it is still worth 3 deg of margin, so it stays
XCpg PG VR cap_cmim w=40u l=40u
* source follower to SO, 140 uA from 15 VBN units; drain on the rail
XMsf VR L SO VSS sg13_hv_nmos w=40u l=0.5u ng=4
XMss SO VBN VSS VSS sg13_hv_nmos w=2u l=2u m=15
* feedback: Rf 6.00 kOhm (rppd, 260 Ohm/sq; 4 kOhm gave half the Rf noise power more and 1.5 x
* less signal over the later stages' noise; 8 kOhm slowed the loop so ss_hot undershoot passed 3 fC)
* and Cf 0.067 pF (the zero stays near 400 MHz); earlier figures at 4 kOhm / 0.1 pF: phase margin
* signal/dummy 68/62 -> 88/81 deg at tt and 65/56 -> 87/77 deg at ff_cold, for 0.08 ns more rise
XRf FB IN VSS rppd w=2u l=46.08u
XCf FB IN cap_cmim w=6.6u l=6.6u
* level shifter: hv-PMOS follower on SO (bulk on its source), 107 uA at tt through 12.9 kOhm from
* the rail: PO = SO + VSG, about 1.6 V; 0.89 of SO's swing reaches PO with 0.3 pF load
XMpf VSS SO PO PO sg13_hv_pmos w=80u l=0.5u ng=8
XRps VR PO VSS rppd w=1u l=50u
.ends dualpre_tia

.subckt dualpre IN IND SOS SOD FBS FBD POS POD VRS VRD VBN VBP VCP VDD VSS
XS IN SOS FBS POS VRS VBN VCP VSS dualpre_tia
XD IND SOD FBD POD VRD VBN VCP VSS dualpre_tia
* balance capacitor on IND (D3): 2 x 7.51 pF = 15.0 pF at tt, so 7 pF (bench) + 15 pF = 22 pF
* like IN's 12 pF + 10 pF; it moves by +-10 % with the cap corners, the bench's capacitors do not
XCd1 IND VSS cap_cmim w=70.7u l=70.7u
XCd2 IND VSS cap_cmim w=70.7u l=70.7u
.ends dualpre
