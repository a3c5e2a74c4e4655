# Butrel: design failures

Each failure met on the way, with its cause and its fix; each attempt at a limit that is still
missed is recorded under that limit. Figures name the run that made them (`signoff sim` of one bench
at one corner while designing, or the whole `signoff run` of signoff/butrel.toml, schematic).

## Benches and measurements

- **The tube pulse lost charge between output points.** A first stimulus check gave a response that
  was not proportional to the charge. Cause: the tube is a B source with a 0.2 ns rise, which sets no
  time step breakpoint, and ngspice stepped over the start of the pulse. Fix: a PWL source in
  benches/stimulus.inc that puts a breakpoint at every pulse start, and a maximum step of 50 to
  100 ps in every pulse bench. (The residual disproportion in that check was the 26 uV that IREF
  and ITH raise on VSS through its 1 Ohm pin resistor, not the tube.)
- **The loop bench was refused** ("nothing but chit is on the node hitp"): the HIT load was in
  the shared stimulus, and the loop bench has no HIT. Fix: every bench with a HIT loads it itself.
- **The noise bench ran no .noise** ("no data saved for Noise analysis"): a `save` list for the
  transient also limited the noise analysis. Fix: the noise bench saves everything.
- **The power bench could not read {vdd} in its control block.** Fix: the supply is measured from
  the bench source in the same transient.
- **The threshold command bench was refused** (butrel is not a leaf cell). Fix: it lists the eight
  leaf cells it simulates.
- **The first threshold was 2.83 fC at 7.7 uA of ITH** (signoff sim threshold, tt): the comparator's
  2 ns integration and its hysteresis take more of the peak than the first estimate allowed. Fix:
  the nominal ITH, found by charge bisection at tt, is set in benches/stimulus.inc (the value and
  its run are in README).

- **The startup bench took 65294 steps for 110 us** (about 10 minutes a corner in the whole run of
  6c0175f). Cause: the supply and ground squares of benches/stimulus.inc are pulse sources that run
  100000 periods from 300 ns even at zero amplitude, and ngspice sets a time step breakpoint at each
  of their edges, four every 40 ns. Fix: a square of zero amplitude starts at 1 s, after every
  bench. Startup at tt then took 84 s with the same figures (fires 1, vce_max 1.0528 V against
  1.0527; signoff sim startup --corner tt on db3ccd1 with the fix).

## Circuits

- **Mismatch samples with no operating point** (signoff run, offset sample 24 and ripple sample 2
  at tt: "Transient op failed, timestep too small", every node NaN). Cause: the shaper's overload
  clamps were antiparallel diode-connected npn13G2, which idle at zero current; with the kit's
  self-heating model (kept at its default) some mismatch draws gave a NaN temperature and the whole
  operating point failed. Found by removing the four clamps from the failing sample's netlist,
  after `.nodeset` on the comparator and one-shot latches and more gmin and source steps had not
  helped. Fix: the clamps are antiparallel diode-connected hv-PMOS, each in its own n-well on its
  source, off at baseline; the failing sample's operating point then converged.
- **More mismatch samples with no operating point** (signoff run after the clamp fix: offset
  sample 14 and ripple sample 7). Cause: ngspice's first plain Newton step went to NaN through the
  HBT self-heating before gmin stepping could start. First fix: the option noopiter (gmin stepping
  first) in signoff/butrel.toml's [spice] options; those two converged, but the next whole run
  lost offset sample 3 and the second operating point of ripple sample 7 (dynamic, true gmin and
  source stepping all failed; more iterations and steps did not help). Fix: benches/nodeset.inc,
  a defined start (.nodeset) for the preamps' nodes at their tt levels, which every channel bench
  includes; both failing operating points then converged. No circuit change. The run after lost
  ripple sample 5's first operating point, and more nodesets made ff_cold fail instead. Cause: the
  ripple bench alone started its squares at -25 mV (a square about zero), so its operating point
  was not the one that every other bench finds at every corner and sample; a 25 mV shift decided
  between converging and not for that draw. Fix: each square runs from 0 to 50 mV, so the pins sit
  at their usual levels until it starts, and both squares run in one transient (the VDD square from
  300 ns, the VSS square from 800 ns), one operating point and one mismatch draw for both.
- **Double pulse missed at ss_hot** (signoff sim double, ss_hot, first cut, and again in the
  whole signoff run after the noise rework): the 4 fC pulse 30 ns after 20 fC peaked at 38 to
  41 mV on a 10 mV undershoot, against a threshold of 2.6 fC there (2.04 fC at tt), and did not
  fire. Cause: the gain of the degenerated pairs falls with temperature (re is 18 to 26% of their
  degeneration), so the threshold in fC rises at the hot corners (design review D5, not fully
  answered). A sweep of ITH at ss_hot (signoff sim double --at ith) fired at 4.0 uA and not at
  4.55 uA. Fix, with the gain row below: 11% more gain in the shaper's second pair, ITH kept, so the
  tt threshold is 1.86 fC and ss_hot's 2.36 fC; the double pulse then fires at tt, ss_hot and
  ff_hot (signoff sim, out build/signoff/g172).
- **Gain under 15 mV/fC at ff_hot** (whole signoff run after the noise rework: 14.69 mV/fC; the
  first cut gave 14.99): the same temperature drift of the pairs' gain. Fix: the shaper's second
  pair from gain 1.55 to 1.72 (its degeneration 12.4 to 11.1 kOhm): 16.24 mV/fC at ff_hot, 22.24 at
  tt (signoff sim pulse20, out build/signoff/g172). A pair current that tracks temperature would
  answer D5 at its cause; that is open.
- **The restorer's outputs sit under their common-mode reference** (review of the core, E4; signoff
  sim blr_cmloop at every corner, c001590): 1.519 V against 1.554 V at tt, 91 mV under at ss_hot.
  The common-mode loop's gain is only 2.7 to 3.3 at DC, where the cell's comments assumed an
  integrator on the outputs' 18 pF. Cause: the steering mirrors' short devices (l=0.5u) load T and
  B, which follow the outputs' common mode through the bridge: 7.9 uS in all at ff_hot (XNS 5.9 uS,
  XPS 0.85, XNCS 0.95, XPRS 0.16; op of a copy of that run's deck) against about 25 uS that the CM
  pair turns into current. Not fixed: no row judges the level and the loop's row is met (88 deg or
  more); longer steering devices would add gate capacitance that slows the bridge's turn-off (the
  cell's note on its small mirrors). Not tried.

## Gain over temperature and headroom

Figures are from `signoff sim` of one bench at the named corners, on the schematic. "Stage peaks"
are the peaks of a 2 fC pulse at each stage's differential output, from a working copy of the
recovery bench's 2 fC pulse that saves those nodes (build/ only, not a row); "working threshold"
is a copy of the threshold bench that sets ITH (the threshold bench itself takes its ITH from
benches/stimulus.inc and ignores `--at ith`).

- **The gain fell with temperature** (review of the first cut, C3; design review D5 at its cause).
  The 2 fC gain was 15.48 (tt), 19.11 (ss_cold), 12.24 (ss_hot), 17.53 (ff_cold) and 11.40 mV/fC
  (ff_hot), with the stimulus corrected (C5). Cause: each degenerated pair's gain is
  2 RL / (RB + 2 re) with re = VT / I at a constant tail current, and re was 18 to 26% of the
  degeneration. Fix: the tails of diffstage and the shaper (their VBN port) take VBT from a new
  cell, cells/ptat.sp: a delta-VBE cell whose current is VT ln 20 over an rppd, with its own
  start-up, so re stays a fixed share of each pair's rppd degeneration. With that alone the 2 fC
  peak ratio from diffstage's input to the last pair's output holds within -1% to +9% of tt over
  the five corners (stage peaks; -2% to +11% after the fixes below). The comparator stays on VBN:
  its threshold is 2 ITH RE at its balance point, whatever its tail current.
- **The shaper's cascodes had no room at ss_hot** (C4; 0.39 V at idle in the first cut, 0.25 V
  with the PTAT cell, whose tails grow 26% hot). With an ideal PTAT stand-in (working copy) the
  2 fC gain at ss_hot went from 13.5 to 17.4 mV/fC with the supply at 3.3 V instead of 3.0 V, the
  mark of a stage out of headroom. Fix: the first two pairs' loads from 10 kOhm to 4.74 and
  3.16 kOhm (degeneration and integration capacitors scaled with them), so every cascode keeps
  0.77 V or more at ss_hot idle.
- **Forward base-collector voltage with 120 fC** (C2, C4; new row vbc_fwd, at most 0.4 V). With
  the PTAT tails and the first cut's levels: comparator pair 0.72 V (ss_hot) and 0.46 V
  (ss_cold), the shaper's second and third pairs 0.51 and 0.56 V (ss_cold), diffstage 0.47 V
  (ss_cold; 0.32 V idle) (signoff sim stress). Fixes, in turn:
  - diffstage: VCD 0.23 V higher (bias, XRcd) and its cascodes w=40u to w=120u: 0.30 V at worst
    (ff_cold); with w=40u it was 0.40 V at ff_cold;
  - shaper: VREF a further 0.25 V (13.2 kOhm at 19 uA) under VCD less one VGS, so the collectors
    stand 0.13 to 0.26 V above the bases, and pair 1 and 2 swings of 0.9 and 0.6 V: 0.20 V;
  - comparator: cascodes w=14u to w=42u and their replica to match, GC's 10 uA from a local
    low-overdrive PMOS (w=32u, 0.2 V) instead of a VBP unit, GC's offset resistor 35 to 25 kOhm,
    loads 9 to 6.5 kOhm: 0.46 V at ss_hot, because O1 still fell to 1.63 V and took the conducting
    cascode out of saturation; then an antiparallel hv-PMOS clamp across O1/O2 (as in the shaper):
    0.33 V at ss_hot.
  Now 0.20 (tt), 0.21 (ss_cold), 0.34 (ss_hot), 0.30 (ff_cold), 0.26 V (ff_hot) (signoff sim
  stress, five corners, the clamp at w=2u l=1u below): the comparator pair at ss_hot and diffstage
  at ff_cold bind.
