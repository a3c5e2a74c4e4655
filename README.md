# Butrel

Butrel is a one-channel readout front end for gas proportional counter tubes on IHP SG13G2. It
fires at a 2 fC threshold with about 7 ns peaking, and sits on an industrial radiation-gauge chip
whose counters and serial logic share its supply and substrate. In place of the usual grounded,
single-ended baseline restorer it has a **floating, fully differential, output-sensing diode-bridge
restorer** after the shaper: the bridge has no DC path to ground, so ground bounce reaches it only
as common mode.

```
 IN ─┐                                  floating restorer
     ├─ dualpre ─ diffstage ─ PZ ─ shaper ═╤═ C ─┬─ bridge ─┬─ C ═╤═ comp ─ oneshot ─ HIT
 IND ┘    ▲ rails                           (differential)  no DC path to VSS     ▲ ITHP/ITHN
       railfilt ×2 ◄─ VDD        bias ◄─ IREF: tails, cascode gates, bridge current
```

Supply 3.0 to 3.6 V, -40 to 105 C. VDD must rise from zero over 100 us or longer, as in the startup
bench. A ramp of 1 us, or a power-down and return with 1 us edges, takes shaper pair 2 above the
1.5 V collector-emitter limit. Devices: sg13_hv MOS, npn13G2, rppd, rhigh, rsil and cap_cmim only.
Pins: IN (tube anode), IND (dummy input, 7 pF on the board), VDD, VSS, IREF (20 uA in), ITHP/ITHN
(differential threshold current), HIT (CMOS, at least 5 ns a fire). HIT can pulse while the supply
rises, so counting starts once the supply has settled. The nominal threshold current is
**ITH = 8.2 uA** pushed into ITHP and drawn out of ITHN: **2.008 fC at tt** by charge bisection,
1.914 fC (ff_cold) to 2.289 fC (ss_hot) over the corners (the whole run below, extracted core). The gain after
the preamps holds over temperature because the degenerated pairs are biased from a current
proportional to absolute temperature (cells/ptat.sp). The comparator's threshold scale is 2.9 mV
per uA at its input at tt; half of it goes as (rppd/rhigh)^2, so that the threshold in charge holds
where the passives make the gain rise, and noise crossings stay under 1 kHz at every corner (332 Hz
at ff_hot, the worst; the binding row noise_hits in the whole run below).

The core (railfilt, dualpre with its sixteen input devices in one common-centroid array, diffstage
with its pair as a cross-quad) is drawn by layout/core.py and judged by signoff/core.toml (DRC, LVS,
and one row a block on its extraction). Every row of the channel in signoff/butrel.toml runs on
those three blocks' extraction (`make extract`: Magic's netlists, capacitance only, with each
multi-finger MOS merged into one instance by layout/merge.py), the other blocks as schematics.

![the drawn core](doc/plots/core.png)

## Charge mode

With MODE high (pins MODE, VDDD and HITD follow HIT) each hit's width encodes the pulse's charge,
T0 + k Q, as a Wilkinson converter does: cells/stretch.sp integrates the preamps' output (ahead of
the pole-zero ladder, through a 100 ns high-pass that takes the tube's ion tail out) from the
pulse's start, a leaky integrator at idle that the fire switches to pure integration for a 22 ns
gate, then runs its 0.76 pF down with 1/12 of an IREF unit; HIT stays high from the fire to the
run-down's end. HITD is HIT on VDDD for the logic (cells/leveldown.sp). Figures, each from
the whole signoff run inside CI on a clean clone of 49762c5 (2026-12-24), at every corner unless
named:

- k 2.151 ns/fC at tt, 1.915 (ff_hot) to 2.345 (ss_cold): within -11% and +9% of tt; T0 47.4 ns at
  tt, 26.6 to 74.2 ns; INL 0.070% of full scale at tt; monotonic 4 to 200 fC at every corner.
  200 fC ends 478 ns after its fire at tt (qwidth at tt, signoff sim on the stretcher at 4aa528e):
  the dead time.
- A 20 fC pulse 1 us after 200 fC: within 0.76 to 2.20 ns of its width alone; 20 fC 300 ns after
  200 fC moves the first width by at most 0.02 ns and adds no hit.
- MODE turned over in the gate, in the run-down and at idle: no false, stuck or missed hit at any
  corner (the tails fade before the bias turns off: doc/failures.md).
