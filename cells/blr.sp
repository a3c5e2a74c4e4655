* blr: floating, output-sensing, fully differential diode-bridge baseline restorer (as in the
* ASDBLR paper, section II; design review D4, D7, D9).
* Two 8 pF cap_cmim couplers (INP->OUTP, INN->OUTN) and a bridge of four diodes across OUTP/OUTN:
* D1 T->OUTP, D2 T->OUTN, D3 OUTP->B, D4 OUTN->B, each diode four separate diode-connected
* npn13G2 instances (common centroid ABCD/DCBA around the bridge's centre; the kit draws
* mismatch per instance, D9). T is fed by hv-PMOS sources on VDD, B drained by hv-NMOS sinks on
* VSS: the outputs have no other DC path to either rail, so ground bounce reaches them only as
* common mode.
* Bridge current (into T, out of B):  I = I_CM + 3 x I_A (4 x I_A in the first cut)
*   I_A: the OUTN-side current of a 1:2 hv-NMOS sense pair on the outputs (40 uA tail):
*   baseline  I_A = 10.3 uA -> 36 uA, 18 uA per diode: 1.4 kOhm across the outputs, 5.8 ns with
*             the couplers by hand (blr_cmloop's operating point, tt: I_A 10.3 uA, 5.2 uA of I_CM
*             into T, 36.2 uA; the first cut's x4 mirrors gave 49 uA, 1 kOhm and 4 ns, and passed
*             the 2 fC pulse at 0.66 of the 20 fC pulse's gain: review of the first cut, C1)
*   own polarity (OUTP > OUTN)  I_A -> 0 -> 4 to 5 uA, all in D2 and D3: couplers barely discharged
*   reversed (OUTN > OUTP)      I_A -> 40 uA -> 125 uA by hand, 3.5 x baseline: the overshoot is
*   cut short (benches/blocks/blr.sp, tt: 38.2 uA at baseline, 3.7 uA least during a 120 fC pulse;
*   its undershoot steers the pair only part way, 45.4 uA at most)
* Common mode: a slow loop, an hv-NMOS pair comparing the outputs (gates in parallel) with a 1.6 V
* reference (a VBP-mirrored 20 uA in 80 kOhm rppd), sets I_CM: its output side's current
* (5 uA at balance) is mirrored out of B, its reference side's into T, each through a 200 ns RC,
* so OUTP/OUTN sit near the reference; the outputs' common-mode capacitance (18 pF) is its
* dominant pole. Its gain is only about 3 at DC: the short steering mirrors' output conductance on T
* and B (7.9 uS, XNS 5.9 of it, at ff_hot) loads the outputs' common mode against about 25 uS from
* the pair, so the outputs sit 35 to 90 mV under the reference (1.519 V against 1.554 V at tt). Unity
* gain at 0.18 to 0.30 MHz, under the 200 ns poles: 88 to 92 deg of phase margin, least |1 + T|
* 0.85 to 0.86 (benches/blr_cmloop.sp at every corner, working tree after e9f1fec; review of the
* core, E4).
* A dummy sense pair mirrors the sense pair's gate loads, so OUTP and OUTN carry equal capacitance.
* Ports: INP/INN from the shaper (any DC level, low impedance), OUTP/OUTN the comparator inputs
* (cmp_p, cmp_n) at 1.6 V, baseline OUTP - OUTN = 0; VBN, VBP bias gates (unit 10 uA each).
* Current from VDD: bridge 36 uA, sense and dummy tails 80 uA, mirrors about 10 uA,
* CM loop 10 + 5 uA, reference 20 uA: about 0.16 mA.
.subckt blr INP INN OUTP OUTN VBN VBP VDD VSS
* ---- couplers: 8.0 pF each, bottom plate (MINUS) on the shaper's low-impedance side
XCCP OUTP INP cap_cmim w=72.98u l=72.98u
XCCN OUTN INN cap_cmim w=72.98u l=72.98u
* ---- bridge: Nx=1 instances, 6.25 uA each at baseline (25 uA a diode)
XD1A T T OUTP VSS npn13G2 Nx=1
XD1B T T OUTP VSS npn13G2 Nx=1
XD1C T T OUTP VSS npn13G2 Nx=1
XD1D T T OUTP VSS npn13G2 Nx=1
XD2A T T OUTN VSS npn13G2 Nx=1
XD2B T T OUTN VSS npn13G2 Nx=1
XD2C T T OUTN VSS npn13G2 Nx=1
XD2D T T OUTN VSS npn13G2 Nx=1
XD3A OUTP OUTP B VSS npn13G2 Nx=1
XD3B OUTP OUTP B VSS npn13G2 Nx=1
XD3C OUTP OUTP B VSS npn13G2 Nx=1
XD3D OUTP OUTP B VSS npn13G2 Nx=1
XD4A OUTN OUTN B VSS npn13G2 Nx=1
XD4B OUTN OUTN B VSS npn13G2 Nx=1
XD4C OUTN OUTN B VSS npn13G2 Nx=1
XD4D OUTN OUTN B VSS npn13G2 Nx=1
* ---- sense pair: SA (gate OUTN) 1 part, SB (gate OUTP) 2 parts of w=10u l=0.5u: I_A about 0.26 of
* 40 uA at baseline (1/3 by area, less by the pair's moderate inversion); wide and short, so that
* 50 mV of signal steers it; 40 uA and a x3 mirror turn the bridge down within about 2 ns
XSA DA OUTN SS VSS sg13_hv_nmos w=10u l=0.5u
XSB VDD OUTP SS VSS sg13_hv_nmos w=20u l=0.5u
* tail: 4 VBN units
XST SS VBN VSS VSS sg13_hv_nmos w=2u l=2u m=4
* dummy pair, the mirror image of the sense pair, drains on VDD: equal gate load on OUTP and OUTN
XSAD VDD OUTP SSD VSS sg13_hv_nmos w=10u l=0.5u
XSBD VDD OUTN SSD VSS sg13_hv_nmos w=20u l=0.5u
XSTD SSD VBN VSS VSS sg13_hv_nmos w=2u l=2u m=4
* ---- steering mirrors: I_A into a PMOS diode, x3 into T, x1 to an NMOS diode, x3 out of B (XPS and
* XNS m=3 on the m=1 diodes XPD and XND). x3, not the first cut's x4: less bridge current at
* baseline, so the 2 fC pulse keeps more of its peak. The failures record (ENC, after the review of
* the first cut, attempt 2) calls this step x4 to x2 (2 fC gain 19.2 -> 23.7 mV/fC at tt, taken from
* these comments) and names no run with m=3: the cell landed at m=3 under comments that said x2
* (commit 3976336; review of the core, E8). Halving the sense tail instead gave the same gain, but
* one mismatch sample's operating point then failed.
* Small devices (w=2u l=0.5u PMOS, w=1u l=0.5u NMOS): 4 gates of about 2 fF each let I_A turn the
* mirrors off within a nanosecond or two when the signal arrives; unit-size gates took 10 ns or more.
XPD DA DA VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XPS T DA VDD VDD sg13_hv_pmos w=2u l=0.5u m=3
XPN NA DA VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XND NA NA VSS VSS sg13_hv_nmos w=1u l=0.5u m=1
XNS B NA VSS VSS sg13_hv_nmos w=1u l=0.5u m=3
* ---- common-mode loop: reference 20 uA (2 VBP units) x 80 kOhm = 1.6 V, filtered by 1 pF
XPR VRC VBP VDD VDD sg13_hv_pmos w=8u l=2u m=2
XRR VRC VSS VSS rppd w=0.5u l=155.42u
XCRC VRC VSS cap_cmim w=25.77u l=25.77u
* CM pair: both outputs (gates in parallel) against the reference (twice the width), one VBN unit
* tail (10 uA); long gates keep its gm low (slow loop)
XC1 DC OUTP SC VSS sg13_hv_nmos w=2u l=4u
XC2 DC OUTN SC VSS sg13_hv_nmos w=2u l=4u
XCR DR VRC SC VSS sg13_hv_nmos w=4u l=4u
XCT SC VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
* output side (5 uA at balance) mirrored out of B: outputs high -> more sink -> outputs down
XPCD DC DC VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XPCN NC DC VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XNCD NC NC VSS VSS sg13_hv_nmos w=1u l=0.5u m=1
* 100 kOhm x 2 pF (200 ns) before each copy: a pulse that steers the CM pair for 10 ns moves the
* bridge current by a few hundred nA only; the loop's unity gain stays well below this pole
XRNF NC NF VSS rppd w=0.5u l=194.34u
XCNF NF VSS cap_cmim w=36.46u l=36.46u
XNCS B NF VSS VSS sg13_hv_nmos w=1u l=0.5u m=1
* reference side (5 uA at balance) mirrored into T: outputs high -> less source
XPRD DR DR VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XRPF DR PF VSS rppd w=0.5u l=194.34u
XCPF PF VDD cap_cmim w=36.46u l=36.46u
XPRS T PF VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
* wire load, estimated: 20 fF on each bridge node
CWT T VSS 20f
CWB B VSS 20f
.ends blr