- **An offset sample lost its operating point** (signoff sim offset, tt, sample 19 of 30:
  "Transient op failed, timestep too small" after gmin and source stepping) with the comparator's
  new clamp at w=4u l=0.45u. The same sample converged with the clamp left out, with the first
  cut's comparator, with the pairs on VBN, with the clamp's n-wells on VDD, and with w=2u l=1u:
  an operating point on a knife's edge rather than one broken part. Kept: w=2u l=1u, which took
  the operating points of all 30 offset seeds and the 10 ripple seeds (a scan of the start of each
  deck) and the whole offset bench (sigma 0.164 fC over 30, the first cut 0.138), with 0.34 V of
  forward VBC at ss_hot; with the n-wells on VDD it was 0.38 V.
- **The PTAT tails tripled the gain's spread between mismatch samples.** The cell at area ratio
  8 (8 and 16 instances, a two-unit output diode, the shaper's first pair at a 0.6 V swing) gave
  the 2 fC gain a sigma of 6.3% over the 10 mismatch samples at tt (signoff sim ripple, tt; the
  first cut: 2.2%). Cause: the first pair was 60% re, so its gain moved with the tail current
  nearly one for one (its peak ratio moved 0.76 times the cell's current over the 10 samples, a
  working copy), and the cell's current carried 2.5% sigma (1.39 mV on 55 mV of delta VBE);
  the output diode adds an estimated 1.5%. Fix: area ratio 20 from 8 and 16 instances and a wider
  NMOS pair (1.28 mV on 79 mV), a four-unit output diode, and the first pair's swing 0.9 V (re 42%
  of its degeneration): 3.4% over the ripple bench's 10 samples and 4.2% over the offset
  bench's 30 (signoff sim ripple and offset, tt).
- **The npn post did not see three comparator npn13G2.** measure/npn.py read a '$' inline
  comment as netlist words, so an instance whose line ends in one (the comparator's XQ1A, XQ1B
  and XQDX) was taken for a call of another cell and never judged by vce_max or vbe_rev_max.
  Fix: it drops '$' comments as ngspice does; a pytest case with both comment styles.

### Gain flatness over the five corners (target about +-10%): three attempts, still short

| attempt | change | 2 fC gain tt / ss_cold / ss_hot / ff_cold / ff_hot (mV/fC) | spread | run |
|---|---|---|---|---|
| 0 | first cut, constant tails | 15.48 / 19.11 / 12.24 / 17.53 / 11.40 | +-25% | working deck with the recovery bench's 2 fC pulse, signoff sim |
| 1 | PTAT tails (area ratio 8) on diffstage and shaper, nothing else | 15.52 / 13.48 / 13.71 / 15.15 / 16.59 | +-10.3% | same |
| 2 | and the headroom fixes above (shaper loads, VREF, VCD, comparator) | 15.00 / 12.68 / 13.18 / 15.01 / 16.41 | +-12.8% | same |
| 3 | and the mismatch fixes above (area ratio 20, four-unit diode, pair 1 at 0.9 V) | 15.35 / 13.20 / 13.77 / 15.12 / 16.64 | +-11.5% | signoff sim recovery, five corners (gain2_mv_fc) |