- Width jitter at 20 fC, an estimate from .noise at idle (benches/qjitter.sp names its limits): at
  most 2.04 ns (ss_hot), 1.54 ns at best (ff_cold).
- Power in charge mode 28.0 mW at tt (counting mode 26.4 mW).
- The model against the transistors at tt: 1.20 ns at 20 fC, 2.96 ns at 200 fC (limit 5 ns).
- Open (signoff/pending): the supply ramp with MODE high gives one hit, no hit in the ramp and no
  stuck HIT at tt, ss_hot, ff_cold and ff_hot, and stops in the simulator at ss_cold after three
  recorded attempts (doc/failures.md); the logic that counts the width is the next issue.
- The channel's operating point now starts from benches/nodeset.inc, the channel's levels at tt,
  ss_cold and ff_cold written by benches/nodeset.py: from ngspice's own start the first Newton step
  went to NaN in every channel bench, and some mismatch samples then lost their operating point.
  A bench whose circuit is not the channel as it stands (the loop benches, the model's block
  benches) takes the few guesses of a supply ramp. In CI on 49762c5 every mismatch sample ran:
  offset_sigma 0.0919 fC (30 samples at tt), the ripple mismatch rows 0.2065 fC at worst (ss_hot
  sample 3) with no false hit in 50 samples; blr_cm_pm 87.9 to 91.7 deg and ptat_loop_gain 0.574 to
  0.601 at the five corners.

## Results

