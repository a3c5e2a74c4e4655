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

## Gain over temperature and headroom (review of the first cut, C2 to C4)

What was found and changed on the bias branch, as its cells' comments record it (the runs are
`signoff sim` of one bench at one corner on the schematic, named in each cell):

- **Gain fell 25 to 28% from cold to hot** (C3; design review D5 at its cause): each degenerated
  pair's re = VT/I at a constant tail. Fix: cells/ptat.sp, a delta-VBE cell biasing every pair of
  diffstage and shaper. A first cell of area ratio 8 (4 and 8 instances, a two-unit output diode)
  gave a 2 fC gain sigma of 6.4% over 10 mismatch samples at tt; ratio 20 with 8 and 16 instances
  and a four-unit diode gives 3.4% (2.2% with the constant tails). The pairs' 2 fC peak ratio now
  moves -3% to +10% of tt from ss_cold to ff_hot, against +-25% before.
- **Saturation at 3.0 V** (C2, C4): the comparator's pair reached VBC +0.80 V at ss_cold with
  120 fC; now 0.33 V at most (ss_hot). Diffstage idle VBC 0.35 V at ss_cold: wider cascodes
  (w=40u to 120u) and VCD higher; now 0.14 V idle and 0.30 V with 120 fC (ff_cold). The shaper's
  cascodes had 0.39 V at ss_hot idle: smaller load drops and VREF 0.25 V lower; now 0.77 V, and
  the pairs' largest forward VBC 0.20 V. The project's rows vbc_fwd, overload_refire and
  overload_errors judge these at every corner.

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
  0.25 from 1 to 200 GHz). Not fixed: on signoff/pending. Attempt 0 only; a series resistor with
  Cf (1 to 2 kOhm, so that Cf's zero near 400 MHz stays and its coupling above a few GHz is
  limited) is the next to try: on the first cut's signal loop it raised the least magnitude of
  1 + T from 0.52 to 1.16 up to 200 GHz (copies of the loop bench at tt), with a resonant rise of
  the loop gain near 2 GHz that needs looking at first.
- **The channel's transients on the extracted core did not finish at ff_hot** (whole signoff run of
  signoff/butrel.toml with layout keys for railfilt, dualpre and diffstage: pulse20 and recovery at
  ff_hot still running after 10 minutes, where the schematic takes under a minute; a copy of the
  pulse20 deck cut to 60 ns did not finish in 5 minutes). Suspected cause, not shown: a
  high-frequency oscillation of the extracted dummy loop, whose least magnitude of 1 + T is 0.17 at
  20 GHz at ff_cold (above). Not fixed; the layout keys are out of signoff/butrel.toml until the
  dummy's feedback is mended, and the channel's rows run on the schematics (signoff/pending,
  core-extracted). signoff/core.toml judges the three drawn blocks on their extraction.

## ENC (locked row enc, at most 0.5 fC at every corner): still missed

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
noise comes from: docs/noise_table.md (docs/noise_table.py, one .noise run a corner). Row 0 is the
first measurement, on the first cut's preamps with the tube stimulus corrected to carry its full
labelled charge (review of the first cut, C5).

| attempt | change | ENC tt | ENC ss_hot | ENC ff_hot | other rows touched (signoff sim, corner) | run |
|---|---|---|---|---|---|---|
| 0 | first cut, stimulus corrected | 0.529 | 0.602 | 0.690 | ripple_charge 0.186 fC (ss_hot) | base_noise, base_ss_hot |
| 1 | rail bypass (hv-PMOS source from VDD, 2.3 mA, in dualpre) with railfilt's R 199 -> 700 Ohm; load rppd AC-coupled to VSS (4.8 pF) instead of to the rail; input 4 -> 8 instances of Nx=10; XMp 96 -> 128 fingers (Ic 2.13 -> 2.45 mA); balance capacitor 15 -> 5 pF; Rf 6 -> 7 kOhm, Cf 0.067 -> 0.057 pF | 0.407 | 0.477 | 0.557 | power 24.8 mW (tt); peaking 7.78 ns, gain 26.9 mV/fC (tt); pm 93.7/89.3 (tt), 94.6/87.9 (ff_cold), 93.8/91.5 deg (ss_hot); recovery 1.08, undershoot 2.29 fC, double fires (ss_hot); ripple_charge 0.160 (ss_hot), 0.174 (ff_hot), 0.125 fC (tt), mismatch samples at tt up to 0.207 fC, no false hits; vce_max 1.33 V (stress, ss_cold; in the shaper), startup fires at ss_cold and ff_cold | a1_noise, a1_p, a1_loop, a1_rd, a1_rip, a1_riptt, a1_st, a1_su |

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
