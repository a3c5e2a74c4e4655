# Butrel: review table

The design review of the plan (ten findings, D1 to D10) and a second review of the plan (three
cases, R1 to R3), each with the test or run in this project that answers it and what that run
shows now. "signoff run" is the whole run of signoff/butrel.toml on the schematics (no layout
yet); its figures are in README's table, from the run named there.

## Design review D1 to D10

| # | finding | answered by | what it shows now |
|---|---|---|---|
| D1 | preamp output at VBE leaves the diffstage no headroom; headroom sets the preamp current | dualpre: hv-PMOS current source mirrored from bias carries all of Ic, separate level-shifted output POS; the gain row at every corner | doc/review_tables.md (D1): idle levels of dualpre and diffstage at ss_cold, tt and ff_hot from a transient; gain row in README |
| D2 | gain budgeted by peak gains | gain by area: diffstage 6 x shaper 7 x 1.55 x 3.8, pole-zero loss included; pulse20 at every corner | gain row in README (every corner); doc/review_tables.md (D2), the gain by stage at ss_cold, tt and ff_hot |
| D3 | 22 pF against 7 pF turns ripple differential | 15 pF of cap_cmim on IND inside dualpre; ripple bench (both squares) at every corner; loop bench with each loop's own load; the mismatch ripple rows (R1) | ripple rows in README; phase margins of both loops in README |
| D4 | a fixed-current bridge cannot meet undershoot | blr: output-sensing bridge (10 uA + 4 x I_A of a sense pair), as in the ASDBLR paper, section II; recovery bench at every corner | recovery and undershoot rows in README; doc/review_tables.md (D4) and doc/plots/bridge120.png, the bridge's diode currents through a 120 fC pulse |
| D5 | gain and threshold drift as R^4/T^3 | degenerated pairs (gain RL/RE) in diffstage, shaper and comp; threshold 2 x ITH x 1.75 kOhm rppd in the comparator's degeneration; the project's row threshold_range (1 to 4 fC at every corner); chain and double at every corner | threshold_range, function and double_pulse in README |
| D6 | a cut-off cascode creeps up | every npn13G2 collector under an hv-NMOS cascode with a keep-alive bleed (dualpre, diffstage, shaper, comp); VCP and VCD fixed from VSS; stress and startup print vce_max and the worst instance | vce_signal and vce_startup in README (worst instance in each run's log) |
| D7 | overload reverse-biases bridge diodes and comparator inputs | the shaper's last pair limits at 1.0 V differential; stress prints vbe_rev_max, the project's row vbe_rev at most 1.5 V | vbe_rev in README |
| D8 | one-shot margin at the fast corner | oneshot timed for 8.2 ns at tt (rppd x cap_cmim, reset switch); chain's fire_width at every corner, with near-threshold pulses | fire_width in README |
| D9 | large devices do not reduce npn mismatch | comparator pair of 8 separate Nx=1 instances a side; each bridge diode 4 separate instances; preamp input 8 separate Nx=10 instances a preamp; offset bench, 30 samples | offset_sigma in README; the datasheet's offset histogram is not drawn yet (no datasheet) |
| D10 | small-charge figures over the 20 fC gain read low | noise, recovery, ripple and offset divide by their own 2 fC pulse's gain and print it (gain2_mv_fc) | every such bench prints gain2_mv_fc beside its figure |

## Second review of the plan, R1 to R3

| # | case | held for the plan? | answer in this project | state |
|---|---|---|---|---|
| R1 | the ripple rows run without mismatch, so the two loops cancel perfectly by construction | yes: only the offset bench ran mismatch samples | the project's rows ripple_charge_mismatch and ripple_hits_mismatch run the ripple bench on 10 fixed-seed mismatch samples at tt and hold every sample (10, not 30, to keep CI near its 30 minutes) | fixed: figures in README |
| R2 | fire_width passes with a dead one-shot: the narrowest judged fire is a 4 fC pulse, which the comparator alone holds above 5 ns | yes | chain adds isolated 1.5, 2, 2.5, 3 and 3.5 fC pulses at every corner, and every fire in the run counts in width_min_ns (fire_errors still judges only 1, 4, 20 and 120 fC) | fixed |
| R3 | the one-shot has no recovery time: a fire soon after a release starts from a partly charged capacitor | yes, for the usual RC-delayed-copy one-shot | the one-shot resets its timing capacitor at every fire's leading edge through an hv-NMOS switch held by a latch until the capacitor is empty, so every fire times from an empty capacitor (block bench: a second 1.5 ns fire 3, 5 and 10 ns after a release gives 7.85 to 8.46 ns at tt, 6.51 ns at worst over the corners); chain has a 2.5 fC pulse 30 ns after a 20 fC pulse, counted in width_min_ns | fixed (the reset is at the next fire's edge rather than within 2 ns of the release; the width it protects is judged) |

