* comp: continuous-time comparator with hysteresis for Butrel.
* Fires (OUT high) while v(INP) - v(INN) exceeds the threshold 2 * ITH * RE (RE = 1.75 kOhm rppd
* per side, 3.5 mV per uA of ITH); ITH = 0 puts the trip point at zero differential input.
* Signal path: 2 ns RC integration -> degenerated npn13G2 pair (8 separate instances a side,
* common centroid in layout) with tracking hv-NMOS cascodes and rppd loads -> hv-NMOS pair with
* hv-PMOS diode loads -> hv-PMOS/hv-NMOS mirrors to a current output -> hv-CMOS inverters.
* Hysteresis: one VBN unit (10 uA) steered by the output to a tap 300 Ohm above the tail in one
* emitter leg or the other: +-10 uA * 300 Ohm, 6 mV by design (about 7 mV measured), rppd-tracking.
* Bias: VBN unit sink sg13_hv_nmos w=2u l=2u (10 uA), VBP unit source sg13_hv_pmos w=8u l=2u (10 uA).
*
* VCE rule: the npn collectors sit under hv-NMOS cascodes whose gate GC is built from the tail
* node T (a diode-connected npn13G2, an hv-NMOS diode and 35 kOhm x 10 uA), so the collector
* follows the input common mode: VCB about +0.1 V, VCE about 0.8 V at balance, at most about
* 1.1 V on the cut-off side; each collector keeps a 100 kOhm bleed to its emitter so that no
* cascode is ever cut off.
*
.subckt comp INP INN ITHP ITHN OUT VBN VBP VDD VSS

* ---- input integration: (2 x 2k + 1k bridge) x 0.4 pF = 2 ns differential
XRIP INP BP VSS rppd w=2u l=15.2u      $ 2.0 kOhm series: with the 0.4 pF sets the 2 ns pole
XRIN INN BN VSS rppd w=2u l=15.2u      $ 2.0 kOhm, matched to XRIP
XCIN BP BN cap_cmim w=16.3u l=16.3u    $ 0.40 pF differential integration capacitor

* ---- input pair: 8 separate npn13G2 (Nx=1) a side, 7.7 uA each (62 uA a side at balance)
XQ1A C1 BP E1 VSS npn13G2 Nx=1         $ separate instances: the kit draws 10% area mismatch
XQ1B C1 BP E1 VSS npn13G2 Nx=1         $ per instance, so 8 a side give 1.3 mV pair sigma
XQ1C C1 BP E1 VSS npn13G2 Nx=1
XQ1D C1 BP E1 VSS npn13G2 Nx=1
XQ1E C1 BP E1 VSS npn13G2 Nx=1
XQ1F C1 BP E1 VSS npn13G2 Nx=1
XQ1G C1 BP E1 VSS npn13G2 Nx=1
XQ1H C1 BP E1 VSS npn13G2 Nx=1
XQ2A C2 BN E2 VSS npn13G2 Nx=1
XQ2B C2 BN E2 VSS npn13G2 Nx=1
XQ2C C2 BN E2 VSS npn13G2 Nx=1
XQ2D C2 BN E2 VSS npn13G2 Nx=1
XQ2E C2 BN E2 VSS npn13G2 Nx=1
XQ2F C2 BN E2 VSS npn13G2 Nx=1
XQ2G C2 BN E2 VSS npn13G2 Nx=1
XQ2H C2 BN E2 VSS npn13G2 Nx=1

* ---- emitter degeneration, 1.75 kOhm a side: threshold 2 x ITH x 1.75k = 3.5 mV/uA
XRE1A E1 H1 VSS rppd w=4u l=22.12u     $ 1.45 kOhm, emitter to hysteresis tap
XRE1B H1 T VSS rppd w=4u l=4.36u       $ 0.30 kOhm, tap to tail: 10 uA x 0.3k = 3 mV a side
XRE2A E2 H2 VSS rppd w=4u l=22.12u     $ 1.45 kOhm, matched to XRE1A
XRE2B H2 T VSS rppd w=4u l=4.36u       $ 0.30 kOhm, matched to XRE1B
XMT T VBN VSS VSS sg13_hv_nmos w=2u l=2u m=14   $ tail 140 uA (14 units): 10 uA from the GC branch, 16 uA of bleeds

* ---- threshold current: pin -> 5k -> 4 pF to VSS -> 5k -> emitter (7 MHz corner)
XRTP1 ITHP TP VSS rppd w=1u l=19.0u    $ 5 kOhm, first half of the ITHP filter
XRTP2 TP E1 VSS rppd w=1u l=19.0u      $ 5 kOhm, second half
XCTP TP VSS cap_cmim w=51u l=51u       $ 3.9 pF filter capacitor
XRTN1 ITHN TN VSS rppd w=1u l=19.0u    $ 5 kOhm, matched to the ITHP filter
XRTN2 TN E2 VSS rppd w=1u l=19.0u      $ 5 kOhm
XCTN TN VSS cap_cmim w=51u l=51u       $ 3.9 pF