<!-- results: written by doc/readme_table.py -->
From the whole signoff run of 2026-12-24 inside CI (.ci/run) on a clean clone of commit 49762c5 (it ended SIGNOFF OPEN: every row it did not meet is on signoff/pending). The column 'Core in its run' says whether the row's run simulated the drawn core from its extraction: diffstage, dualpre, railfilt from their layout (`make extract`: Magic's netlists, capacitance only, multi-finger MOS merged by layout/merge.py), bias, blr, comp, leveldown, modein, oneshot, ptat, shaper, stretch as schematics with their estimated wire loads. In this run signoff's status column says 'on the schematic' for every row all the same (its notes name the blocks simulated from their SPICE netlists). Each row's limit, its worst figure and where, the least and greatest over the corners and samples, and its status as signoff printed it. Rows on signoff/pending are open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Core in its run |
|---|---|---|---|---|---|---|---|---|
| ENC at the comparator input, .noise with the restorer linearised at baseline | at most 0.5 | 0.46481 | fC | ff_hot | 0.26902 | 0.46481 | met on the schematic | extracted |
| Gain at the comparator input for a 20 fC pulse | at least 15 | 22.472 | mV/fC | ss_cold | 22.472 | 27.833 | met on the schematic | extracted |
| Largest distance from baseline from 40 ns after a 120 fC pulse on | at most 3 | 1.2736 | fC | ff_hot | 0.88281 | 1.2736 | met on the schematic | extracted |
| Undershoot after a 120 fC pulse | at most 3 | 1.7122 | fC | ss_hot | 0.96269 | 1.7122 | met on the schematic | extracted |
| Fires by a 4 fC pulse 30 ns after a 20 fC pulse (exactly one) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted |
| False hits under 50 mVpp 25 MHz square on the supply pin and on the ground pin | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Peak input-referred disturbance under the same supply and ground square waves | at most 0.25 | 0.055852 | fC | ss_hot | 0.015512 | 0.055852 | met on the schematic | extracted |
| Threshold offset sigma before trim, DC trip point, fixed-seed mismatch at typical | at most 0.35 | 0.091888 | fC | tt, sigma of 30 samples | 0.091888 | 0.091888 | met on the schematic | extracted |
| Power at typical | at most 30 | 26.436 | mW | tt | 26.436 | 26.436 | met on the schematic | extracted |
| Highest npn13G2 collector-emitter voltage under pulses, overload and supply square wave | at most 1.5 | 1.3261 | V | ss_hot | 1.1761 | 1.3261 | met on the schematic | extracted |
| Highest npn13G2 collector-emitter voltage during and after a slow supply ramp | at most 1.5 | 1.1565 | V | ss_hot | 1.0076 | 1.1565 | met on the schematic | extracted |
| Phase margin of the signal preamp loop with its tube and 22 pF | at least 50 | 72.104 | deg | ff_hot | 72.104 | 77.675 | met on the schematic | extracted |
| Phase margin of the dummy preamp loop with its 7 pF | at least 50 | 59.654 | deg | ff_cold | 59.654 | 67.753 | met on the schematic | extracted |
| Fires for a 20 fC pulse after a slow supply ramp (exactly one) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted |
| Threshold by charge bisection at the nominal threshold current | at least 1.7, at most 2.3 | 2.008 | fC | tt | 2.008 | 2.008 | met on the schematic | extracted |
| Peaking time at the comparator input for a 20 fC pulse | at least 6, at most 8 | 7.785 | ns | tt | 7.785 | 7.785 | met on the schematic | extracted |
| Wrong fire counts for 1, 4, 20 and 120 fC pulses (none, one, one, one) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Narrowest fire of the one-shot | at least 5 | 6.3844 | ns | ff_cold | 6.3844 | 10.788 | met on the schematic | extracted |
| Model's 20 fC peak at the comparator input against the transistors | at most 10 | 8.048 | % | ff_cold | 1.745 | 8.048 | met on the schematic | extracted |
| Failures of the charge-mode logic's self-checking bench around the channel model | at most 0 |  |  |  |  |  | not measured | no run |
| Unknown outputs of the charge-mode logic after reset (Icarus) | at most 0 |  |  |  |  |  | not measured | no run |
| Routing and DRC violations of the charge-mode logic after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured | no run |
| Worst setup slack of the charge-mode logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | no run |
| Worst hold slack of the charge-mode logic at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | no run |
| Worst setup slack of the charge-mode logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | no run |
| Worst hold slack of the charge-mode logic at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | no run |
| Time walk from 4 to 120 fC | at most 3 | 4.7756 | ns | ss_hot | 2.874 | 4.7756 | missed on the schematic (stretch) | extracted |
| Baseline shift at a 5 MHz Poisson rate (model) | at most 0.5 | 1.1032 | fC | ss_hot | 0.69005 | 1.1032 | missed on the schematic (stretch) | extracted |
| Largest reverse base-emitter voltage of any npn13G2 under pulses and overload, with the supply square and with the ground square (design review D7) | at most 1.5 | 0.30503 | V | ff_hot | 0 | 0.30503 | met on the schematic | extracted |
| Largest forward base-collector voltage of any npn13G2 under pulses up to 120 fC, with the supply square and with the ground square (review of the first cut, C2 and C4) | at most 0.4 | 0.33043 | V | ff_cold | 0.16073 | 0.33043 | met on the schematic | extracted |
| Fires by a 4 fC pulse 300 ns after a 1.2 pC pulse (exactly one; review of the first cut, C4) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted |
| Other wrong fire counts around a 1.2 pC pulse: before it, its own fire other than one, any after the 4 fC pulse's | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Threshold at the nominal threshold current at every corner (design review D5; review of the first cut, C3: 1.7 to 2.3 fC once the gain is flat over temperature) | at least 1.7, at most 2.3 | 2.289 | fC | ss_hot | 1.914 | 2.289 | met on the schematic | extracted |
| Peak input-referred disturbance under the supply and ground squares, every mismatch sample at every corner | at most 0.25 | 0.20645 | fC | ss_hot sample 3 | 0.0098983 | 0.20645 | met on the schematic | extracted |
| False hits under the supply and ground squares, every mismatch sample at every corner | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic | extracted |
| Noise crossings of the threshold at the nominal threshold current, Rice's formula at the comparator's decision node (review of the first cut, C1) | at most 1000 | 331.93 | Hz | ff_hot | 2.4903e-06 | 331.93 | met on the schematic | extracted |
| Least \|1 + T\| of the signal preamp loop over the whole sweep to 20 GHz (review of the first cut, C6) | at least 0.5 | 0.91475 |  | ff_hot | 0.91475 | 0.94436 | met on the schematic | extracted |
| Least \|1 + T\| of the dummy preamp loop over the whole sweep to 20 GHz (review of the first cut, C6) | at least 0.5 | 0.69284 |  | ss_cold | 0.69284 | 0.76373 | met on the schematic | extracted |
| Phase margin of the restorer's common-mode loop, broken at the CM pair's gates in the whole channel (review of the core, E4) | at least 50 | 87.888 | deg | tt | 87.888 | 91.661 | met on the schematic | extracted |
| Loop gain of the PTAT cell's positive-feedback loop at DC (1 Hz): the share returned in phase, under 1 (review of the core, E4) | at most 1 | 0.60111 |  | ff_cold | 0.57365 | 0.60111 | met on the schematic | extracted |
| The channel model's 20 fC peaking time at the comparator input against the transistors (review of the core, E3) | at most 10 | 3.012 | % | ss_cold | 0.05387 | 3.012 | met on the schematic | extracted |
| The channel model's 2 fC peak at the comparator input against the transistors (review of the core, E3) | at most 10 | 5.531 | % | ff_cold | 2.017 | 5.531 | met on the schematic | extracted |
| The channel model's charge-mode HIT width for 20 fC against the transistors (review of the charge-mode plan, T6) | at most 5 | 1.197 | ns | tt | 1.197 | 1.197 | met on the schematic | extracted |
| The channel model's charge-mode HIT width for 200 fC against the transistors (review of the charge-mode plan, T6) | at most 5 | 2.964 | ns | tt | 2.964 | 2.964 | met on the schematic | extracted |
| The channel model's 2 fC gain over its 20 fC gain at the comparator input (review of the first cut, C1) | at least 0.79 | 0.772 |  | ss_hot | 0.772 | 0.925 | missed on the schematic | extracted |
| Charge-mode HIT width rising with charge at every step from 4 to 200 fC (architecture, "Time-over-threshold mode": monotonic at every corner) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Charge-mode slope k of HIT width against charge by least squares over 4 to 200 fC, within 20% of typical's 2.1507 ns/fC (signoff sim qwidth, tt, the stretcher at 4aa528e, its post) at every corner (architecture, "Time-over-threshold mode") | at least 1.7206, at most 2.5809 | 1.9154 | ns/fC | ff_hot | 1.9154 | 2.345 | met on the schematic | extracted |
| Charge-mode width at zero charge, T0, by least squares over 4 to 200 fC (architecture, "Time-over-threshold mode": T0 at most 100 ns) | at most 100 | 74.227 | ns | ss_cold | 26.59 | 74.227 | met on the schematic | extracted |
| Charge-mode integral nonlinearity: the largest deviation of the width from its least-squares line, 4 to 200 fC, in % of k x 200 fC (architecture, "Time-over-threshold mode": 3% at tt) | at most 3 | 0.069543 | % | tt | 0.069543 | 0.069543 | met on the schematic | extracted |
| Width error of a 20 fC pulse 1 us after 200 fC against its width alone (architecture, "Time-over-threshold mode": within one 5 ns cycle) | at most 5 | 2.204 | ns | ss_hot | 0.76216 | 2.204 | met on the schematic | extracted |
| Width error of a 200 fC pulse with 20 fC 300 ns after it, in its run-down, against its width alone (review of the charge-mode plan, T2: within one 5 ns cycle) | at most 5 | 0.021315 | ns | ff_hot | 0.00015981 | 0.021315 | met on the schematic | extracted |
| HIT rising edges of 200 fC with 20 fC 300 ns after it (review of the charge-mode plan, T2: exactly one, the second pulse not counted) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted |
| HIT high at the end or longer than the longest legal width (600 ns) with MODE turned over in the gate, in the run-down and at idle (review of the charge-mode plan, T1) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| HIT rising edges with no tube pulse in the 20 ns before them, MODE turned over in the gate, in the run-down and at idle (review of the charge-mode plan, T1) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Tube pulses of the MODE bench with no HIT rising edge in the 20 ns after them, in counting mode after a gate cut short and in charge mode after a run-down cut short (review of the charge-mode plan, T1) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| HITs of a 20 fC pulse after a 100 us supply ramp with MODE high (review of the charge-mode plan, T1: exactly one) | at least 1, at most 1 |  |  |  |  |  | not measured | no run |
| HIT high 9 us after the supply ramp with MODE high, at the end, or longer than 600 ns (review of the charge-mode plan, T1) | at most 0 |  |  |  |  |  | not measured | no run |
| Highest npn13G2 collector-emitter voltage during and after a slow supply ramp with MODE high (architecture, "Time-over-threshold mode": the startup bench in both modes) | at most 1.5 |  | V |  |  |  | not measured | no run |
| Power at idle in charge mode: supply, VDDD and MODE pins, after the stretcher's bias has settled (architecture, "Time-over-threshold mode": at most 30 mW at tt) | at most 30 | 27.996 | mW | tt | 27.996 | 27.996 | met on the schematic | extracted |
| Highest npn13G2 collector-emitter voltage under pulses, overload and the supply and ground squares, in charge mode (architecture, "Time-over-threshold mode": the stress bench in both modes) | at most 1.5 | 1.3289 | V | ss_hot | 1.176 | 1.3289 | met on the schematic | extracted |
| Largest forward base-collector voltage of any npn13G2 under pulses up to 120 fC, supply and ground squares, in charge mode (architecture, "Time-over-threshold mode"; review of the first cut, C2 and C4) | at most 0.4 | 0.333 | V | ff_cold | 0.16194 | 0.333 | met on the schematic | extracted |
| Largest reverse base-emitter voltage of any npn13G2 under pulses and overload, supply and ground squares, in charge mode (architecture, "Time-over-threshold mode"; design review D7) | at most 1.5 | 0.30531 | V | ff_hot | 0 | 0.30531 | met on the schematic | extracted |
| rms jitter of the charge-mode width at 20 fC, estimated from .noise at the integrating node at idle and the run-down slope (architecture, "Time-over-threshold mode": under one 5 ns cycle); an estimate, not a transient noise run | at most 5 | 2.041 | ns | ss_hot | 1.5401 | 2.041 | met on the schematic | extracted |
<!-- end of results -->