## Review of the first cut, C1 to C8

The review of the whole channel as it first landed (schematic, five corners). Each finding with
what answers it here and the run that shows it. "Whole run" is the signoff run of
signoff/butrel.toml named in README, on the schematics.

| # | finding | answered by | run that shows it |
|---|---|---|---|
| C1 | ENC over 0.5 fC at four corners; the channel counts its own noise at its threshold | the dummy preamp's balance capacitor removed: the dummy has its own feedback (3.5 kOhm in band, 7 kOhm at DC) and a ripple injector from its rail into its load node, so its series noise counts a third of what it did; a current bypass beside each rail lets railfilt's resistor be 1 kOhm (a quieter rail); the load rppd AC-coupled to VSS; eight input instances at 2.6 mA a preamp; Rf 7 kOhm; the restorer's baseline current halved (2 fC gain 19.2 to 23.7 mV/fC); the later stages' gain flat (C3). Noise table by contributor: doc/noise_table.md (doc/noise_table.py, one .noise run a corner). Noise hits: measure/noisehits.py (Rice's formula at the decision node against the static trip of benches/noisehits.sp), the stretch row noise_hits | enc and noise_hits rows in README's whole run; attempts in doc/failures.md (ENC) |
| C2 | the comparator's input pair saturates at 3.0 V | comp: loads and cascode gate so that the whole tail leaves room at 3.0 V (largest forward VBC of the pair 0.33 V at ss_hot, 0.80 V before); the project's row vbc_fwd (largest forward base-collector voltage of any npn13G2 under pulses up to 120 fC, at most 0.4 V, worst instance logged by measure/npn.py) | vbc_fwd in README's whole run (stress bench, every corner) |
| C3 | gain and threshold drift with temperature (D5 at its cause) | cells/ptat.sp: a delta-VBE cell (area ratio 20, its own start-up) biases every degenerated pair of diffstage and shaper, so re stays a fixed share of each pair's rppd degeneration; nominal ITH 8.2 uA for 2.0 fC at tt; threshold_range tightened to 1.7 to 2.3 fC at every corner | threshold (2.009 fC at tt) and threshold_range, gain, double_pulse, function in README's whole run; `signoff sim threshold` at each corner during the ITH search (benches/stimulus.inc) |
| C4 | headroom at 3.0 V in diffstage, the shaper's cascodes and the preamp's PMOS source | diffstage: wider cascodes and VCD raised (idle VBC at most 0.14 V, 0.30 V with 120 fC; 0.35 V idle before); shaper: loads and VREF (largest forward VBC 0.20 V); dualpre: the rail bypass keeps the rail at 2.72 V at ss_cold (2.52 V before), XMp keeps 0.62 V through a 120 fC pulse against 0.46 V of saturation voltage; the project's rows overload_refire and overload_errors (after a 1.2 pC pulse, a 4 fC pulse 300 ns later fires exactly once and nothing else fires) | vbc_fwd, overload_refire and overload_errors in README's whole run; idle levels in doc/review_tables.md (D1) |
| C5 | the tube delivers 4.3% less than its label | benches/stimulus.inc scales A by ln 7.5 + 1 - 5 ln 1.2 so that the first 8 ns, the 0.2 ns ramp included, carry Q; tests/test_stimulus.py runs the stimulus alone in ngspice and integrates its current (2 and 20 fC within 0.2%) | pytest in CI |
| C6 | loop gain returns above 1 at 2.5 to 20 GHz | the path is the feedback capacitor Cf: in copies of the loop bench at tt (first cut), removing Cf takes the loop gain's magnitude under 0.25 from 1 to 200 GHz, while taking the level shifter's gate off SO or the PMOS source's gate capacitor away changes nothing; the loop bench now prints the least magnitude of 1 + T over the whole sweep to 20 GHz, and the project's rows loop_vm_signal and loop_vm_dummy hold it at 0.5 or more. With the dummy's new feedback (Cf 0.11 pF) the dummy loop's extracted curve came within 0.17 of -1 at 20 GHz at ff_cold (0.25 on the schematic, 13 GHz); a 2 kOhm rppd in series with the dummy's Cf (XRc) takes the least magnitude of 1 + T to 0.95 or more at every corner on the extraction, with 96 deg of phase margin or more (doc/failures.md, attempt 1) | loop rows in README's whole run, on the extracted dual preamp, sweep to 20 GHz |
| C7 | noise is read before the comparator's own filter | the enc row stays at cmp_p - cmp_n, where the specification puts it; the noise-hit rate reads the decision node behind the comparator's 2 ns filter (xcmp.bp - xcmp.bn) against the static trip at that node | noisehits bench in README's whole run |
| C8 | stale or missing records | railfilt's and dualpre's comments give the levels of their current runs; the review tables of D1 (idle levels at ss_cold, tt, ff_hot), D2 (gain by stage) and D4 (bridge currents through 120 fC, doc/plots/bridge120.png) are written by doc/review_tables.py from one review bench run a corner, which it names | doc/review_tables.md |

## Review of the drawn core and the model, E3 and E7 (the others: the open issue on noise, mismatch and the model)

| # | finding | answered by | what it shows now |
|---|---|---|---|
| E3 | model_peak could not fail: the model was fitted to the chain and scaled to its 20 fC peak | model/fit.py and model/fit_comp.py take each block's parameters from its own bench in benches/model/ (preamp, shaper, blr, comp, oneshot), with no fit to the channel's output and no rescale; rows model_peaking and model_gain2 beside model_peak; tests/test_model_rows.py puts one parameter at a time wrong by 2 | model_peak 4.65 to 6.89% over the five corners (model bench runs named in README and doc/failures.md); tp1 or tp2 doubled, rlo halved or vsg doubled stay inside the rows (listed misses in that test); model_small_gain 0.773 at ss_hot, the circuit's own ratio there (signoff/pending) |
| E7 | the model's comparator was not fitted | benches/model/comp.sp (static trips on a slow ramp and delays at +5 and +100 mV at the nominal ITH, loaded by the one-shot) and model/fit_comp.py; the one-shot's width from benches/model/oneshot.sp | trips 31.9 / 25.7 mV at tt (midpoint 28.8 mV); the model's release comes 2.5 to 5 ns before the cell's (its fit uses rising delays only; doc/failures.md) |

## Review of the drawn core, E2 and E5

| # | finding | answered by | what it shows now |
|---|---|---|---|
| E2 | the ripple row missed under mismatch at ff_hot (0.258 fC); the mismatch rows ran at tt only | ripple_charge_mismatch and ripple_hits_mismatch run ten samples at every corner (after the fix below, tt's nominal figure is the lowest of the five); the cause, found in copies of the ripple bench at ff_hot (doc/failures.md, "Ripple under mismatch"): the dummy's ripple injector over-fed at ff_hot, and the bench's 1 pF on IREF rectified in the reference diode under the ground square; XRX 1.25 -> 2.0 kOhm (cells/dualpre.sp, layout/core.py) and 7.35 pF from IREF to VSS (cells/bias.sp) | worst sample 0.132 fC (tt), 0.164 (ss_cold), 0.207 (ss_hot), 0.117 (ff_cold), 0.131 (ff_hot), no false hits (signoff sim ripple, extracted core; 0.261 fC at ff_hot sample 9 before); ss_cold sample 4 finds no operating point (the ptat cell's XQA1), so both rows stand on signoff/pending |
| E5 | the squares only rose, the supply never dipped under its nominal; stress had the supply square only | benches/stimulus.inc: each square rides on a centring step (0 at the start, -25 mV 150 ns before the square), so it swings +-25 mV about its pin's nominal; the stress bench runs its pulses under each square in turn | stress rows met at all five corners with both squares: vbc_fwd 0.366 V at ss_hot (ground square), vce 1.326 V, vbe_rev 0.330 V (signoff sim stress) |
