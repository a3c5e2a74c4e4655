* ptat: the bias line VBT for the degenerated pairs of diffstage and shaper, a current proportional
* to absolute temperature over an rppd (review of the first cut, C3; design review D5), with its own
* start-up. Part of the bias tree (architecture "bias"): a cell of its own, so that the port lists of
* bias and of every block stay as they were; butrel.sp joins VBT to the unit-sink gate port (VBN) of
* diffstage and shaper.
*
* A pair's gain is 2 RL / (RB + 2 re) with re = VT / I. With I = VT ln 20 / R, re = R / ln 20 is a
* fixed fraction of the pair's rppd degeneration at every temperature and resistor corner, so the
* gain holds; at a constant tail current it fell by a quarter from -40 to 105 C.
*
* Core (a delta-VBE cell): QA (8 separate Nx=1) and QB (16 separate Nx=10, 20 times QA's area) are
* diodes; XNA and XNB are equal and carry equal currents from the PMOS mirror XP1/XP2, so they hold
* node A (QA) and node B (XR on top of QB) at the same voltage, and XR carries VT ln 20 = 77.4 mV at
* 27 C. The PMOS diode sits on the resistor's side, the stable sense of this loop.
* Output: four copies of the branch current into a diode of four NMOS units the size of a VBN unit
* (sg13_hv_nmos w=2u l=2u), filtered like VBN; a unit sink on VBT copies one.
* Unit current (benches/blocks/bias.sp, block runner, a unit sink at 1 V): 9.47 uA tt (27 C), 6.63
* ss_cold, 10.75 ss_hot, 8.30 ff_cold, 13.27 ff_hot; 9.43 / 9.56 uA at 3.0 / 3.6 V (tt). At tt it
* equals a VBN unit (9.47 uA), so the pairs' currents at tt are those of the first cut.
* Mismatch (the kit draws 10% of area a npn13G2 instance, D9): QA 0.9 mV, QB 0.65 mV, XNA/XNB 0.36 mV
* each: 1.28 mV sigma on 79 mV (signoff sim of a working deck, 10 samples at tt), 1.6% of the
* current; the output diode adds about 1% (1.75 mV over four units, estimated). The pairs' gain moves about 1.6 times
* the current's share (the first shaper pair is 42% re), so the ratio 20 rather than 8 and these
* counts of instances: the 2 fC gain's sigma at tt is 3.4% over the ripple bench's 10 samples and
* 4.2% over the offset bench's 30 (2.2% over 10 with the first cut's constant tails; 6.3% with a
* ratio 8 cell of 8 and 16 instances, a two-unit diode and the first pair at 60% re).
* Start-up: XS1 (about 1 uA) holds ST high while VBT is low; XS3 then pulls the PMOS gate D down and
* current flows in both branches; once VBT is up, XS2 pulls ST to VSS and XS3 is off (VGS 0).
* The npn13G2 are all diode-connected (VCE = VBE: the VCE rule's diode connection).
* selft=0 on every npn13G2 here: the kit's self-heating model (a thermal node each) is off. Each
* device dissipates under 1 uW (QA 1.2 uA, QB 0.6 uA at about 0.68 V), a rise of millikelvin. With
* it on, mismatch sample 2 (ripple and offset benches at tt, ripple at ss_hot) found no operating
* point: Newton, gmin and source stepping all ended in NaN in XQA1; with it off they converge to
* the same VBT within 0.3 mV (1.0486 V against 1.0483 V with gmin at 1e-11, doc/failures.md).
* Current from VDD: core 2 x 9.5 uA, output 38 uA, start-up sense 1 uA: about 58 uA at tt.
* Ports: VBT the PTAT unit-sink gate (about 1.05 V at tt), VDD, VSS.

.subckt ptat VBT VDD VSS
XQA1 A A VSS VSS npn13G2 Nx=1 selft=0          $ 8 separate instances, one mismatch draw each: 0.9 mV
XQA2 A A VSS VSS npn13G2 Nx=1 selft=0
XQA3 A A VSS VSS npn13G2 Nx=1 selft=0
XQA4 A A VSS VSS npn13G2 Nx=1 selft=0
XQA5 A A VSS VSS npn13G2 Nx=1 selft=0
XQA6 A A VSS VSS npn13G2 Nx=1 selft=0
XQA7 A A VSS VSS npn13G2 Nx=1 selft=0
XQA8 A A VSS VSS npn13G2 Nx=1 selft=0
XQB1 QB QB VSS VSS npn13G2 Nx=10 selft=0       $ 16 x Nx=10: area ratio 20, VT ln 20; 0.65 mV
XQB2 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB3 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB4 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB5 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB6 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB7 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB8 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB9 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB10 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB11 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB12 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB13 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB14 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB15 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB16 QB QB VSS VSS npn13G2 Nx=10 selft=0
XR B QB VSS rppd w=2u l=65.3u           $ 8.5 kOhm: 9.5 uA a branch at 27 C, a VBN unit's current at tt (set in simulation)
XNA G G A VSS sg13_hv_nmos w=48u l=8u   $ equal VGS holds A = B; 384 um2: 0.36 mV sigma a device
XNB D G B VSS sg13_hv_nmos w=48u l=8u   $ matched to XNA (same source level, same body effect)
XP1 G D VDD VDD sg13_hv_pmos w=16u l=4u $ mirror at a VBP unit's density (VSG about 1.1 V); l=4u: 1.3% over 3.0 to 3.6 V
XP2 D D VDD VDD sg13_hv_pmos w=16u l=4u $ diode on the resistor's side
* output: four copies, not two: the output diode's VT mismatch moves every pair's tail at once
* (1.75 mV sigma over four units, 1% of the current; 1.5% with two)
XP3 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 1, 9.5 uA at 27 C
XP4 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 2
XP5 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 3
XP6 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 4
XN1 TD TD VSS VSS sg13_hv_nmos w=2u l=2u $ diode units, each the size of a VBN unit sink
XN2 TD TD VSS VSS sg13_hv_nmos w=2u l=2u
XN3 TD TD VSS VSS sg13_hv_nmos w=2u l=2u
XN4 TD TD VSS VSS sg13_hv_nmos w=2u l=2u
XRF TD VBT VSS rppd w=0.5u l=100u       $ 51 kOhm, with XCF 0.8 MHz, as on VBN
XCF VBT VSS cap_cmim w=50u l=50u        $ 3.75 pF
* start-up
XS1 ST VSS VDD VDD sg13_hv_pmos w=0.5u l=40u $ weak pull-up, about 1 uA
XS2 ST VBT VSS VSS sg13_hv_nmos w=2u l=2u    $ sinks a unit's 10 uA once VBT is up: ST low
XS3 D ST VSS VSS sg13_hv_nmos w=2u l=2u      $ pulls D down while ST is high; off (VGS 0) once running
* wire load, estimated: the VBT line's run to diffstage and shaper is in butrel.sp (50 fF)
.ends ptat