The 20 fC gain after attempt 3: 22.64 / 20.44 / 20.51 / 21.68 / 23.57 mV/fC (signoff sim pulse20),
at least 15 everywhere. What is left is outside the pairs (stage peaks, attempt 3): the preamp's
own output for 2 fC is 2.09 mV at tt but 1.78 mV at ss_hot and 2.05 at ss_cold, and at ss_hot
with the supply at 3.3 V it is 2.05 mV: the preamp loses 13 to 15% to its supply headroom at
3.0 V on the slow corners (C4, the preamp's PMOS source), and 9% from 3.0 to 3.6 V at tt. The
restorer passes 0.58 (ss_cold) to 0.65 (ff_hot) of a 2 fC pulse: its diodes run at a constant
current, so their resistance grows with T. Diffstage through the last pair: -2% to +11% of tt.
With the preamp as it is, the threshold at a fixed ITH of 5.0 uA (1.98 and 2.01 fC at tt in two
runs; the bisection resolves 0.05 fC) is 2.21 (ss_cold), 2.27 (ss_hot), 1.95 (ff_cold) and 1.92 fC
(ff_hot) (working threshold), inside 1.7 to 2.3 fC at every corner, with 1.3% left at ss_hot; the
double pulse fires at ss_hot up to 6.0 uA.

## Integration of the three branches

- **The loop bench lost the PTAT line** (`signoff sim loop` after the merge would have biased
  diffstage and shaper from VBN while butrel.sp uses VBT). Cause: benches/loop.sp instantiates the
  blocks itself, not butrel.sp. Fix: the loop bench has the ptat cell and its wire load as
  butrel.sp does.
- **The threshold at the nominal ITH fell to 1.25 fC** (signoff sim threshold, tt, at 4.55 uA) once
  the gain after the preamps was flat and higher. Three bisections at tt (9.4 uA: 2.185 fC, 8.4 uA:
  2.038 fC, 8.2 uA: 2.009 fC) set ITH at 8.2 uA; at every corner 1.89 to 2.27 fC (signoff sim
  threshold, schematic).
- **The dummy loop comes near -1 above 10 GHz** (signoff sim loop, ff_cold: the least magnitude of
  1 + T is 0.25 at 13 GHz on the schematic and 0.17 at 20 GHz on the extracted dual preamp, against
  the project's row loop_vm_dummy of 0.5). Cause: the dummy's new feedback carries a 0.11 pF Cf
  (its Rf is half the signal's), and Cf is the path by which the loop gain returns above 1 at GHz
  (review of the first cut, C6: in copies of the loop bench, removing Cf took the loop gain under
  0.25 from 1 to 200 GHz). Attempt 0 was that finding. Attempt 1, a resistor in series with the
  dummy's Cf (XRc, rppd), in copies of the loop bench at tt (signoff sim loop on a working copy of
  the cells; least |1 + T|, where, and the dummy's phase margin):

  | XRc | least \|1 + T\| | at | phase margin |
  |---|---|---|---|
  | none (attempt 0) | 0.225 | 12.6 GHz | 136 deg |
  | 500 Ohm | 0.171 | 2.2 GHz | 135 deg |
  | 1 kOhm | 0.480 | 1.7 GHz | 133 deg |
  | 2 kOhm | 1.136 | 20 GHz (the sweep's end) | 125 deg |
  | 4 kOhm | 1.163 | 20 GHz | 112 deg |

  Kept: 2 kOhm. Below 1 kOhm the loop gain's resonant rise near 1 GHz (|T| up to 3.9 with its
  phase through 0: a second crossing, harmless in itself) meets the phase of Cf's coupling; from
  2 kOhm on, the feedback above 0.7 GHz is the resistors and the least |1 + T| sits at the sweep's
  end. On the schematic at the other corners 1.10 to 1.14 (signoff sim loop, ss_cold to ff_hot);
  on the extraction 0.95 (ss_cold) to 1.11 (signoff sim loop on commit 42381a0, all five corners).
  ENC at ff_hot stayed 0.468 fC (schematic) and the ripple rows at ss_hot stayed under their limit
  (0.090 fC nominal, 0.240 fC over ten mismatch samples; the same bench on the commit before gave
  0.242 fC, with different draws). The row is met; it is off signoff/pending.
- **Mismatch sample 2 found no operating point** after XRc was added (signoff sim ripple at ss_hot
  on the schematic; then, on the extraction, the whole signoff run on commit 42381a0 with rshunt:
  the offset and ripple benches at tt, sample 2). Each time ngspice's Newton, gmin and source
  stepping and its transient start ended in NaN, "trouble with" the ptat cell's npn13G2 XQA1. One
  more device moves the kit's random sequence, so every sample is a new draw; XQA1's area draw
  there is ordinary (1.006; the eight QA 0.90 to 1.07). Attempt 1, rshunt = 1e12 in the spice
  options: it rescued the schematic case at ss_hot (so did gmin = 1e-10 or vntol = 1e-5 in copies
  of the deck, nodesets on the ptat cell's nodes did not), but not the extracted ones: luck, not a
  cause; taken out. Two causes found in copies of the extracted deck at tt: benches/nodeset.inc
  named the preamps' inner nodes as the schematic does (xdut.xpre.xs.c), and ngspice ignored them
  on the extraction, whose names are xdut.xpre.xs_c; and the ptat cell's diodes carry the kit's
  self-heating node, whose Newton steps go to NaN. Either alone did not converge; both did. Fix:
  nodeset.inc gives both spellings, and the ptat cell's npn13G2 have selft=0 (under 1 uW each; VBT
  moves 0.3 mV). The ripple bench at tt then ran all ten samples (ripple_charge_mismatch 0.180 fC),
  the offset bench all thirty (offset_sigma 0.117 fC; signoff sim at tt, extracted core).
- **The channel's transients on the extracted core did not finish at ff_hot** (whole signoff run of
  signoff/butrel.toml with layout keys for railfilt, dualpre and diffstage: pulse20 and recovery at
  ff_hot still running after 10 minutes, where the schematic takes under a minute; a copy of the
  pulse20 deck cut to 60 ns did not finish in 5 minutes). The suspected cause, an oscillation of the
  extracted dummy loop, was not it: with XRc (above) pulse20 at ff_hot on the extraction finished,
  in 7 min 15 s (signoff sim on commit 42381a0 before the merge below) with the same data rows
  (8199) as the schematic's run. The cause was the count of devices: Magic lists every finger of a
  multi-finger MOS as its own instance, so dualpre came out as 679 instances (the schematic has 90),
  536 of them the 130-finger load sources and rail bypasses, and each is a PSP evaluation at every
  time step. Fix: layout/merge.py writes each group of fingers that share their four nets, model,
  w and l as one instance with m and the mean junction areas (dualpre 636 MOS instances to 24,
  diffstage 54 to 6; the capacitors and npn13G2 unchanged); signoff/butrel.toml simulates that copy
  (cell extracted keys) and signoff's LVS matches it against the schematic. The same pulse20 deck
  at ff_hot: 38.5 s, and the comparator input differed from Magic's own netlist's by at most 1.7 uV
  over the record (0.576 V peak).

- **The drawn dual preamp's phase-margin bench read 14 to 38 deg low** (signoff/core.toml, row
  dualpre_pm: 62.2 deg at ss_cold for the dummy against 96.0 in the channel's loop bench on the same
  extraction, whole run on 75d60d6; 74.3 against 88.0 deg for the signal loop at tt, at the same
  crossover frequencies). Cause: benches/core/dualpre.sp pushed its test current into FB but took
  T_i with the formula of a current pushed into SO, and broke both loops in the same runs: a second
  copy of Tian's method beside measure/loop.py. Fix: the bench now uses the channel loop bench's
  breaks and runs (benches/loop_breaks.inc, included by both decks) and its post (measure.benches
  loop, which also prints pm_min_deg), one loop broken at a time, with diffstage and shaper on the
  PTAT line as in butrel.sp. The row then reads 87.4 to 91.1 deg, the channel's loop bench's
  figures to 0.01 deg at every corner (signoff run signoff/core.toml --only spec). Its twins, the
  drawn blocks' railfilt and diffstage benches, still biased diffstage and shaper from VBN, not
  from the PTAT line as butrel.sp does (the fault the channel's loop bench had before, above): now
  from ptat too. diffstage's gain then reads 5.40 to 5.50 over the corners, flat over temperature
  as the PTAT tails intend (4.98 to 5.87 from VBN), railfilt's attenuation 18.8 to 21.9 dB (18.9 to
  21.9); the same run.

## ENC (locked row enc, at most 0.5 fC at every corner): met on the schematic, 0.468 fC at worst (ff_hot; whole signoff run on a11b44d)

Figures are ENC at the comparator input over the bench's own 2 fC gain; attempts 1 to 5 were run
with a copy of the noise bench on the block runner (benches/blocks/run.py, tt unless named), the
first and last with signoff sim noise.

| attempt | change | ENC tt | ENC ss_hot | other rows |
|---|---|---|---|---|
| 0 | first cut: Rf 4 kOhm, 2 x Nx=8 a preamp at 1.3 mA, diffstage gain 2 | 1.036 (signoff sim noise, tt) | 1.204 | gain2 13.2, gain20 20.3 mV/fC |
| 1 | diffstage gain 2 to 6, the shaper's second pair 7 to 2.33: the pole-zero ladder's resistor noise counts 3 x less | 0.758 | - | gains unchanged |
| 2 | input 2 x Nx=8 to 4 x Nx=10 a preamp (rbb') | 0.681 | - | |
| 3 | PMOS source 50 to 96 fingers, about 2.1 mA a preamp (collector shot noise); cascode w 80u to 140u | 0.632 | 0.724 | phase margin 111/100 deg |
| 4 | Rf 4 to 8 kOhm, Cf 0.1 to 0.05 pF | 0.539 | 0.597 | ss_hot undershoot 3.18 fC and the double pulse missed: reverted |
| 5 | Rf 6 kOhm, Cf 0.067 pF, second pair gain 1.55 (kept) | 0.572 (signoff sim noise, tt) | 0.642 | ss_hot undershoot 2.85 fC |

What dominates now (attempt 5, tt, by each node's input-referred noise times the transfer to the
comparator input): the two preamps 0.54 fC (the dummy adds as much as the signal preamp, since
POS - POD carries both; the bench's 24 Ohm alone is about 0.19 fC), diffstage 0.07, the ladder
0.15, the shaper's pairs 0.09; the restorer almost nothing. The comparator's own 2 ns integration
sits after cmp_p, where the row reads; counted, it would take about 10% off (0.52 fC at tt, 0.60 at
ss_hot). Analysis: with the dummy preamp that the balance needs (design review D3) and a 6 to 8 ns
peaking, the preamps alone are above the limit at the hot and fast corners; the rows' worst figure
is in README. Next: a longer shaping inside the peaking limit, a lower bridge current (the 2 fC
gain is 0.65 of the 20 fC gain), and the input device's current density.

### After the review of the first cut (C1): three attempts at the preamps' noise

Each attempt is one design change measured with `signoff sim signoff/butrel.toml noise` at tt,
ss_hot and ff_hot on the schematic (run folder under build/signoff/ named in the row). Where the
noise comes from: doc/noise_table.md (doc/noise_table.py, one .noise run a corner). Row 0 is the
first measurement, on the first cut's preamps with the tube stimulus corrected to carry its full
labelled charge (review of the first cut, C5).

| attempt | change | ENC tt | ENC ss_hot | ENC ff_hot | other rows touched (signoff sim, corner) | run |
|---|---|---|---|---|---|---|
| 0 | first cut, stimulus corrected | 0.529 | 0.602 | 0.690 | ripple_charge 0.186 fC (ss_hot) | base_noise, base_ss_hot |
| 1 | rail bypass (hv-PMOS source from VDD, 2.3 mA, in dualpre) with railfilt's R 199 -> 700 Ohm; load rppd AC-coupled to VSS (4.8 pF) instead of to the rail; input 4 -> 8 instances of Nx=10; XMp 96 -> 128 fingers (Ic 2.13 -> 2.45 mA); balance capacitor 15 -> 5 pF; Rf 6 -> 7 kOhm, Cf 0.067 -> 0.057 pF | 0.407 | 0.477 | 0.557 | power 24.8 mW (tt); peaking 7.78 ns, gain 26.9 mV/fC (tt); pm 93.7/89.3 (tt), 94.6/87.9 (ff_cold), 93.8/91.5 deg (ss_hot); recovery 1.08, undershoot 2.29 fC, double fires (ss_hot); ripple_charge 0.160 (ss_hot), 0.174 (ff_hot), 0.125 fC (tt), mismatch samples at tt up to 0.207 fC, no false hits; vce_max 1.33 V (stress, ss_cold; in the shaper), startup fires at ss_cold and ff_cold | a1_noise, a1_p, a1_loop, a1_rd, a1_rip, a1_riptt, a1_st, a1_su |

Attempts 2 and 3 were measured on the noise branch and are recorded here from the cells' comments,
which name their runs (copies of the noise bench): 2, the restorer's steering mirrors x4 to x2, half
the bridge current at baseline: 2 fC gain 19.2 to 23.7 mV/fC at tt (halving the sense tail instead
gave the same gain, but one mismatch sample's operating point failed); 3, the dummy preamp's own
feedback (3.5 kOhm in band, 7 kOhm at DC) and a ripple injector from its rail into its load node in
place of the balance capacitor, railfilt's resistor 1 kOhm: ENC 0.377 to 0.359 fC at tt and 0.510 to
0.488 fC at ff_hot. With the PTAT tails merged, the whole signoff run on a11b44d gives 0.357 fC at
tt and 0.468 fC at ff_hot (schematic): the row is met. The noise branch went on after this point;
what it did later is not in this landing.

Correction (review of the core, E8): attempt 2 landed with the restorer's steering mirrors at m=3 on
m=1 diodes, x3, not the x2 that the cell's comments and this record said; no run with m=3 is
recorded, and attempt 2's 19.2 to 23.7 mV/fC was taken from those comments. With x3 the whole
channel's operating point at tt gives I_A 10.3 uA and 36.2 uA of bridge current (signoff sim
blr_cmloop --corner tt, c001590), and the block bench 38.2 uA at baseline (benches/blocks/blr.sp at
tt, the devices of c001590). The cell's comments now say x3.

Attempt 1, how it was found: an ac run from the supply pin (a copy of the channel in build/) showed
that the rail's ripple reaches each input through the load node, 0.37 mS from the rail into it (the
first cut's load rppd 0.27 mS, XMp's output conductance and capacitance the rest), so that each input
moves by -54 dB of the supply at 25 MHz, and the balance must hold that to 1.5 pF. With the load
rppd AC-coupled the coupling fell 7.5 dB; a longer or wider XMp did not lower it further (its drain
admittance is 0.12 mS at 25 MHz whatever its length). The rest had to come from a quieter rail: a
larger rppd at the same drop, which the bypass makes possible (its own drain and gate capacitance
then pass part of the supply, -18.6 dB on the rail at 25 MHz against -12.4 dB before, -22.9 dB with
an ideal bypass). With 10 pF of imbalance the ripple rows stay at or under their first-cut figures.
The bypass also answers the review's C4 for the load source: the rail is 2.72 V at ss_cold (2.52 V
before) and XMp keeps 0.63 V through a 120 fC pulse against 0.46 V of saturation voltage. ENC is
still over 0.5 fC at ff_hot: there the 2 fC gain is 13.7 mV/fC against 19.2 at tt (the later
stages' gain falls with temperature, review C3, which the bias work answers), and the input device's
collector shot noise grows as T^2 at a constant Ic.

### dualpre redrawn to its noise schematic (layout/core.py)

- DRC LU.a (latch-up: P+ active inside NWell within 20 um of an NWell tie) on the rail bypasses:
  the 40 um fingers of XMby and XMbd had a tie bar only under them (16 errors, `signoff run
  signoff/core.toml`). Attempt 1: an NWell tie in every gap of the bypass row and at each end, joined
  to the bar by Metal1; DRC then zero errors in the same run.
- MIM.g (at most 5625 um2 a MIM device) rules out the schematic's XCpb (115 x 115 um), the dummy's
  XCf2 (77 x 77 um) and XCX (81.6 x 81.6 um) as single devices. They are drawn as 4, 2 and 2 MIMs in
  parallel of the same total area; LVS merges parallel capacitors by area and matches. The
  schematic still names one device each.
- benches/core/dualpre.sp took the phase at the 0 dB crossing from a continuous phase that started a
  turn away at some corners: the signal loop read 433 deg at ff_cold (73 deg) and 434 at tt (74), and
  the row showed the dummy's larger margin. Each margin is now taken back into -180 .. 180 deg.

## Ripple under mismatch where it binds, and centred squares (review of the core, E2 and E5)

Runs are `signoff sim signoff/butrel.toml BENCH` on the extracted core (make extract), on top of
db3ccd1, or copies of one run's deck in build/ (named "copies" below) with one square at a time,
no 2 fC pulse and the nodes of each stage saved.

- **The squares only rose** (E5): the supply never dipped under its nominal. Fix
  (benches/stimulus.inc): each pin's square now rides on a centring source that is 0 at the start
  (so the operating point is still the one every other bench finds, the reason the squares started
  at 0: "More mismatch samples with no operating point" above), steps by minus half the amplitude
  over 20 ns, 150 ns before its square, and steps back after the square's last period; each square
  swings +-25 mV about its pin's nominal level, so the ss corners see 2.975 V. The ripple bench's
  ground square moved from 800 to 850 ns, so that its step (at 700 ns, with the supply's step back)
  has 130 ns to settle: its own disturbance, at most 1.2 mV at ff_hot, is down to 0.02 mV when the
  baseline is read (50 ns before the square). The stress bench runs its 120 fC and 1.2 pC pulses
  twice, under the supply square and under the ground square (one deck, alterparam and reset: one
  mismatch draw), and prints each record's figures. Nominal ripple_fc (supply / ground square) on
  db3ccd1's circuit: tt 0.056 / 0.103, ss_cold 0.015 / 0.089, ss_hot 0.025 / 0.100, ff_cold 0.046 /
  0.108, ff_hot 0.110 / 0.162 fC (0.057 / 0.097 at tt with the old squares). ff_hot and ff_cold are
  above tt, so the mismatch rows now run at tt, ff_cold and ff_hot.
- **ripple_charge_mismatch missed at ff_hot** (E2): 0.2606 fC at sample 9 on the ground square
  (0.2360 at sample 1; 0.047 to 0.261 over the ten samples, no false hits; signoff sim ripple
  --corner ff_hot, centred squares, db3ccd1's circuit). Where it comes from (copies at ff_hot,
  waveform differences, so that parts that peak at different times are not added as peaks):
  - The ground square is the supply square inverted plus the bench's 1 pF from IREF, ITHP and ITHN
    to bench ground: with those three returned to VSS the ground square's response is the supply
    square's, negated, to 0.005 fC. At nominal ff_hot the supply path gives 0.110 fC and the pin
    capacitances 0.116 fC, which add to 0.162 at the peak.
  - By stage (the difference of each stage's outputs replaced by their mean at the next stage's
    input): at nominal ff_hot all of the 0.162 fC is the two preamps' difference (the later stages
    0.0015 fC); at sample 9 the preamps give 0.157 fC and the shaper's mismatch 0.109 fC, which
    peak together (diffstage 0.003, restorer and comparator 0.0002 fC).
  - The supply path is the dummy's ripple injector (XRX, XCX from its rail into its load node):
    with the preamps on a supply that follows VSS the ground square loses 0.115 fC. Swept at
    ff_hot, supply square: XRX 1.0 / 1.25 / 1.5 / 1.75 / 2.0 kOhm give 0.152 / 0.110 / 0.078 /
    0.053 / 0.032 fC: the dummy was over-fed there.
  - The pin-capacitance path is the bias: a 50 mV, 1 ns edge pushes 50 fC through the bench's 1 pF
    into the IREF diode (about 10 kOhm), whose voltage jumps by tens of mV and is rectified; VBN
    moved 2.44 mV (0.32 mV with the pin capacitances on VSS), and the two preamps answer a load
    current step unequally (22 pF and 7 kOhm against 7 pF and 3.5 kOhm on their inputs).
- Attempt 1 (the fix): XRX 1.25 -> 2.0 kOhm (cells/dualpre.sp and layout/core.py), and 7.35 pF of
  cap_cmim from IREF to VSS in the bias cell. In copies at ff_hot the IREF capacitor alone took the
  ground square from 0.162 to 0.127 fC (VBN 1.26 mV), XRX at 2.0 kOhm alone the supply square from
  0.110 to 0.032, both the ground square to 0.046; XRX at 2.0 kOhm gave 0.014 fC at tt (0.056) and
  0.036 at ss_cold (0.015) on the supply square. The new device moves the kit's random sequence, so
  the samples are new draws. Measured with signoff sim on commit 52c3a4c's tree (extracted core):
  - ripple, nominal (supply / ground square): tt 0.015 / 0.020, ff_cold 0.011 / 0.021, ff_hot 0.031
    / 0.046, ss_cold 0.037 / 0.034, ss_hot 0.057 / 0.048 fC. tt is now the lowest of the five, so
    the mismatch rows run at every corner.
  - ten samples a corner, worst (both squares): tt 0.132 fC (sample 3), ss_cold 0.164 (sample 3),
    ss_hot 0.207 (sample 3, supply square), ff_cold 0.117 (sample 3), ff_hot 0.131 fC (sample 1); no
    false hits in any of the 49 samples that ran. What is left is mismatch: the nominal figures are
    a seventh (tt) to a third (ff_hot) of each corner's worst sample. At ss_hot sample 3 (copies,
    supply square) the shaper's mismatch gives 0.139 fC and the preamps 0.077 fC; VCD, the shaper's
    and diffstage's cascode gate, moves 12.4 mV under the square there (2.8 mV at ff_hot), the next
    lever (not worked on here).
  - ss_cold sample 4 found no operating point ("Transient op failed", trouble with the ptat cell's
    XQA1, as in the case above), so both mismatch rows have no value there and stand on
    signoff/pending. In a copy of that deck, .nodeset on the ptat cell's nodes at their ss_cold levels
    (A, B, QB, D, G, TD, VBT) converged it (VBT 1.040 V), the same nodes at their tt levels did not,
    nor A, B and QB alone: a guess that fits one corner's draw, not a cause, so it is not in
    benches/nodeset.inc. In the whole run in CI on a clean clone of b3d42ca (after the comparator of
    review of the core, E1, was merged, which changes every sample's draws) all 50 samples found
    their operating point and both rows were met: worst 0.2064 fC (ss_hot sample 3), no false hit.
    The ss_cold failure is not explained: a draw that loses the PTAT cell's operating point may
    come back with any change that moves the draws (open, not a row).
  - stress, each pulse under each square, five corners (supply / ground square): vce_max at most
    1.324 / 1.326 V (ss_hot), vbe_rev_max 0.324 / 0.330 V (ff_hot), vbc_fwd_max 0.350 / 0.366 V
    (ss_hot, the comparator's input pair xcmp.xq1a; 0.347 V in the last whole run with the rising
    supply square alone): all met, vbc_fwd with 34 mV to spare.
  - the dummy loop with XRX at 2.0 kOhm (signoff sim loop, five corners): pm_dummy 80.3 deg at
    ss_cold (96.0 in the last whole run), loop_vm_dummy 0.798 at ss_cold (0.955); the signal loop
    unchanged (87.4 deg, 0.880). XRX loads the dummy's load node less above the crossover, so its
    loop crosses higher (453 MHz at ss_cold). signoff run signoff/core.toml: SIGNOFF PASS (DRC, LVS,
    dualpre_pm 80.6 deg at ss_cold, the planted layout fault caught).
  - pulse20 and noise at tt / ff_hot: gain 26.82 / 28.81 mV/fC, peaking 7.69 / 6.92 ns, ENC 0.353 /
    0.464 fC; startup at ss_cold (the IREF node now carries 7.35 pF): fires once, vce_max 1.096 V.

## Channel model (locked row model_peak, model.error_pct at most 10%)

- Attempt 1 at tt missed: error_pct 14.18 (model 23.02 mV/fC against the transistors' 26.83 at 20 fC;
  `signoff sim signoff/butrel.toml model --corner tt`, uncommitted tree on b6e03cf). Cause: model/fit.py
  fitted the preamp to the current into IN as the transistors draw it, while the model bench drives
  the model from the tube through the bench network into the model's own input resistance; the
  least-squares rin (81 Ohm) then filtered the model's input more than the real virtual ground does,
  and the model's pulse rose late and low (its own equations, fed the measured current, matched the
  block bench's peak exactly). Fix: the fit feeds its preamp from the tube current through the same
  network (tube() and network() in model/fit.py) and fits rin with the poles (21 Ohm at tt). Then
  0.057% at tt and under 0.07% at every corner (b041e39).

### The model from its own blocks (review of the core, E3 and E7)

The fit above scaled the shaper's gain so that the model's 20 fC peak equalled a chain bench's, and
fitted the bridge to the chain's comparator input, so model_peak could not fail. model/fit.py now
takes every parameter from the block's own bench (benches/model/: preamp, shaper, blr, comp,
oneshot), with no rescale. Each step below is a run of `signoff sim signoff/butrel.toml model
--corner tt` on the extracted core, uncommitted tree on c6be675, except where named.

- Attempt 1 (model_peak honest): error_pct 24% low at tt (20.27 against 26.83 mV/fC, the old model
  structure fitted by least squares on the new block benches, figures from the fit's own equations).
  Cause: the shaper's last pair was a tanh limit at 0.75 V that took 24% off the 20 fC pulse, where
  the cell is linear to 0.6 V and then flat; and three integrations with no couplings could not hold
  the shaper's ac response (four 1.2 ns poles, a follower pole, three high-passes of 0.3 to 1.2 us).
  Fix: the shaper's shape from an ac run of its own bench (output over its own input difference),
  four integrations, a follower pole, three couplings; a limit with a sharp knee (vlim, nl) from the
  peaks of its 20 and 120 fC pulses.
- The ac gain is 5% under the cell's gain for a 2 fC pulse (shaper bench at tt: 21.1 V/V at 0.2 fC,
  22.3 at 2 fC, 21.9 at 20 fC; the pairs' gain rises a little with signal before it limits): gsh is
  taken from the bench's 2 fC pulse by least squares, the threshold-size signal (design review D10).
- Attempt 2: error_pct 0.44% and 1.22% at tt, but model_small_gain 0.757 and 0.760 against 0.79, and
  the 2 fC peak 7% and 5% low. Causes, by block against the same circuit's chain run: the preamp's
  peak 3% low (its output has a few percent more gain fast than slow; fix: a pole-zero pair, tpz and
  tpp); the bridge's steering fitted with each pulse weighed by the largest, so that the 1 V pulse
  set it and the 2 fC pulse came out 2% low (fix: each pulse of blr.sp weighed by its own size).
- Attempt 3, all five corners (mc_CORNER runs, same tree): error_pct 4.82 (tt), 4.65 (ss_cold),
  5.04 (ss_hot), 6.89 (ff_cold), 5.15 (ff_hot): model_peak met. Peaking within 2.8%, 2 fC gain within
  8.8% (ff_cold). model_small_gain 0.773 at ss_hot against 0.79 (0.82 to 0.90 elsewhere); the
  transistors' own ratio there is 0.770 (20.04 over 26.04 mV/fC), so this is the circuit's figure:
  at ss_hot the restorer takes 23% of the 2 fC pulse's peak. The row was set at 0.79 on the scaled
  model (0.815 to 0.894) and stays unmet, with this figure, on signoff/pending; the restorer's
  bridge current at ss_hot is the lever (design work, not done here).
- The comparator's fit (model/fit_comp.py): its delays at +5 and +100 mV over the trip set th near
  4 ns, so the decision state rises slowly; fed straight to the one-shot it kept emptying the timing
  capacitor through the whole rise and fall, and HIT lasted 27 to 38 ns for 43 to 191 mV pulses
  against 9 to 19 ns in the cells (one transient of comp and oneshot at tt). Fix: the fire and the
  one-shot's edge through a sharp logic edge, as the cells' inverters. The model's release still
  comes 2.5 to 5 ns before the cell's (the fit uses rising delays only).
- The model's polarity: the model bench pushed the tube's current into the model's IN (`btube 0
  tube`), the opposite of benches/stimulus.inc, and the model's preamp turned that into a positive
  output, so the model bench read the right figures while every deck that draws the current out
  of IN as the tube does (benches/rate.py, the rate sweep) fed the model a negative pulse: 13.7
  mV/fC at cmp and 58 ns fires at tt (`make rate-sweep` at commit 5aac516; the first rate sweep's
  111.7 ns fires had the same cause). Fix: the model bench's tube as stimulus.inc's, and the
  preamp's output rising for charge leaving IN (b28ff4f); the rate deck's 20 fC pulse then gives
  26.2 mV/fC and a 13 ns HIT at tt.

## Noise against threshold at every corner (row noise_hits, review of the core, E1)

The row noise_hits (Rice's formula at the comparator's decision node xcmp.bp - xcmp.bn against the
static trip at the nominal ITH, at most 1 kHz) was missed at ff_hot only: 1.87e5 Hz, trip 29.7 mV,
sigma 8.46 mV, 3.51 sigma (signoff sim noisehits at ff_hot on db3ccd1, extracted core, reproducing
the whole run on 75d60d6); threshold 1.921 fC at ff_hot and 2.243 fC at ss_hot (signoff sim
threshold on db3ccd1). 1 kHz needs about 4.8 sigma. Figures below: signoff sim of one bench at one
corner, extracted core, uncommitted on top of db3ccd1 with each attempt's cells/comp.sp; attempt
2's circuit is the one committed in 6a7624f (its comments were written during the runs).

Where the margin went (doc/noise_table.md at ff_hot; a comparator-only bench in build/ driven by the
channel's own 2 fC pulse shape, scaled in 0.05 fC steps, and DC runs of the kit's resistors):
- The noise: at the decision node 41.5% of the power is the signal input npn13G2 (collector shot
  noise 76% of it), 21.6% the tube's 24 Ohm (the bench's), 11.3% the pole-zero ladder, 8.1% the
  signal Rf. The comparator's 2 ns filter already takes ENC from 0.463 (input) to 0.427 fC.
- The static trip in charge at the decision node is 1.48 fC at ff_hot and 2.06 fC at ss_hot (1.39
  apart): the trip is 2 ITH RE with RE rppd (+11.5% at ss_hot, -8.6% at ff_hot against tt) while
  the gain goes the other way with the capacitors.
- The comparator needs overdrive to fire on a pulse: the bisection's threshold over the static trip
  (both at the decision node) was 1.29 at ff_hot and 1.09 at ss_hot. Its slow node Y idled at 0.1 V
  and had to swing 0.9 V to the first inverter's trip with a few uA near the threshold, so
  ff_hot's short pulse (peak 8.2 ns after the start at the decision node) needed 23% over the trip.
  That overdrive hides noise from the real comparator but not from the row, and it sets how high
  the trip may go at ff_hot before threshold_range passes 2.3 fC there.
Lever ranking from the table and these figures: (c) the threshold against the passives (1.39 of
spread, the largest), with the comparator's overdrive that bounds it at ff_hot; (a) a second pole
(a single pole after the 2 ns one cuts the noise and the pulse's peak nearly alike: SNR x1.03 for
1 ns and x1.08 for 2 ns at ff_hot, x1.02 and x1.05 at ss_hot); (b) the front end (half of the
dummy's current into the signal preamp would take the collector shot share from 32% to about 21%
of the power, about 5% of ENC, in a drawn block shared with the ripple work): not needed, not done.

- Attempt 1 (cells/comp.sp): ITHP through two degenerated mirrors, each an rppd diode copied into an
  rhigh output, so its half of the trip goes as (rppd/rhigh)^2 (rhigh is 0.63 of tt at ff_hot and
  1.04 at ss_hot against rppd's 0.91 and 1.12); the stage-3 mirrors 1:1 (50 uA into Y) and a catch
  that holds Y near 0.6 V while idle; a second RC section (4 kOhm, 0.15 pF); RE 1.49 kOhm. Comparator
  bench, before the second section: the overdrive over the trip at ff_hot fell from 1.23 to 1.05
  with the catch, and the trip rose 30% at ff_hot against 5% at ss_hot with the mirrors. Channel:
  noisehits at ff_hot 180.5 Hz (trip 33.0 mV, sigma 6.48 mV, 5.10 sigma), at ss_hot 0.048 Hz
  (6.46 sigma); threshold 2.243 fC at ff_hot, 2.302 fC at ss_hot: threshold_range missed at ss_hot
  by 0.002 fC. Cause: the trip's scale. Fix: attempt 2.
- Attempt 2: RE 1.43 kOhm (trip x0.96), the rest as attempt 1. noisehits: ff_hot 496 Hz (trip 31.7
  mV, sigma 6.47 mV, 4.89 sigma), ff_cold 2.39 Hz (5.90), tt 3.17 Hz (5.81), ss_hot 0.24 Hz (6.21),
  ss_cold 6.0e-6 Hz (7.74): met at every corner, and the row is binding. threshold: tt 1.950,
  ss_cold 1.950, ss_hot 2.243, ff_cold 1.892, ff_hot 2.185 fC (1.7 to 2.3). Other rows (same way):
  double_pulse 1 at tt, ss_hot, ff_hot; overload refires 1 and fire errors 0 at tt, ss_hot, ff_hot;
  ENC 0.465 fC at ff_hot (0.463 before); pulse20 at tt 26.37 mV/fC, peaking 7.63 ns; ripple at
  ff_hot 0.157 fC, at tt 0.096 fC and 0.179 fC at worst over the 10 mismatch samples, no false hit;
  walk 3.55 ns at tt, 4.64 at ss_hot, 3.54 at ff_hot (3.38, 4.48, 3.17 before: the second section
  delays the 4 fC pulse's fire; walk stays a stretch row on signoff/pending).
- offset_sigma with attempt 2 (signoff sim offset at tt, 30 samples, 6a7624f's circuit): 0.244 fC
  against 0.35 (0.117 fC in the whole run on 75d60d6). The figure overstates the offset: the offset
  bench sweeps ITH through zero and measure/benches.py turns the trip current into volts with the
  first comparator's fixed 3.5 mV per uA, while this comparator gives 2.86 mV per uA at tt for a
  positive ITH and 1.43 mV per uA for a negative one (ITHP's NMOS diode does not conduct backwards,
  so only ITHN's half acts; trip currents -3.64 to +2.26 uA, sigma 1.5 uA). Left for the offset
  bench's owner: read the DC trip as a voltage at the comparator input, or sweep ITH from zero
  upwards. Not changed here (benches/offset.sp is another worker's).
  Fixed: benches/offset.sp now holds ITH at zero and sweeps a slow differential probe current
  into the comparator input (as the noisehits bench does), and the trip is read as a voltage there,
  less the idle level, over the 2 fC gain: 0.117 and 0.086 fC for samples 1 and 2 at tt (signoff
  sim offset --samples 2, on 15cf272 with the new bench).
- Tried on the comparator bench and dropped on the way: a heavy second section (8 kOhm with 0.19 pF,
  or 4 kOhm with 0.3 pF; SNR x1.14 at ff_hot by the spectrum, but the peak at the decision node fell
  to 0.53 of the input's at ss_hot against 0.57 at ff_hot, so the ss_hot threshold rose past 2.8 fC
  at the trip that ff_hot needed); cross-coupled loads on the second stage (2/3 of the diode: the
  stage saturates further at idle and fired at 2.6 fC against 2.3); the second stage at twice the
  current and twice the widths (1.90 against 1.85 fC); narrower second-stage inputs (2.4 against 2.3
  fC); ITHP through one NMOS mirror with parallel rhigh and rsil outputs into a 0.6 kOhm RE (the
  higher first-stage gain saturated the second stage at idle: 1.17 of the trip against 1.05, and the
  short rhigh's heads took half of its corner swing).

## The charge-mode stretcher

- **The channel's operating point failed with every stretcher sink on VBN.** With the tails, the
  comparator's tail, the run-down feed and the local diode (25 unit gates) all on VBN, the
  channel's operating point failed at tt in charge mode ("Transient op failed, timestep too small"
  after gmin and source stepping), while the stretcher alone with an ideal VBN converged. Moving
  any one group onto an ideal copy of VBN converged, so it was the channel's convergence path and
  not a state of the circuit. Fix: VBN carries one unit gate only (XB0); the cell mirrors it into
  its own gate VBL (two PMOS units into a 2-unit diode). Without the tails' drain switches it
  failed again, so they stay (scratch runs of a 2.8 us charge-mode deck at tt).
- **Counting mode's operating point failed with the bias off.** With BEN low the reference string
  and the dump stack had no DC path but off devices; the power bench (counting mode) gave no
  operating point at tt. Fix: XZTH and XZDM hold VTH and DMP to VSS while the bias is off
  (a scratch copy of the power bench at tt converged).
- **k was 1.78 ns/fC in the first sizing** (20 and 200 fC, scratch deck at tt): the pair's 2/gm was
  guessed low and the charge integrated up to the gate's end per fC was under the estimate. Fix:
  RVI 6.2 to 5.0 kOhm and the tails 10 to 15 units a side (so that the 200 fC peak swings 29%
  of the tail, not 43%): k 2.12 ns/fC at tt (signoff sim qwidth, tt).
- **The channel's operating point in charge mode stays fragile.** With MODE high from t = 0 the
  operating point failed at ss_cold (signoff sim qwidth on c6ef077) and at tt after the two
  off-state pull-downs were added (scratch copies of the power bench with MODE high), each time
  after a NaN in the npn13G2 self-heating ("temperature limiting function received NaN"). Nodesets
  on the busy latch and the gate timer did not help; 20 gmin and source steps did not either.
  Worked round in the bench, not fixed: qwidth starts in counting mode, whose operating point every
  counting bench finds, and raises MODE at 100 ns (tmode1). Open: a charge-mode bench that sets
  mode=1 from t = 0 (stress and startup in charge mode) needs the same start or a fix in the cell.
- **qwidth stopped at ff_cold with a 0.5 ns largest step** ("timestep too small" at 5.05 us in the
  PTAT cell's npn13G2 xqa1, during the 20 fC pulse's gate). A copy with a 0.4 ns largest step ran
  through; the bench now uses 0.4 ns.
- **k at ff_cold is 1.43 ns/fC, 33% under tt's 2.12 (limit 20%), with 3.4% INL** (copy of the
  qwidth deck at ff_cold with a 0.4 ns step, on b40dc93; tt 2.12, ss_cold 2.40, ss_hot 2.42,
  ff_hot 1.84 ns/fC). The tap is linear there (its 27 ns integral 9.68 to 9.60 mV ns/fC from 4 to
  200 fC), so the loss and the compression are the stretcher's. Not yet diagnosed; the suspects are
  the tails' headroom at ff_cold (S1 = POS - VGS of the pair, the tail unit and its switch under it)
  and the gate and leak RCs at bcs (20% shorter).
  Cause: the pair sat in triode. The cascodes held D1 at VCN - VGS = 0.88 V while POS - VGS put
  the sources at 0.77 V at ff_cold (0.69 V at tt): VDS 0.11 V (0.19 V at tt), and the sources
  followed only 53% of the tap at ff_cold against 63% at tt (a 200 fC pulse, copies of the deck
  at both corners on c51107e). Fix: the pair w=40u to 80u and the cascodes w=20u to 60u (lower
  VGS each) and VCN 0.1 V higher (XRC 49 to 54 kOhm), so VDS is 0.42 V at tt and 0.27 V at
  ff_cold; XC 0.74 to 1.0 pF with the leak 23 to 18.8 kOhm (tau kept), so the larger swing still
  leaves Y above VCN - VT. k 2.40 ns/fC at tt and 2.10 at ff_cold (-13%), from 20 and 200 fC in
  the same copies.
- **The stretcher armed before its idle level had settled.** The bias-up detector (1.2 pF) let it
  arm 0.3 us after MODE rose, when XC's idle level was still 150 mV off; a 20 fC pulse there gave
  227 ns against 99 ns settled (the copy at tt above). Fix: 3.6 pF, ready about 0.9 us after the
  bias turns on; the level still moves about 11 mV between 0.9 and 1.5 us (cause not found).
- **The ion tail of a 200 fC pulse moved a 20 fC width 1 us later by two cycles.** The tap sits
  ahead of the pole-zero ladder, so it carries the tube's tail (about 95 nA 1 us after 200 fC), and
  the idle leak holds it (XC's idle level follows the tap through 20 ns of leak) besides the gate's
  integral: +9.5 ns in the model (its own record, "The charge-mode model") and +10.98 ns at tt on
  the first cut (the charge-mode pile-up bench). Attempts, each a copy of the channel at tt with
  20 fC alone, 200 fC, 20 fC 1 us later and 20 fC alone again:
  1. a 200 ns high-pass (1 pF into 200 kOhm to a gate bias VB on the reference string) between the
     tap and the pair: -11.3 ns. The high-pass's undershoot after the pulse's prompt charge and its
     tail is larger than the tail itself at 1 us; and the leak's current (the held level's offset
     over 18.8 kOhm) ran into VREF, a 56 kOhm node on the string, and moved it 20 mV for us.
  2. VREF from a PMOS follower on the string (about 5 kOhm), VB from a branch of its own, and the
     high-pass at 350 and at 500 ns: -9.5 ns each; a false hit at MODE's rise besides (below).
  3. the high-pass at 100 ns (0.5 pF into 200 kOhm), C 0.76 pF with the leak at 26.7 kOhm and the
     run-down at 1/12 of a unit (k held near 2.1 ns/fC against the window's 25% loss): -1.6 ns at
     tt, -5.3 ns at ss_cold (a copy with the 1 pF, 100 kOhm rhigh coupler). The coupler's resistor
     is now an rppd, like the gate timer's, so that the high-pass and the gate scale together.
- **A false hit as MODE rose.** With VCN driven straight from two PMOS units (0.5 pF on it), the
  cascodes turned on in about 50 ns as the stretcher's bias came up; the pair's drains, one on XC
  and one on the mirror's diode, kicked the two couplers unequally and the channel fired 90 ns after
  MODE rose (an 8.9 ns hit, copies at tt and ff_cold). Fix: 2 pF on VCN (about 200 ns), a soft start
  on the tails' switches (200 kOhm x 0.3 pF) and 0.5 pF couplers; no hit at MODE's rise in the same
  copy at tt.
- **k at ff_hot was 23% under tt** (1.548 against 2.016 ns/fC, with 1.7% INL; qwidth at every
  corner on 3961d2b, the others within 14%). Two causes, taken one at a time in copies of the
  qwidth bench at tt and ff_hot: the gate timer's rppd x MIM made the window end at 24.1 ns at ff_hot
  against 29.0 ns at tt (a constant-current timer: 26.7 against 27.8 ns, k still 21% under); and the
  gate bias VB, from VDD through 180 kOhm rhigh, did not follow VCN, so the pair came near triode
  at ff_hot (VB from an IREF unit over an rppd and a unit diode, as VCN: k 11% under, INL 0.13%).

## The charge-mode model

The model's stretcher (model/butrel.va) takes kq, tl, tg and tped from the stretcher's own bench
(benches/model/stretch.sp, model/fit_stretch.py); rows model_qwidth20 and model_qwidth200 judge its
charge-mode width against the transistors' (review of the charge-mode plan, T6). Runs are `signoff
sim signoff/butrel.toml model --corner tt` on a808755 (the stretcher's first cut, c6ef077, merged)
unless named.

- **The linear replica misses the stretcher bench by up to 4.7 ns.** The fit's replica meets the
  bench's widths within 0.2 ns for the fire alone and the two flat taps, but is 0.9, 1.6, -0.6,
  -4.7 and +2.8 ns off at 4, 20, 60, 120 and 200 fC (rms 2.0 ns; INL of the cell's own line 0.91%
  of the 200 fC width). Cause, read from the cell's nodes in a scratch copy of the bench at tt:
  VREF, the leak's and the reset's return, takes the pulse's current through the leak before the
  fire and dips by about 20 mV at 200 fC, then recovers over some hundreds of ns; VTH = VREF + 40
  mV moves with it, so the run-down ends early by an amount that grows with charge (VTH 8.5 mV
  under idle at the 200 fC run-down's end, about 7 ns at 1.2 mV/ns), and the idle leak's time
  constant seen at the pins is 49 ns against the cell's 20 ns. A compressive tap in the model
  (vk tanh(v / vk), vk from the same table) took the rms from 2.0 to 1.2 ns only (scratch fit), so
  it was not added: the cause is the cell's, and the fix is there (VREF from a low-impedance
  source, or the leak returned elsewhere). The rows are met all the same: 1.51 ns at 20 fC and
  0.73 ns at 200 fC (model 84.2 and 459.5 ns against 82.7 and 460.2 ns), the 200 fC point with the
  replica's +2.8 ns and the front end's errors partly cancelling. With the channel's charge-mode
  run starting in counting mode and MODE raised at 100 ns (as qwidth since b40dc93): 1.52 and 0.74
  ns (model bench at tt, uncommitted on top of e8e87e0, the stretcher's devices unchanged).
- **Found with the model, not yet on the transistors: the idle leak integrates the ion tail.** The
  fitted model puts a 20 fC pulse 1 us after a 200 fC pulse at 93.7 ns against 84.2 ns alone
  (+9.5 ns, two clock cycles; the plan's budget is one), since at idle the capacitor holds kq tl
  times the tail's tap (about 0.6 mV at 1 us), which the gate's arithmetic in the plan leaves out;
  a 20 fC pulse 300 ns after it is lost and leaves the 200 fC width within 0.1 ns (a scratch deck
  of the model with that run's params.json). The transistors' figure is the stretcher's bench to
  give.
- **The model had no couplers after the cell's 100 ns high-pass went in (3961d2b).** The stretcher
  now takes its tap through 0.5 pF into 200 kOhm (the stretcher's record above), so the model's
  kq, tl and tg, fitted to an integrator of the raw tap, no longer described it, and its late
  pulse kept the tail the cell removes. Fix: one more state, the integrator fed the tap less its
  lowpass over thp, and thp measured by the stretcher's bench, which has two more flat taps: 10 mV
  from 150 ns before a fire through its gate (the held level and the gate see 10 mV
  e^(-150 ns / thp)) and 10 mV for 40 ns ending 30 ns before a fire (the idle leak, which the
  400 ns flat tap no longer shows: that one now gives the couplers' undershoot into the gate). Fit
  at tt (model bench, uncommitted on top of d0cdfed): thp 124.7 ns, tl 27.6 ns (the cell's idle
  tau 21 ns; 49 ns in the fit on the first cut), tg 22.1 ns, kq 248.5 /V, tped 27.2 ns; T0 47.7 ns,
  k 1.99 ns/fC, INL 0.05% of the 200 fC width; the replica meets the bench's ten widths within
  0.86 ns (rms 0.42 ns, against 2.0 ns before). Rows: model_qwidth20 0.57 ns (model 89.72 against
  89.14 ns), model_qwidth200 4.84 ns (447.10 against 451.94 ns): met, with 0.16 ns left at 200 fC.
  Now that the replica no longer offsets it, the 200 fC error is the channel's k being 1.5% over
  the bench's (2.016 against 1.986 ns/fC from the two rows): the bench's tap stand-in (an ideal
  6.4 kOhm with two 0.5 ns poles and 700 Ohm a side) is not the channel's POS - POD. Not yet
  diagnosed; open.
- **The late pulse in the model, through the couplers: -2.8 ns.** A 20 fC pulse 1 us after 200 fC is
  86.95 ns against 89.72 ns alone (a scratch deck of the model with the run's params.json above, the
  pulses of the late-pulse case in the model's charge-mode tests); the transistors give about -1.6
  ns at tt (the stretcher's record). With the same fit and no high-pass (thp 1 ms) it is +7.2 ns, so
  the couplers, not the new tl, take the tail out. The 1.2 ns between model and transistors is not
  yet compared at other corners or charges.

## The charge mode on the final stretcher (runs named in signoff/pending)

- **False hits after MODE falls (q_mode_false, q_mode_stuck).** On the stretcher at 4aa528e a MODE
  fall in the gate or the run-down ends the HIT, then a second HIT of about 31 ns follows some 60 ns
  later with no pulse (2 at every corner, 3 and one stuck HIT at ss_cold); none on the first cut.
  First guess (attempt 1, not checked then): the bias turns off without the soft start its rise has.
  Attempt 2, diagnosed on a copy of the qmode bench at tt with the stretcher's nodes saved: the
  second HIT is the one-shot's, a real fire of the channel. 33 ns after MODE fell the bias hold
  ended and VBL, VCN and VREF dropped together; with the cascodes still on, Y (tied to XC, which the
  reset holds at the falling VREF) pulled D1 to 0.3 V while D2 stayed at 0.9 V, the pair's gates
  moved 57 mV apart, and through the couplers POS and POD took the kick that fired the channel.
  Fix: the tails fade first (BENS from MODEI through its 60 ns RC, a soft stop to match the soft
  start), the bias holds about 280 ns after MODE falls (500 kOhm x 0.6 pF), and VCN is pulled to
  VSS with the bias so that D1 and D2 float. The tails' fade moved the comparator input by under
  5 mV; 0 false hits and no stuck HIT at tt and ss_cold (signoff sim qmode on the working tree after
  ebd3424; the other corners in the closing CI).
- **The supply ramp with MODE high stopped at tt and ss_cold** ("timestep too small" in an npn13G2
  of the comparator at 42 us, of the PTAT cell at 51 us); it ran through at the other three corners
  and at every corner on the first cut. The record up to the stop shows the comparator's first
  inverter (N1) turning as the supply passes 1.39 V (tt) or 1.7 V (ss_cold). At tt, method=trap and maxord=2 stopped
  as well; gmin 1e-10 or 10 GOhm from every node to ground (rshunt) ran through, and the bench now
  sets rshunt=1e10 (0.3 nA a node at 3.3 V): one fire, no hit in the ramp, at tt, ss_hot, ff_cold
  and ff_hot (signoff sim qstartup at each). At ss_cold it still stops at 51.5 us; by hand, with
  rshunt and gmin 1e-10, or with 10 ns steps, it ran past the ramp and stopped at 110.1 us in the
  20 fC pulse's run-down; trap with rshunt ran through at ss_cold but stopped at the four other
  corners. Open at ss_cold (attempt 2); the cause in the circuit, if any, is not found.
  Attempt 3: with the channel's generated start (benches/nodeset.inc, all guesses at 0 V in a ramp)
  and the 10 GOhm node shunts in signoff/butrel.toml's spice options, the ramp at ss_cold still
  stops at 51.45 us ("timestep too small", in the comparator's npn13G2 XQDX; signoff sim qstartup
  ss_cold, working tree after 0080f5c). After three attempts the rows stay on signoff/pending
  with their figures at the four other corners. With XQDX's thermal node gone the stop stayed at
  51.45 us and moved to the pair's XQ2H.
- **Operating points lost after the stretcher and its pins came in** (CI on a clean clone of
  a24e11f). (1) The model's block benches and the loop bench hold no butrel, so the new HITD load
  (20 fF) sat alone on its node; ngspice found it singular and at ss_hot the shaper's block bench
  lost its operating point (model_peak, model_peaking, model_gain2 and the rate bench gave no value).
  Fix: 10 MOhm beside the 20 fF in the bench conventions' HITD load. (2) The loop bench was a partial
  channel; it now holds the whole channel with only the preamps' joins opened, so POS and POD carry
  the stretcher's couplers as in butrel (tt: 87.8 and 91.4 deg, signoff sim loop). (3) The restorer's
  common-mode loop bench at ss_hot, and samples 13 and 20 of the offset bench at tt, lost their
  operating point or stopped ("The temperature limiting function received NaN"). In counting mode
  the stretcher holds islands that only off devices join (its tails, pair and cascodes between
  their switches); an op with gmin 1e-10 puts them within 50 mV of VSS. Fix: starting guesses at VSS
  for them in the benches' nodeset (ss_hot blr_cmloop: 91.9 deg), and the VCN pull-down of the
  MODE-fall fix, with which samples 13 and 20 ran through (copies of their decks, by hand).
- **Mismatch samples still lost their operating point** (CI on a clean clone of 80095f6): offset
  samples 11, 13, 24 and 25 at tt, ripple samples 2, 4, 6 and 7 at ff_cold and 2 at ss_cold ("The
  temperature limiting function received NaN", then every fallback failed), with or without the
  islands' starting guesses (sample 11 by hand). With gmin 1e-10 (0.1 nA a junction at 1 V) eight
  of the nine decks ran through by hand; ripple ff_cold sample 2 failed at gmin 1e-10 and at 1e-9, and
  ran through with gmin 1e-10 and 10 GOhm from every node to ground (rshunt), which the ripple bench
  now sets; the offset bench sets gmin alone.
  In CI on a clean clone of 437a7b2, with these options, other samples lost their operating point
  the same way: offset samples 3 and 6 at tt, and ripple samples 8 at ff_cold and 5 at tt. Each
  change of options moves the failure to other samples, so the options are no fix. The rows
  offset_sigma and ripple_*_mismatch stay on signoff/pending until the channel's operating point
  has a robust start (three attempts: the islands' guesses, gmin, gmin with rshunt).
- **A defined start for the channel's operating point (attempt 4, after the three above).** Cause,
  found in copies of offset samples 3 and 6 (tt, on 0080f5c) and of the power bench: from ngspice's
  own start, every node at 0 V, the first Newton step went to NaN in every channel bench, nominal
  ones too: the npn13G2 thermal nodes of diffstage, shaper and comparator (each block alone, with
  the bias cell, showed it after one iteration), and, with self-heating off in a copy, the
  stretcher's stacked diodes on DM1 and its logic, whose stack nodes only off devices join. ngspice
  catches a NaN in a thermal node once a run (its limiting function resets the value the first
  time only), so one more NaN in gmin or source stepping lost the sample. An op transient with a
  10 us supply ramp (ngspice's optran) rescued both samples but failed on the nominal ff_cold
  ripple deck. Fix: benches/nodeset.inc is now written by benches/nodeset.py from an .op of the
  power bench at tt, ss_cold and ff_cold, a guess for each of the channel's 241 named nodes (the
  cold corner's level at 3.0 and 3.6 V: a deck knows its supply, not its temperature), held at 0
  in benches that ramp the supply; and 10 GOhm from every node to ground (rshunt), first in
  signoff/butrel.toml's spice options, gives the stack nodes a level (they sat 1.3 V apart between
  ss_cold and ss_hot on leakage alone); where it stayed is below. The offset and ripple benches'
  own gmin is gone. From the
  guesses plain Newton converges with no NaN at tt, ss_cold and ff_cold, and gmin stepping at the
  hot corners. Runs (signoff sim, working tree after 0080f5c): offset at tt, all 30 samples,
  offset_sigma 0.0919 fC (tt guesses, before the shunts); ripple at ss_cold, all 10 samples (tt
  guesses with the shunts); ripple at ff_cold, ss_hot and ff_hot, all 30 samples and the three
  nominal runs, with the committed guesses (ff_cold with no NaN; ff_cold sample 2, lost with the tt
  or the mean guesses, ran), ripple_charge_mismatch 0.2100 fC at ss_hot sample 3 and no false hit.
  offset_sigma and both ripple mismatch rows leave signoff/pending; the whole CI judges them.
  CI on a clean clone of that commit (a392b99, stopped by hand after the offset, ripple, loop and
  startup benches had run) found two faults of it. (1) Guesses written as expressions of vdd stop
  ngspice with ".nodeset syntax error" in a deck that lacks the node (the restorer's and the PTAT
  cell's loop benches, the model's shaper block bench); plain numbers only warn. Fix: the generator
  writes sections of plain numbers, picked with .if on tramp and vdd. (2) With the node shunts in
  every bench, offset sample 27 at tt stopped in its transient at 3.95 us, and startup at ss_cold
  at 51.4 us, each "timestep too small" in the comparator's XQDX (its diode-connected replica on
  the pair's tail node). XQDX without its thermal node ran both through by hand, but the next CI
  (5189821, stopped by hand) stopped startup at ff_cold at 42.7 us in the PTAT cell's XQA1; a copy
  without the shunts, or with XQDX's thermal node back, ran through, and without the shunts
  startup stopped at ss_cold and qstartup at ff_cold instead (signoff sim at each). The supply
  ramps are as sensitive to the start as the mismatch samples were. Fix, keeping what had run:
  XQDX keeps its thermal node; the node shunts are only in the ripple bench (every sample ran with
  them) and in qstartup (as before); the offset bench has none (all 30 samples ran without them);
  and a bench that ramps the supply gets, from the .if, the few guesses the startup benches have
  always run with. Runs (signoff sim, working tree after 5189821): startup fires once at ss_cold
  and ff_cold (vce_max 1.100 and 1.045 V), offset_sigma 0.0919 fC over all 30 samples, ripple at tt
  and ss_cold all 10 samples each (worst 0.169 fC, ss_cold sample 3), no false hit.
  CI on a clean clone of that commit (c47afa5) lost the restorer's loop bench at ff_hot: from the
  channel's levels (ff_cold's, at 3.6 V) its opened loop found no operating point (gmin, source
  and transient stepping failed, "trouble with" the PTAT cell's XQA1). A copy of the deck with the
  few guesses of a supply ramp converged in 14 s. Fix: stimulus.inc's opguess (1); the two loop
  benches set 0, and nodeset.inc's .if gives them the few guesses. blr_cm_pm 88.1 to 91.9 deg and
  ptat_loop_gain 0.574 to 0.601 at the five corners (signoff sim blr_cmloop and ptat_loop, working
  tree after c47afa5); not yet in a whole CI run. The same run lost the model's shaper block
  bench at ff_hot (model_peak, model_peaking, model_gain2 and rate_shift gave no value there): it
  holds a partial channel, and the channel's levels were wrong for it. Fix: the model's preamp and
  shaper block benches set opguess 0 too; the model bench at ff_hot then gave model_peak 2.48%,
  model_peaking 0.09%, model_gain2 2.50% and model_small_gain 0.798 (signoff sim model ff_hot,
  working tree after 11d08b3).

## Preamp loop margins (locked rows pm_signal and pm_dummy, core row dualpre_pm)

- **Tian's current ratio had its sign swapped.** measure/loop.py took T_i = -(i_z - i_x) / i_x,
  where i_x is the current from the amplifier's output into the feedback return and i_z - i_x the
  current into the amplifier; Tian's combination needs T_i = +(i_z - i_x) / i_x. With -100 through
  1 kOhm into a 1 kOhm load (T = 50 at DC) the old formula gave |T| = 5101 at 180 deg. Its only test
  had an ideal output (i_x = 1e-9), where the sign has no effect. Fix: the sign, and a known-answer
  test from a break's nodal equations with finite output and load impedances (three pairs). Every
  figure loop_gain made was wrong wherever the break carries current: pm_signal 87.2 to 90.8 deg
  and pm_dummy 78.3 to 105.0 deg in CI on c47afa5 were in truth 72.1 to 77.7 and 47.8 (ss_cold) to
  64.3 deg (signoff sim loop, each corner, working tree after b58d196, the corrected formula). Breaks
  at a gate carry almost no i_x: blr_cm_pm moved by 0.2 deg, ptat_loop_gain not at all. Two records
  above rest on the old formula: the GHz return of the review of the first cut, C6 (with the sign
  right |T| stays under 0.12 above 1.5 GHz in both loops, tt and ss_cold), and the XRc table beside
  it; and "the drawn dual preamp's phase-margin bench read 14 to 38 deg low" had it the wrong way
  round: that bench's own formula, for a test current into FB, was right, and the channel's loop
  bench read high.
- **The dummy loop then held 47.8 deg at ss_cold** (46.0 at ss, 3.6 V, -40 C; 49.8 at tt, 3.0 V,
  -40 C; the drawn dual preamp's own bench 49.99 deg at ss_cold). Cause: 7 pF on IND against
  3.5 kOhm of feedback above 5 MHz is a far larger feedback factor than the signal loop's (7 kOhm
  against 22 pF), so the dummy loop crosses at 300 to 530 MHz, where the input npn13G2, the cascode
  and the follower cost phase; the signal loop crosses at 110 to 210 MHz. Attempts, each in copies
  of the loop bench on the extracted core with the dummy's devices changed in its netlist (dummy
  loop only; ss_cold, and ss at 3.6 V and -40 C, the worst crossing):

  | dummy's XCf | XRc | ss_cold | ss, 3.6 V, -40 C |
  |---|---|---|---|
  | 0.11 pF (before) | 2 kOhm | 47.8 deg | 46.0 deg |
  | none | - | 41.5 | |
  | 0.22 pF | 2 kOhm | 36.5 | |
  | 0.11 pF | 1 kOhm | 56.5 | 54.7 |
  | 0.11 pF | 4 kOhm | 41.0 | |
  | 0.057 pF | 2 kOhm | 55.0 | 53.8 |
  | 0.037 pF | 2 kOhm | | 52.7 |
  | 0.037 pF | 1 kOhm | | 54.7 |
  | 0.057 pF | 1 kOhm | | 58.3 |
  | 0.057 pF | 1.5 kOhm | | 56.1 |
  | 0.075 pF | 1.5 kOhm | | 55.5 |
  | 0.075 pF | 1 kOhm | 60.4 | 59.2 |
  | 0.075 pF | 500 Ohm | | 63.2 |
  | 0.057 pF | 500 Ohm | | 60.5 |
  | 0.11 pF, XRL 1.8 kOhm | 2 kOhm | 58.9 | 57.2 |
  | 0.11 pF, Rf 7 kOhm above 5 MHz (no XCf2) | 2 kOhm | 64.1 | |

  XCf with XRc is a lead at the crossover: less Cf gives up the lead, more Cf raises the loop gain
  there. Halving the dummy's load resistance XRL or dropping XCf2 would change its in-band gain,
  its noise and the ripple balance; kept: XCf 0.075 pF (w = l = 7 um) with XRc 1 kOhm (l = 7.7 um),
  the middle of the good range, drawn and extracted (DRC and LVS pass, signoff run
  signoff/core.toml, working tree after 27e24d6). pm_dummy 59.7 (ff_cold) to 67.8 deg (ss_hot) at
  the five corners, and 59.2 to 66.5 deg at the eight other crossings of 3.0 / 3.6 V, -40 / 105 C
  and tt / ss / ff (copies of the loop bench, extracted core); dualpre_pm 61.1 to 68.7 deg; the
  signal loop unchanged, 72.1 to 77.7 deg. The other rows at each corner, signoff sim on the same
  tree: ENC 0.4648 fC at ff_hot (0.4639 in CI on c47afa5), gain and tt peaking as before (26.01
  mV/fC, 7.78 ns), recovery and undershoot within 0.001 fC of before, ripple_charge 0.0559 fC at
  ss_hot (0.0585) and 0.2065 fC over the mismatch samples (0.2100), no false hit, noise_hits 332 Hz
  at ff_hot, walk 4.78 ns at ss_hot (4.78 in CI on c47afa5).
- Found on the way, not changed: XCpg (2.4 pF from PG to the rail) costs the loops margin, 74.1 deg
  for the signal loop at tt against 78.3 without it, and 63.2 against 65.7 for the dummy.
- **CI on a clean clone of that change (865ebd4) ended SIGNOFF FAIL** with no figure missed: three
  benches stopped in ngspice. The startup bench at ss_cold stopped at 51.44 us ("timestep too
  small" in the signal preamp's input npn13G2, with VDD at 1.54 V), offset sample 22 at tt at
  3.80 us (in the comparator's XQDX, at its release), and the model's shaper block bench found no
  operating point at ss_cold ("trouble with" the PTAT cell's XQA1), so model_peak, model_peaking
  and model_gain2 had no value there. The change was reverted (9032c9b) and then restored. Copies
  of the decks on the restored tree: 10 GOhm from every node to ground (rshunt), gmin 1e-11,
  chgtol 1e-15 or vntol 1e-5 each ran offset sample 22; rshunt or gmin 1e-11 ran the shaper bench
  at ss_cold (chgtol and vntol did not); in the startup bench at the five corners rshunt, gmin
  1e-11 and chgtol 1e-15 ran ss_cold but stopped at ff_cold, the first two at 42.7 us (again VDD
  at 1.54 V; with rshunt the comparator's first inverter was turning, as at ss_cold), chgtol at
  19.0 us, while steps of at most 10 ns (20 ns before), 5 ns, or vntol 1e-5 ran all five. Fix:
  the startup bench's steps at most 10 ns; gmin 1e-11 (10 pA a junction at 1 V) in the offset
  bench and in the model's shaper block bench. Runs (signoff sim, working tree after e9f1fec):
  startup fires once at each corner, vce_startup 1.0076 to 1.1565 V; offset_sigma 0.0919 fC over
  all 30 samples; the model bench at all five corners (model_peak 8.05% at ff_cold, model_peaking
  3.01% at ss_cold, model_gain2 5.53% at ff_cold). In CI on a clean clone of 49762c5 each of these
  rows gave its value at every corner and sample.
