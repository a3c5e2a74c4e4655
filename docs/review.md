# Butrel: review table

The design review of the plan (ten findings, D1 to D10) and a second review of the plan (three
cases, R1 to R3), each with the test or run in this project that answers it and what that run
shows now. "signoff run" is the whole run of signoff/butrel.toml on the schematics (no layout
yet); its figures are in README's table, from the run named there.

## Design review D1 to D10

| # | finding | answered by | what it shows now |
|---|---|---|---|
| D1 | preamp output at VBE leaves the diffstage no headroom; headroom sets the preamp current | dualpre: hv-PMOS current source mirrored from bias carries most of Ic, separate level-shifted output POS; benches/blocks/dualpre.sp prints the operating point from a transient; the gain row at every corner | POS 1.58 V tt, 1.72 V ss_cold (block runner); Ic 2.13 mA tt, 1.94 mA ss_cold a preamp; gain row at every corner in README. The operating-point table for ff_hot is in the block bench's output, not yet in docs |
| D2 | gain budgeted by peak gains | gain by area: diffstage 6 x shaper 7 x 1.55 x 3.8, pole-zero loss included; pulse20 at every corner | gain row in README (every corner); the gain-by-stage table is not written yet |
| D3 | 22 pF against 7 pF turns ripple differential | 15 pF of cap_cmim on IND inside dualpre; ripple bench (both squares) at every corner; loop bench with each loop's own load; the mismatch ripple rows (R1) | ripple rows in README; phase margins of both loops in README |
| D4 | a fixed-current bridge cannot meet undershoot | blr: output-sensing bridge (10 uA + 4 x I_A of a sense pair), as in the ASDBLR paper, section II; recovery bench at every corner | recovery and undershoot rows in README; the bridge-current plot of a 120 fC pulse is not drawn yet |
| D5 | gain and threshold drift as R^4/T^3 | degenerated pairs (gain RL/RE) in diffstage, shaper and comp; threshold 2 x ITH x 1.75 kOhm rppd in the comparator's degeneration; the project's row threshold_range (1 to 4 fC at every corner); chain and double at every corner | threshold_range, function and double_pulse in README |
| D6 | a cut-off cascode creeps up | every npn13G2 collector under an hv-NMOS cascode with a keep-alive bleed (dualpre, diffstage, shaper, comp); VCP and VCD fixed from VSS; stress and startup print vce_max and the worst instance | vce_signal and vce_startup in README (worst instance in each run's log) |
| D7 | overload reverse-biases bridge diodes and comparator inputs | the shaper's last pair limits at 1.0 V differential; stress prints vbe_rev_max, the project's row vbe_rev at most 1.5 V | vbe_rev in README |
| D8 | one-shot margin at the fast corner | oneshot timed for 8.2 ns at tt (rppd x cap_cmim, reset switch); chain's fire_width at every corner, with near-threshold pulses | fire_width in README |
| D9 | large devices do not reduce npn mismatch | comparator pair of 8 separate Nx=1 instances a side; each bridge diode 4 separate instances; preamp input 4 separate instances; offset bench, 30 samples | offset_sigma in README; the datasheet's offset histogram is not drawn yet (no datasheet) |
| D10 | small-charge figures over the 20 fC gain read low | noise, recovery, ripple and offset divide by their own 2 fC pulse's gain and print it (gain2_mv_fc) | every such bench prints gain2_mv_fc beside its figure |

## Second review of the plan, R1 to R3

| # | case | held for the plan? | answer in this project | state |
|---|---|---|---|---|
| R1 | the ripple rows run without mismatch, so the two loops cancel perfectly by construction | yes: only the offset bench ran mismatch samples | the project's rows ripple_charge_mismatch and ripple_hits_mismatch run the ripple bench on 10 fixed-seed mismatch samples at tt and hold every sample (10, not 30, to keep CI near its 30 minutes) | fixed: figures in README |
| R2 | fire_width passes with a dead one-shot: the narrowest judged fire is a 4 fC pulse, which the comparator alone holds above 5 ns | yes | chain adds isolated 1.5, 2, 2.5, 3 and 3.5 fC pulses at every corner, and every fire in the run counts in width_min_ns (fire_errors still judges only 1, 4, 20 and 120 fC) | fixed |
| R3 | the one-shot has no recovery time: a fire soon after a release starts from a partly charged capacitor | yes, for the usual RC-delayed-copy one-shot | the one-shot resets its timing capacitor at every fire's leading edge through an hv-NMOS switch held by a latch until the capacitor is empty, so every fire times from an empty capacitor (block bench: a second 1.5 ns fire 3, 5 and 10 ns after a release gives 7.85 to 8.46 ns at tt, 6.51 ns at worst over the corners); chain has a 2.5 fC pulse 30 ns after a 20 fC pulse, counted in width_min_ns | fixed (the reset is at the next fire's edge rather than within 2 ns of the release; the width it protects is judged) |
