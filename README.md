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
and one row a block on its extraction). Every row of the channel in signoff/butrel.toml runs on
those three blocks' extraction (`make extract`: Magic's netlists, capacitance only, with each
multi-finger MOS merged into one instance by layout/merge.py), the other blocks as schematics.

![the drawn core](docs/plots/core.png)

## Results

<!-- results: written by docs/readme_table.py -->
From the whole signoff run of 2026-12-22 on commit a11b44d (signoff run signoff/butrel.toml: 1451 s of simulation on 8 cores shared with other runs; the commit's pending list was then older, so that run ended SIGNOFF FAIL on two stale pending rows, since mended: the dummy loop's vector margin is now on signoff/pending and the met ENC row is off it; the row threshold_range was then still 1 to 4 fC, since tightened to 1.7 to 2.3 fC, which its figures meet), every analog block as a schematic (the drawn core's extraction is judged in signoff/core.toml only): each row's limit, its worst figure and where, the least and greatest over the corners and samples, and its status. Rows on signoff/pending are open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at the comparator input, .noise with the restorer linearised at baseline | at most 0.5 | 0.46841 | fC | ff_hot | 0.26971 | 0.46841 | met on the schematic |
| Gain at the comparator input for a 20 fC pulse | at least 15 | 23.044 | mV/fC | ss_cold | 23.044 | 28.261 | met on the schematic |
| Largest distance from baseline from 40 ns after a 120 fC pulse on | at most 3 | 1.2684 | fC | ff_hot | 0.87066 | 1.2684 | met on the schematic |
| Undershoot after a 120 fC pulse | at most 3 | 2.0269 | fC | ss_hot | 0.93607 | 2.0269 | met on the schematic |
| Fires by a 4 fC pulse 30 ns after a 20 fC pulse (exactly one) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| False hits under 50 mVpp 25 MHz square on the supply pin and on the ground pin | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Peak input-referred disturbance under the same supply and ground square waves | at most 0.25 | 0.13787 | fC | ff_hot | 0.019748 | 0.13787 | met on the schematic |
| Threshold offset sigma before trim, DC trip point, fixed-seed mismatch at typical | at most 0.35 | 0.10279 | fC | tt, sigma of 30 samples | 0.10279 | 0.10279 | met on the schematic |
| Power at typical | at most 30 | 26.002 | mW | tt | 26.002 | 26.002 | met on the schematic |
| Highest npn13G2 collector-emitter voltage under pulses, overload and supply square wave | at most 1.5 | 1.32 | V | ss_hot | 1.1664 | 1.32 | met on the schematic |
| Highest npn13G2 collector-emitter voltage during and after a slow supply ramp | at most 1.5 | 1.1549 | V | ss_hot | 1.0082 | 1.1549 | met on the schematic |
| Phase margin of the signal preamp loop with its tube and 22 pF | at least 50 | 93.103 | deg | ff_hot | 93.103 | 96.591 | met on the schematic |
| Phase margin of the dummy preamp loop with its 7 pF | at least 50 | 134.39 | deg | ff_cold | 134.39 | 138.44 | met on the schematic |
| Fires for a 20 fC pulse after a slow supply ramp (exactly one) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Threshold by charge bisection at the nominal threshold current | at least 1.7, at most 2.3 | 2.009 | fC | tt | 2.009 | 2.009 | met on the schematic |
| Peaking time at the comparator input for a 20 fC pulse | at least 6, at most 8 | 7.7746 | ns | tt | 7.7746 | 7.7746 | met on the schematic |
| Wrong fire counts for 1, 4, 20 and 120 fC pulses (none, one, one, one) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Narrowest fire of the one-shot | at least 5 | 6.388 | ns | ff_cold | 6.388 | 10.793 | met on the schematic |
| Model's 20 fC peak at the comparator input against the transistors | at most 10 |  | % |  |  |  | not measured |
| Time walk from 4 to 120 fC | at most 3 | 4.5982 | ns | ss_hot | 2.713 | 4.5982 | missed on the schematic (stretch) |
| Baseline shift at a 5 MHz Poisson rate (model) | at most 0.5 |  | fC |  |  |  | not measured (stretch) |
| Largest reverse base-emitter voltage of any npn13G2 under pulses, overload and the supply square (design review D7) | at most 1.5 | 0.32643 | V | ff_hot | 0 | 0.32643 | met on the schematic |
| Largest forward base-collector voltage of any npn13G2 under pulses up to 120 fC with the supply square (review of the first cut, C2 and C4) | at most 0.4 | 0.3479 | V | ss_hot | 0.21653 | 0.3479 | met on the schematic |
| Fires by a 4 fC pulse 300 ns after a 1.2 pC pulse (exactly one; review of the first cut, C4) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Other wrong fire counts around a 1.2 pC pulse: before it, its own fire other than one, any after the 4 fC pulse's | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Threshold at the nominal threshold current at every corner, so that the chain's 1 fC and 4 fC pulses mean what they say (design review D5) | at least 1, at most 4 | 1.892 | fC | ff_cold | 1.892 | 2.272 | met on the schematic |
| Peak input-referred disturbance under the supply and ground squares, every mismatch sample at tt | at most 0.25 | 0.15009 | fC | tt sample 9 | 0.024946 | 0.15009 | met on the schematic |
| False hits under the supply and ground squares, every mismatch sample at tt | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Noise crossings of the threshold at the nominal threshold current, Rice's formula at the comparator's decision node (review of the first cut, C1) | at most 1000 | 1.5989e+05 | Hz | ff_hot | 6.5097e-08 | 1.5989e+05 | missed on the schematic (stretch) |
| Least \|1 + T\| of the signal preamp loop over the whole sweep to 20 GHz (review of the first cut, C6) | at least 0.5 | 0.89108 |  | ss_cold | 0.89108 | 1.1977 | met on the schematic |
| Least \|1 + T\| of the dummy preamp loop over the whole sweep to 20 GHz (review of the first cut, C6) | at least 0.5 | 0.22501 |  | tt | 0.22501 | 0.25187 | missed on the schematic |
<!-- end of results -->

## Commands

    make sim     # the channel at typical for a 20 fC pulse: gain, peaking, fire time; docs/plots/pulse20.png
    make test    # pytest, the layout, signoff run on every configuration in signoff/, the open list

Also `make bench B=noise C=ss_hot` (one row bench at one corner), `make block B=dualpre C=tt`
(one block bench of benches/blocks/), `make layout` (build/layout/*.gds from layout/core.py),
`make extract` (build/extracted/: the three drawn blocks' netlists that signoff/butrel.toml
simulates; `signoff run signoff/butrel.toml` needs it first, as `make test` does),
`make core-plot` (docs/plots/core.png from that GDS), `make review-tables` (docs/review_tables.md
and docs/plots/bridge120.png, design review D1, D2 and D4) and `python3 docs/noise_table.py`
(docs/noise_table.md, the noise by contributor at tt and ff_hot). CI (.ci/run, which installs the Python
packages and runs `make test`) passed on a clean clone of commit 7cb2fde with an empty HOME on
2026-12-22: 74 pytest cases passed, signoff/butrel.toml SIGNOFF OPEN, signoff/core.toml SIGNOFF
PASS, `make test` 1459 s on 8 cores (about 24 minutes, shared with other runs on the machine).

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
  kit's PCells; GDS only under build/. layout/merge.py: parallel MOS fingers of an extracted
  netlist as one instance with m.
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
