Butrel design review table
==========================

Every finding of the four reviews, in one table: the design review of the plan (D1 to D10), a
second review of the plan (R1 to R3), the review of the first cut (C1 to C8), the review of the
drawn core and the model (E1 to E8) and the review of the charge-mode plan (T1 to T6). For each:
the failing case as the review gave it, its severity, the fix here (or the reason for none), and
the test or run that covers it now.

Severity: D1 to D10 and E1 to E3 are serious, E4 to E8 minor, as their reviews file them. The
review of the first cut, the second review of the plan and the review of the charge-mode plan give
no severity; theirs is labelled by reading each record: *serious* where the case fails or hides a
row of the specification, *minor* where it is a record, a margin or a bench's reach.

"Whole run" is the last whole signoff run of signoff/butrel.toml that README's table names (every
row on the drawn core's extraction); a named bench run is ``signoff sim signoff/butrel.toml BENCH
--corner C`` at the commit given. The design failures and attempts behind each fix are in the
design failures record (doc/failures.md).

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 26 26

   * - #
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - D1
     - Preamp output sits at VBE, so the diffstage has no headroom
     - IN has no DC path, so the feedback node sits at VBE; diffstage emitters at 0 +- 30 mV; the
       preamp current then depends on headroom (0.6 to 2.0 mA for a 1.3 mA design)
     - serious
     - dualpre: an hv-PMOS source mirrored from bias carries all of Ic; a separate level-shifted
       output POS for diffstage
     - gain row at every corner (whole run); idle levels of dualpre and diffstage at ss_cold, tt
       and ff_hot from a transient (review tables, D1; ``make review-tables``)
   * - D2
     - Gain budget multiplied peak gains
     - each integration lowers the peak: about 3.5 mV/fC, not 20
     - serious
     - gain budgeted by area (diffstage 6 x shaper 7 x pole-zero and bridge losses)
     - pulse20 at every corner (whole run); gain by stage at ss_cold, tt, ff_hot (review tables, D2)
   * - D3
     - 22 pF against 7 pF turns supply and ground ripple differential
     - 2 to 4.5 fC input-referred from the squares, above the threshold
     - serious
     - the dummy preamp has its own feedback (3.5 kOhm in band, 7 kOhm at DC) and a ripple
       injector from its rail into its load node, in place of the plan's 15 pF balance capacitor
       (review of the first cut, C1)
     - ripple bench (both squares) at every corner, and its mismatch rows (R1, E2); loop bench
       with each loop's own load (whole run)
   * - D4
     - A fixed-current symmetric bridge cannot meet undershoot
     - 4.3 to 6 fC undershoot after 120 fC
     - serious
     - blr: an output-sensing bridge (ASDBLR paper, section II): a sense pair steers the diode
       currents, x3 steering mirrors (E8)
     - recovery and undershoot rows at every corner (whole run); the bridge's diode currents
       through 120 fC (review tables, D4)
   * - D5
     - Gain and threshold drift as R^4/T^3
     - threshold 0.7 fC (ss_cold) to 5 to 7 fC (ff_hot) with undegenerated pairs
     - serious
     - degenerated pairs (gain RL/RE) in diffstage, shaper and comp; threshold 2 x ITH x 1.75 kOhm
       rppd; PTAT bias (C3)
     - threshold_range at every corner (1.7 to 2.3 fC); chain and double at every corner (whole
       run)
   * - D6
     - A cut-off cascode creeps up
     - VCE reaches 1.55 to 1.95 V in overload and at 105 C
     - serious
     - every npn13G2 collector under an hv-NMOS cascode with a keep-alive bleed; cascode gates
       fixed from VSS
     - vce_signal (stress) and vce_startup (startup) at every corner, naming the worst instance
       (whole run)
   * - D7
     - Overload reverse-biases the bridge diodes and comparator inputs
     - 1.6 to 2.2 V reverse on the off diodes with 120 fC
     - serious
     - the shaper's last pair limits at about 1 V differential; the benches print magnitudes
     - the project's row vbe_rev (at most 1.5 V, stress at every corner; whole run)
   * - D8
     - One-shot has 4% margin at the fast corner
     - 5.21 ns at ff before trip-point and edge shifts
     - serious
     - one-shot timed for about 8 ns at tt; its capacitor reset at each fire (R3)
     - fire_width at every corner with near-threshold pulses (chain; whole run)
   * - D9
     - Large devices do not reduce npn mismatch in this kit
     - a 10% area draw per instance whatever its Nx: 3.7 mV for a pair
     - serious
     - comparator pair of 8 separate instances a side; each bridge diode 4 instances; preamp input
       8 separate Nx=10 instances in a common-centroid array
     - offset_sigma, 30 fixed-seed samples at tt (whole run)
   * - D10
     - Small-charge figures divided by the 20 fC gain read low
     - ENC, offset and ripple up to 1.45 times low
     - serious
     - every fC figure but the gain row divides by its own bench's 2 fC gain
     - noise, offset, ripple and recovery print gain2_mv_fc beside their figure (whole run)
   * - R1
     - The ripple rows run without mismatch, so the loops cancel by construction
     - a 5% mismatch of the rail filters leaves about 0.7 fC peak-to-peak before shaping
     - serious
     - the project's rows ripple_charge_mismatch and ripple_hits_mismatch: the ripple bench on 10
       fixed-seed mismatch samples, every sample held; where they run: E2
     - those rows (whole run)
   * - R2
     - fire_width passes with a dead one-shot
     - the narrowest judged fire was a 4 fC pulse, which the comparator alone holds over 5 ns
     - serious
     - chain adds isolated 1.5 to 3.5 fC pulses; every fire counts in width_min_ns
     - fire_width at every corner (whole run)
   * - R3
     - The one-shot has no recovery time
     - a fire soon after a release times from a partly charged capacitor (about 2.5 ns)
     - serious
     - the timing capacitor is reset at every fire's leading edge through an hv-NMOS switch held
       by a latch until empty (the reset is at the next fire's edge, not within 2 ns of the
       release; the width it protects is judged)
     - chain's 2.5 fC pulse 30 ns after 20 fC, counted in width_min_ns (whole run)
   * - C1
     - ENC over 0.5 fC at four corners; the channel counts its own noise
     - ENC 0.52 to 0.6 fC on the first cut
     - serious
     - the dummy's own feedback and ripple injector (no balance capacitor), rail bypasses and a
       1 kOhm rail filter, eight input instances at 2.6 mA, Rf 7 kOhm, the restorer's baseline
       current halved; noise table by contributor (noise table, doc/noise_table.md)
     - enc at every corner (whole run); noise_hits: E1
   * - C2
     - The comparator's input pair saturates at 3.0 V
     - forward VBC 0.80 V at ss_cold
     - serious
     - comp: loads, cascode gate and an overload clamp leave the tail room at 3.0 V
     - the project's row vbc_fwd (at most 0.4 V; stress at every corner; whole run)
   * - C3
     - Gain and threshold drift with temperature
     - D5 still open at its cause
     - serious
     - cells/ptat.sp biases every degenerated pair; nominal ITH 8.2 uA; threshold_range tightened
       to 1.7 to 2.3 fC
     - threshold_range, gain, double_pulse, function at every corner (whole run)
   * - C4
     - Headroom at 3.0 V elsewhere in the signal path
     - diffstage, the shaper's cascodes and the preamp's PMOS source near saturation
     - serious
     - diffstage's cascodes and VCD, the shaper's loads and VREF, dualpre's rail bypass
     - vbc_fwd, overload_refire and overload_errors at every corner (whole run); idle levels
       (review tables, D1)
   * - C5
     - The tube delivers 4.3% less than its label
     - A = Q / ln 9 carries 0.957 Q in the first 8 ns
     - minor
     - the stimulus scales A by ln 7.5 + 1 - 5 ln 1.2
     - tests/test_stimulus.py integrates the stimulus in ngspice (pytest in CI)
   * - C6
     - Loop gain returns above 1 at 2.5 to 20 GHz
     - the phase margin reads only the first crossover
     - serious
     - the loop bench prints the least abs(1 + T) to 20 GHz; with Tian's current ratio corrected
       (row P1) no return above 1 remains
     - the project's rows loop_vm_signal and loop_vm_dummy (at least 0.5; whole run)
   * - C7
     - Noise is read before the comparator's own filter
     - the crossing rate read at cmp_p - cmp_n
     - minor
     - the noise-hit rate reads the decision node behind the comparator's input filter; ENC stays
       where the specification puts it
     - noisehits at every corner (whole run)
   * - C8
     - Stale or missing records
     - comments and review tables out of date
     - minor
     - the review tables written by doc/review_tables.py from one review bench run a corner,
       which they name
     - review tables (regenerated: E6)
   * - E1
     - The channel counts its own noise at ff_hot
     - 1.87e5 crossings a second at the nominal ITH: trip 29.7 mV over 8.46 mV, 3.51 sigma
     - serious
     - ranked by a noise table by contributor at ff_hot at the comparator input and its decision
       node: cells/comp.sp takes ITHP through two mirrors, each an rppd diode copied into an rhigh
       output, so the trip rises at the fast passive corner where the gain rises (x1.67 of that
       half at ff_hot); a second RC section (4 kOhm, 0.15 pF) as the channel's last noise filter;
       1:1 third-stage mirrors with a catch on Y for a faster decision; RE 1.43 kOhm to hold
       ss_hot's threshold under 2.3 fC. noise_hits is now a binding row. The front end was not
       changed (the table ranks it last of the three levers at ff_hot)
     - noise_hits at every corner: 496 Hz at ff_hot (4.89 sigma), 3.2 Hz at tt, 0.24 Hz at ss_hot
       (signoff sim noisehits, 6a7624f); 499 Hz at ff_hot after the ripple work was merged;
       threshold_range 1.892 (ff_cold) to 2.243 fC (ss_hot); attempts in the design failures
       record; noise table (doc/noise_table.md)
   * - E2
     - The ripple row is missed under mismatch at ff_hot
     - ff_hot sample 9: 0.258 fC against 0.25 fC
     - serious
     - the cause, found in copies of the ripple bench at ff_hot: the dummy's ripple injector
       over-fed there, and the bench's 1 pF on IREF was rectified in the reference diode under the
       ground square; XRX 1.25 to 2.0 kOhm (cells/dualpre.sp, layout/core.py) and 7.35 pF from
       IREF to VSS (cells/bias.sp). tt's nominal figure is then the lowest of the five, so the
       mismatch rows run at every corner
     - ripple_charge_mismatch and ripple_hits_mismatch, 10 fixed-seed samples at every corner: worst
       0.132 (tt), 0.164 (ss_cold), 0.207 (ss_hot), 0.117 (ff_cold), 0.131 fC (ff_hot; 0.261
       before), no false hits (signoff sim ripple, extracted core, 52c3a4c); in the whole run on
       b3d42ca all 50 samples held, worst 0.2064 fC at ss_hot sample 3 (at 52c3a4c ss_cold sample 4
       found no operating point; the design failures record)
   * - E3
     - model_peak cannot fail; the model's parameters are not from block simulations
     - with the rescale, tp1 x 10 still read 0.055%
     - serious
     - model/fit.py and model/fit_comp.py take each block's parameters from its own bench in
       benches/model/ with its next stage's load; nothing fitted or scaled to the channel's
       output; rows model_peaking and model_gain2 (within 10%)
     - model_peak, model_peaking, model_gain2 at every corner (whole run); tests/test_model_rows.py
       puts one parameter at a time wrong by 2 (four of its cases are listed misses)
   * - E4
     - The stability of two feedback loops is not shown
     - no bench for the restorer's common-mode loop or the PTAT cell's loop
     - minor
     - loop benches broken by Tian's method inside the whole channel: benches/blr_cmloop.sp (the
       restorer's common-mode pair's gates) and benches/ptat_loop.sp (the PTAT cell's positive
       loop); their cells with one gate moved are written by benches/loop_cells.py. Found on the
       way: the common-mode loop's gain is only 2.7 to 3.3 at DC (the steering mirrors' output
       conductance), so the outputs sit 35 to 91 mV under their reference; recorded, not changed
     - the project's rows blr_cm_pm (at least 50 deg: 87.9 to 91.7 deg) and ptat_loop_gain (the share
       returned in phase at DC, under 1: 0.574 to 0.601), every corner (signoff sim of each bench at
       each corner, working tree after e9f1fec); tests/test_loops.py
   * - E5
     - The supply and ground squares only rise
     - the supply never dips under 3.0 V; the stress bench applied only the supply square
     - minor
     - each square rides on a centring step (0 at the start for the operating point, -25 mV
       150 ns before the square), so it swings +-25 mV about its pin's nominal (the ss corners see
       2.975 V); the stress bench runs its pulses under each square in turn
     - vce_signal, vbe_rev and vbc_fwd at every corner with both squares: vbc_fwd 0.366 V at ss_hot
       (ground square), vce 1.326 V, vbe_rev 0.330 V (signoff sim stress, 52c3a4c)
   * - E6
     - Stale records
     - the old review table named the 15 pF balance capacitor; the noise table predated XRc
     - minor
     - this table replaces the old one (D3 names the dummy's feedback); the noise table and the
       review tables regenerated on the extracted core
     - doc/noise_table.md (python3 doc/noise_table.py ff_hot tt on 31335f4, extracted core, with the
       decision node's table) and doc/review_tables.md (make review-tables on 8f22ace, extracted
       core); the README names each
   * - E7
     - The model's comparator is not fitted
     - vth 40 mV against a 31.9 mV trip at tt
     - minor
     - benches/model/comp.sp (static trips and delays at the nominal ITH, loaded by the one-shot)
       and model/fit_comp.py; the one-shot's width from benches/model/oneshot.sp
     - the model bench at every corner (whole run); tests/test_model_comp.py
   * - E8
     - The restorer's steering mirrors are x3, and their comments said x2
     - cells/blr.sp: XPS and XNS m=3 against m=1 diodes
     - minor
     - the comments of cells/blr.sp say x3 (I = I_CM + 3 x I_A) with the baseline currents of the
       common-mode loop bench at tt; no run named in the failures record chose 3 (the cell came to
       m=3 in commit 3976336 under comments that said x2), which the cell's comment says
     - the planted restorer-mirror fault (m=4, tests/faults/blr-mirror.patch): model_small_gain 0.775
       against 0.825 at tt (signoff sim model, 9e9e855); its catch is pending while the row misses
       at ss_hot without the fault (signoff/pending)
   * - T1
     - A change of MODE during a run-down locks HIT high or leaves a stale charge
     - MODE falling 200 ns into a 200 fC run-down leaves about 120 fC-equivalent
     - serious
     - cells/stretch.sp: in counting mode and until its bias-up detector says ready (about 0.9 us
       after the bias turns on) a reset switch holds the capacitor at VREF, arming is off and the
       busy state is gated out of HIT; arming only on the fire's rising edge from idle; the tails start
       soft and VCN ramps over 200 ns, so MODE's rise fires nothing (a false hit at MODE's rise in
       an earlier cut: doc/failures.md); when MODE falls the tails fade first, the bias holds about
       280 ns (the reset empties 0.8 pF in about 1 ns) and then VCN is pulled down with it, so MODE's
       fall fires nothing (a false hit 60 ns after MODE fell in an earlier cut: doc/failures.md). The logic's synchroniser and dropped first code are the
       next issue's
     - rows q_mode_stuck, q_mode_false and q_mode_missed (benches/qmode.sp: MODE cut in the gate
       and in the run-down, raised again at idle) and q_startup, q_startup_stuck and q_vce_startup
       (benches/qstartup.sp: the supply ramp with MODE high), every corner (whole run); the ramp
       stops in the simulator at ss_cold after three recorded attempts, so the q_startup rows are
       on signoff/pending with their figures at the four other corners
   * - T2
     - A pulse during the run-down corrupts the previous code
     - 20 fC 300 ns after 200 fC gives one code for about 226 fC
     - serious
     - arming only from idle; the input is steered off the capacitor from the gate's end until the
       run-down ends, so a pulse then is lost (the dead time, in the datasheet's charge-mode curve)
       and adds no hit; the tap's ion tail, which moved a 20 fC width 1 us after 200 fC by 11 ns on
       the first cut, is taken down by the couplers' 100 ns high-pass (doc/failures.md)
     - rows q_pile_width, q_pile_hits and q_late (benches/qpile.sp), every corner (whole run)
   * - T3
     - The example logic fault cannot fail
     - a synchroniser short of a stage only moves tot_valid a cycle earlier
     - serious
     - none yet: the logic is not built (the next issue)
     - none yet (signoff/pending: charge-logic, logic_bench)
   * - T4
     - The project cannot add vddd to the corners
     - signoff refuses params on an included corner
     - minor
     - the locked corners carry vddd (the lock copied here); benches/stimulus.inc drives VDDD from
       it, MODE through 1 kOhm and HITD into 20 fF, and every deck's xdut line has the pins
     - signoff's lock check (whole run)
   * - T5
     - The power budget was stale
     - 26.0 mW at tt against the plan's 24 mW
     - minor
     - the stretcher's own current lines (its tails 2 x 143 uA, references, comparator, run-down;
       about 0.5 mA in charge mode) and its always-on gate bias (two units, 19 uA) in cells/stretch.sp;
       the level-down and the MODE pin's pull-down draw no static current from VDD
     - rows power (counting mode) and q_power (charge mode), tt (whole run)
   * - T6
     - Nothing compares the model's charge-mode width with the transistors'
     - the model's comparator and one-shot were unfitted
     - serious
     - the comparator and one-shot come from their own benches (E7); the model's stretcher (a busy
       state, the couplers' high-pass, a leaky-then-pure integrator, a gate and a run-down) from the
       stretcher's own bench (benches/model/stretch.sp, model/fit_stretch.py)
     - rows model_qwidth20 and model_qwidth200, tt (whole run)
   * - P1
     - Tian's current ratio had its sign swapped
     - dummy loop 47.8 deg at ss_cold
     - minor
     - sign corrected, with a known-answer test; the dummy's Cf 0.075 pF with 1 kOhm
     - pm_dummy and dualpre_pm, every corner (whole run); tests/test_measure.py
