# Butrel: block interfaces

The ports, levels and polarities that the leaf cells agree on, so that each block can be designed
and benched alone. Values are design targets at typical (tt, 3.3 V, 27 C) with the range the
neighbour must accept over the corners; the measured values are in the datasheet.

## Signal polarity
Electrons arrive on the tube's anode, so charge leaves IN. The signal preamp's loop output SOS and
its level-shifted output POS then rise. Every stage after keeps the sign so that
v(cmp_p) - v(cmp_n) goes positive for a signal, and the comparator fires (HIT high) when that
difference exceeds the threshold.

## Bias distribution (cell bias)
| port | what it is | how a block uses it |
|---|---|---|
| IREF | 20 uA into the pin from the bench | - |
| VBN | gate of the hv-NMOS mirror | unit sink: sg13_hv_nmos w=2u l=2u, source on VSS, carries 10 uA at every corner (ratio by multiples of the unit) |
| VBP | gate of the hv-PMOS mirror | unit source: sg13_hv_pmos w=8u l=2u, source on VDD, carries 10 uA at every corner (9.8 uA with the bench's 1 MOhm on IREF) |
| VCP | preamp cascode gate, fixed from VSS | gate of the dualpre hv-NMOS cascodes |
| VCD | cascode gate for the diffstage and shaper pairs, fixed from VSS | about 2.4 V at tt; gate of their hv-NMOS cascodes |
| VBT (cell ptat) | gate of a PTAT unit sink, joined to the VBN ports of diffstage and shaper in butrel.sp | the same unit as VBN: 9.5 uA at 27 C, proportional to absolute temperature over an rppd (6.6 uA ss_cold, 13.3 uA ff_hot), so each degenerated pair's re stays a fixed share of its rppd degeneration (review of the first cut, C3) |

A block's mirror devices copy the unit exactly (same w, l; multiples as separate devices or m).

## Chain
| net (butrel.sp) | from | to | DC level | signal |
|---|---|---|---|---|
| IN, IND | pins | dualpre | VBE of the input npn (0.65 to 0.9 V) | tube current |
| SOS, FBS / SOD, FBD | dualpre loop output / feedback return | joined in butrel.sp | VBE | rises for a signal (SOS) |
| VRS, VRD | railfilt (one a preamp) and dualpre's rail bypass | dualpre | about 0.3 V under VDD | filtered rail |
| POS, POD | dualpre | diffstage | about 1.6 V (1.43 to 1.73 V) | POS rises for a signal; the signal preamp's Rf is 7 kOhm |
| dp, dn | diffstage | shaper | VDD - 0.63 V | dp - dn rises for a signal; gain 6, fitted with the shaper's pole-zero ladder |
| shp, shn | shaper | blr | about 1.8 V (follows VDD; blocked by the couplers) | shp - shn rises; limits near 1 V differential |
| cmp_p, cmp_n | blr | comp | 1.6 V common mode (1.3 to 1.9 V) | cmp_p - cmp_n rises for a signal |
| ITHP, ITHN | pins | comp | ITHP: an NMOS diode over 25 kOhm rppd behind 5 kOhm (not remeasured); ITHN about 0.76 V at 10 uA | bench pushes ITH into ITHP and draws ITH out of ITHN; positive ITH raises the threshold by ITH x 1.43 kOhm x (1 + (rppd/rhigh)^2) at the comparator's input, 2.9 mV per uA at tt (review of the core, E1) |
| fire | comp | oneshot | CMOS, VSS to VDD | high while above threshold |
| HIT | oneshot | pin | CMOS, VSS to VDD | high for at least 5 ns a fire |
