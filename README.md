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

Supply 3.0 to 3.6 V, -40 to 105 C. Devices: sg13_hv MOS, npn13G2, rppd, rsil and cap_cmim only.
Pins: IN (tube anode), IND (dummy input, 7 pF on the board), VDD, VSS, IREF (20 uA in), ITHP/ITHN
(differential threshold current), HIT (CMOS, at least 5 ns a fire). The nominal threshold current
is **ITH = 8.2 uA** pushed into ITHP and drawn out of ITHN: **2.009 fC at tt** by charge bisection
(signoff sim threshold at every corner, schematic: 1.89 fC at ff_cold to 2.27 fC at ss_hot; the
whole run below gives the figures on the extracted core). The gain after the preamps holds over
temperature because the degenerated pairs are biased from a current proportional to absolute
temperature (cells/ptat.sp). The comparator's threshold scale is 3.5 mV per uA at its input.

The core (railfilt, dualpre with its sixteen input devices in one common-centroid array, diffstage
with its pair as a cross-quad) is drawn by layout/core.py and judged by signoff/core.toml (DRC, LVS,
and one row a block on its extraction). The channel's rows in signoff/butrel.toml still run on the
schematics: with the three blocks from their extraction, the transients at ff_hot did not finish
(signoff/pending, core-extracted; docs/failures.md).

![the drawn core](docs/plots/core.png)

## Results

<!-- results: written by docs/readme_table.py -->
From the whole signoff run of 2026-12-21 on commit 09ead14 (signoff run signoff/butrel.toml: 791 s of simulation on 8 cores), every analog block as a schematic (no layout yet): each row's limit, its worst figure and where, the least and greatest over the corners and samples, and its status. Rows on signoff/pending are open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at the comparator input, .noise with the restorer linearised at baseline | at most 0.5 | 0.7231 | fC | ff_hot | 0.41339 | 0.7231 | missed on the schematic |
| Gain at the comparator input for a 20 fC pulse | at least 15 | 16.237 | mV/fC | ff_hot | 16.237 | 27.323 | met on the schematic |
| Largest distance from baseline from 40 ns after a 120 fC pulse on | at most 3 | 1.4976 | fC | ff_hot | 0.81111 | 1.4976 | met on the schematic |
| Undershoot after a 120 fC pulse | at most 3 | 2.6259 | fC | ss_hot | 1.3117 | 2.6259 | met on the schematic |
| Fires by a 4 fC pulse 30 ns after a 20 fC pulse (exactly one) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| False hits under 50 mVpp 25 MHz square on the supply pin and on the ground pin | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Peak input-referred disturbance under the same supply and ground square waves | at most 0.25 | 0.19489 | fC | ss_hot | 0.037635 | 0.19489 | met on the schematic |
| Threshold offset sigma before trim, DC trip point, fixed-seed mismatch at typical | at most 0.35 | 0.13793 | fC | tt, sigma of 30 samples | 0.13793 | 0.13793 | met on the schematic |
| Power at typical | at most 30 | 22.443 | mW | tt | 22.443 | 22.443 | met on the schematic |
| Highest npn13G2 collector-emitter voltage under pulses, overload and supply square wave | at most 1.5 | 1.3274 | V | ss_cold | 1.0447 | 1.3274 | met on the schematic |
| Highest npn13G2 collector-emitter voltage during and after a slow supply ramp | at most 1.5 | 1.1124 | V | ff_cold | 0.88433 | 1.1124 | met on the schematic |
| Phase margin of the signal preamp loop with its tube and 22 pF | at least 50 | 99.468 | deg | tt | 99.468 | 101.07 | met on the schematic |
| Phase margin of the dummy preamp loop with its 7 pF | at least 50 | 90.737 | deg | ff_cold | 90.737 | 96.534 | met on the schematic |
| Fires for a 20 fC pulse after a slow supply ramp (exactly one) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Threshold by charge bisection at the nominal threshold current | at least 1.7, at most 2.3 | 1.862 | fC | tt | 1.862 | 1.862 | met on the schematic |
| Peaking time at the comparator input for a 20 fC pulse | at least 6, at most 8 | 7.5603 | ns | tt | 7.5603 | 7.5603 | met on the schematic |
| Wrong fire counts for 1, 4, 20 and 120 fC pulses (none, one, one, one) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Narrowest fire of the one-shot | at least 5 | 6.3915 | ns | ff_cold | 6.3915 | 10.784 | met on the schematic |
| Model's 20 fC peak at the comparator input against the transistors | at most 10 |  | % |  |  |  | not measured |
| Time walk from 4 to 120 fC | at most 3 | 4.9027 | ns | ss_hot | 2.6403 | 4.9027 | missed on the schematic (stretch) |
| Baseline shift at a 5 MHz Poisson rate (model) | at most 0.5 |  | fC |  |  |  | not measured (stretch) |
| Largest reverse base-emitter voltage of any npn13G2 under pulses, overload and the supply square (design review D7) | at most 1.5 | 0.18527 | V | ss_hot | 0 | 0.18527 | met on the schematic |
| Threshold at the nominal threshold current at every corner, so that the chain's 1 fC and 4 fC pulses mean what they say (design review D5) | at least 1, at most 4 | 1.599 | fC | ss_cold | 1.599 | 2.478 | met on the schematic |
| Peak input-referred disturbance under the supply and ground squares, every mismatch sample at tt | at most 0.25 | 0.11889 | fC | tt sample 5 | 0.031219 | 0.11889 | met on the schematic |
| False hits under the supply and ground squares, every mismatch sample at tt | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
<!-- end of results -->

## Commands

    make sim     # the channel at typical for a 20 fC pulse: gain, peaking, fire time; docs/plots/pulse20.png
    make test    # pytest, the layout, signoff run on every configuration in signoff/, the open list

Also `make bench B=noise C=ss_hot` (one row bench at one corner), `make block B=dualpre C=tt`
(one block bench of benches/blocks/), `make layout` (build/layout/*.gds from layout/core.py),
`make core-plot` (docs/plots/core.png from that GDS), `make review-tables` (docs/review_tables.md
and docs/plots/bridge120.png, design review D1, D2 and D4) and `python3 docs/noise_table.py`
(docs/noise_table.md, the noise by contributor at tt and ff_hot). CI_TIME_PLACEHOLDER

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
  oneshot) and cells/butrel.sp, the level above. docs/interfaces.md gives the ports, levels and
  polarities.
- layout/core.py: the drawn core (railfilt, diffstage, dualpre), one klayout.db script with the
  kit's PCells; GDS only under build/.
- benches/: stimulus.inc (the tube, pins and loads of the bench conventions) and a plain ngspice
  deck for each row bench; threshold.py is the command bench of the charge bisection; benches/core/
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
- docs/: review.md (the review tables: the plan's D1 to D10, R1 to R3, and the first cut's C1 to
  C8, with what answers each), review_tables.md and noise_table.md (generated, each by the script of
  the same name), failures.md (design failures and attempts), interfaces.md, plots/ (pulse20.png from
  docs/plot_pulse20.py, core.png from docs/plot_core.py, bridge120.png from docs/review_tables.py).