## Commands

    make sim     # draws and extracts the core, then the channel at typical for a 20 fC pulse: gain, peaking, fire time; doc/plots/pulse20.png
    make test    # pytest, the layout, signoff run on every configuration in signoff/, the open list

Also `make bench B=noise C=ss_hot` (one row bench at one corner), `make block B=dualpre C=tt`
(one block bench of benches/blocks/), `make layout` (build/layout/*.gds from layout/core.py),
`make extract` (build/extracted/: the three drawn blocks' netlists that signoff/butrel.toml
simulates; `signoff run signoff/butrel.toml` needs it first, as `make test` does),
`make nodeset` (benches/nodeset.inc, the channel's levels at tt, ss_cold and ff_cold as starting
guesses for every channel bench's operating point, from benches/nodeset.py; after a circuit change),
`make core-plot` (doc/plots/core.png from that GDS), `make review-tables` (doc/review_tables.md
and doc/plots/bridge120.png, design review D1, D2 and D4, on the extracted core after `make extract`:
`python3 benches/blocks/run.py BENCH --extracted` puts a block bench together as the rows do, the
three drawn blocks from build/extracted/) and `python3 doc/noise_table.py`
(doc/noise_table.md, the noise by contributor at tt and ff_hot). CI (.ci/run, which installs the Python
packages and runs `make test`) ran last on a clean clone of commit 49762c5 with an empty HOME on
2026-12-24 (8 cores) and passed (`make test` 3634 s): 237 pytest cases passed and 4 listed misses
failed as expected (xfail, tests/test_model_rows.py); signoff/butrel.toml ended SIGNOFF OPEN (spec
check 2979 s, faults 490 s), every row it did not meet on signoff/pending; signoff/core.toml ended
SIGNOFF PASS (DRC, LVS, extraction, dualpre_pm 61.1 to 68.7 deg and railfilt_att 18.8 to 21.9 dB
over the corners). The specification's check aims at 30 minutes (signoff/pending, ci-time).

## What it needs

- **signoff**, the project's sign-off tool (installed on the machine, `signoff help`). It runs the
  benches at the corners and mismatch samples of the specification and judges every row, and for
  the drawn core DRC (KLayout), LVS and extraction (Magic and Netgen). Its last line is the verdict:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
  signoff/pending; CI passes on OPEN and fails on FAIL or ERROR.
- ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT with its KLayout PCells,
  KLayout (`klayout -zz`), Python 3.11 with numpy, pytest and matplotlib (requirements.txt; .ci/run
  installs them).

## Layout of the repository

- cells/: one subcircuit a file (bias, ptat, railfilt, dualpre, diffstage, shaper, blr, comp,
  oneshot, and for the charge mode stretch, modein and leveldown) and cells/butrel.sp, the level
  above. doc/interfaces.md gives the ports, levels and
  polarities.
- layout/core.py: the drawn core (railfilt, diffstage, dualpre), one klayout.db script with the
  kit's PCells; GDS only under build/. layout/merge.py: parallel MOS fingers of an extracted
  netlist as one instance with m.
- benches/: stimulus.inc (the tube, pins and loads of the bench conventions), nodeset.inc (the
  operating point's starting guesses, generated by nodeset.py) and a plain ngspice deck for each
  row bench; threshold.py is the command bench of the charge bisection; benches/core/
  holds the drawn blocks' own benches (signoff/core.toml); benches/blocks/ holds the designers'
  block benches, the review bench and their runner (no row judges them).
- measure/: the project's measurements (ENC, noise hits by Rice's formula, recovery, threshold
  bisection, walk, edges, loop gain and vector margin, npn voltages), product code with pytest
  cases in tests/.
- signoff/: butrel.toml (benches and the project's own rows), butrel.limits.toml (the locked
  limits, an equal copy), core.toml (the drawn core, kind analog), pending (what is not met or not
  built yet).
- tests/: pytest cases; tests/cases/ (inputs written here), tests/faults/ (planted faults, patches
  applied to a copy by signoff).
- doc/, the project's one documents folder: design_review.rst (the review table: every finding of
  the plan's reviews D1 to D10 and R1 to R3, the first cut's C1 to C8, the drawn core's E1 to E8
  and the charge-mode plan's T1 to T6, with its failing case, severity, fix and the test or run
  that covers it), review_tables.md and noise_table.md (generated, each by the script of the same
  name), failures.md (design failures and attempts), interfaces.md, datasheet.md (generated by
  datasheet.py), rate_sweep.md, curves.md, plots/ (pulse20.png from doc/plot_pulse20.py, core.png
  from doc/plot_core.py, bridge120.png from doc/review_tables.py, and the datasheet's curves).

## Model, rate sweep, datasheet (the specification, sections 6 and 7)

- model/butrel.va (OpenVAF, no events; `make model`): the channel as equations, each block's
  parameters taken at the run's corner from that block's own bench in benches/model/ (preamp with
  the tube network and loaded by diffstage; diffstage and shaper from an ac run off the preamp's
  output and their 2, 20 and 120 fC pulses, loaded by the restorer; the restorer on a step and
  pulses of both signs, loaded by the comparator; the comparator's trips and delays at the nominal
  ITH, loaded by the one-shot; the one-shot's width) by model/fit.py and model/fit_comp.py. Nothing
  is fitted or scaled to the channel's output. The `model` bench prints error_pct (locked row
  model_peak), peaking_err_pct and gain2_err_pct (rows model_peaking and model_gain2, at most 10%)
  against the whole channel's own 20 and 2 fC runs. In the whole run above (CI, clean clone of
  49762c5, extracted core): error_pct 1.75 to 8.05% (ff_cold worst), peaking within 3.1%, 2 fC
  gain within 5.6%; model_small_gain 0.772 at ss_hot against 0.79, where the transistors' own
  ratio was 0.770 (2026-12-22) (signoff/pending; doc/failures.md, "The model from its own blocks").
- `make rate-sweep` (doc/rate_sweep.md, doc/plots/rate_sweep.png), `make rate-train` (the
  transistors on a seeded 20-pulse 5 MHz train), `make curves` (doc/curves.md and its plots),
  `make datasheet` (doc/datasheet.md from a whole run's folder; `make test` builds it after the
  signoff runs).
- Planted circuit faults: tests/faults/pole-zero-slip.patch (fails undershoot) and
  tests/faults/blr-mirror.patch (aimed at model_small_gain, the model's 2 fC over 20 fC gain; that
  row is unmet at ss_hot without the fault, so signoff counts no catch, and the fault stands on
  signoff/pending until the row is met).
- Rate: the stretch row rate_shift (the model on 400 pulses at 5 MHz) is 0.69 to 1.11 fC over the
  corners in the whole run above (0.75 fC at tt), against 0.5 fC. `make rate-sweep` at 6c0175f
  (doc/rate_sweep.md): efficiency 0.92 and shift +0.37 fC at 6.2 MHz on 200 pulses; on the
  20-pulse 5 MHz train the model counts 19 of 20 with a -0.10 fC shift and 14.7 ns fires, the
  transistors (`make rate-train` at 5aac516) 18 of 20, +0.09 fC and 17.3 ns.
- doc/datasheet.md: generated by doc/datasheet.py (`make datasheet`) from the whole run above;
  its rows and README's table come from the same values, figure for figure.