* ---- hysteresis: one 10 uA unit steered to tap H2 (idle: threshold +3 mV) or H1 (fired: -3 mV)
XMH1 H1 F HS VSS sg13_hv_nmos w=2u l=0.45u      $ switch, on while fired (F high)
XMH2 H2 NB HS VSS sg13_hv_nmos w=2u l=0.45u     $ switch, on while idle (NB high)
XMHS HS VBN VSS VSS sg13_hv_nmos w=2u l=2u      $ 10 uA hysteresis current (one unit)

* ---- tracking cascode gate: GC = T + VBE + VGS + 10 uA x 35k
XMPB GC VBP VDD VDD sg13_hv_pmos w=8u l=2u      $ 10 uA bias for the GC stack (one VBP unit)
XRSH GC GX VSS rppd w=0.5u l=68.0u     $ 35 kOhm: 0.35 V, less the cascode's body effect: VCB about +0.15 V
XMDX GX GX GQ VSS sg13_hv_nmos w=2u l=0.5u      $ replica of the cascode VGS at 5 uA/um
XQDX GQ GQ T VSS npn13G2 Nx=1          $ diode-connected replica of the input VBE (VCE = VBE)
XCGC GC T cap_cmim w=14u l=14u         $ 0.3 pF: GC follows T at signal speed
XMC1 O1 GC C1 VSS sg13_hv_nmos w=14u l=0.5u     $ cascode, 70 uA at balance (5 uA/um)
XMC2 O2 GC C2 VSS sg13_hv_nmos w=14u l=0.5u     $ cascode, matched
XRB1 C1 E1 VSS rppd w=0.5u l=194.8u   $ 100 kOhm collector-emitter keep-alive: 8 uA at balance, 12 uA cut off
XRB2 C2 E2 VSS rppd w=0.5u l=194.8u   $ matched; a resistor (0.2% sigma) rather than a 2% MOS unit bleed

* ---- loads: 70 uA x 9k = 0.63 V drop at balance; gain 9k / (1.75k + re) = 4.1
XRL1 VDD O1 VSS rppd w=2u l=69.3u      $ 9.0 kOhm load, side 1: 0.6 V of room above the cascode at ss_cold
XRL2 VDD O2 VSS rppd w=2u l=69.3u      $ 9.0 kOhm load, side 2

* ---- second stage: hv-NMOS pair with hv-PMOS diode loads (gain gm_n/gm_p about 2, fast), 100 uA
XM3 D3 O1 S2 VSS sg13_hv_nmos w=20u l=1u        $ 50 uA; W x L = 20 um2: 2.2 mV pair sigma, /4.1 at the input
XM4 D4 O2 S2 VSS sg13_hv_nmos w=20u l=1u        $ matched
XMS2 S2 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10 $ tail 100 uA (10 units)
XMP3 D3 D3 VDD VDD sg13_hv_pmos w=20u l=1u      $ diode load, 50 uA at VSG about 1.1 V; L=1u for low CLM in the mirrors
XMP4 D4 D4 VDD VDD sg13_hv_pmos w=20u l=1u      $ diode load, matched

* ---- third stage: mirrors to a rail-to-rail current output Y (high while fired), 2 x 25 uA
XMP5 Y3 D3 VDD VDD sg13_hv_pmos w=10u l=1u      $ copies I(M3) 1:2 (25 uA): half the load on D3, Y
XMN6 Y3 Y3 VSS VSS sg13_hv_nmos w=5u l=1u       $ NMOS mirror diode, 25 uA; small: Y is the slow node
XMN7 Y Y3 VSS VSS sg13_hv_nmos w=5u l=1u        $ sinks I(M3) at Y
XMP6 Y D4 VDD VDD sg13_hv_pmos w=10u l=1u       $ sources I(M4) at Y: Y rises when INP - INN passes the trip

* ---- hv-CMOS output
XI1N N1 Y VSS VSS sg13_hv_nmos w=4u l=0.45u    $ N1 low while fired; skewed, trips near 1.0 V = VGS(XMN6),
XI1P N1 Y VDD VDD sg13_hv_pmos w=1u l=0.4u     $ where the mirrors balance: no systematic offset
XI2N OUT N1 VSS VSS sg13_hv_nmos w=2u l=0.45u   $ OUT drives the one-shot input (about 20 fF)
XI2P OUT N1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XI3N F N1 VSS VSS sg13_hv_nmos w=1u l=0.45u     $ F: hysteresis switch drive, high while fired
XI3P F N1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XI4N NB F VSS VSS sg13_hv_nmos w=1u l=0.45u     $ NB: complement of F for the idle-side switch
XI4P NB F VDD VDD sg13_hv_pmos w=2u l=0.4u
CW1 OUT VSS 5f                          $ wire load, estimated: output route to the one-shot
.ends comp
