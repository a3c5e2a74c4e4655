# Butrel: make sim (the channel at typical for a 20 fC pulse), make test (what CI runs).
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= pulse20
C ?= tt

.PHONY: sim test pytest signoff pending bench block review-tables clean

# The main job: the whole channel as transistors at tt, one 20 fC pulse; prints gain, peaking and
# fire time and draws doc/plots/pulse20.png from that run. The rows simulate the drawn core's
# extraction, so every target that runs a row draws and extracts it first.
sim: extract
	$(SIGNOFF) sim signoff/butrel.toml pulse20 --corner tt
	$(PYTHON) doc/plot_pulse20.py build/signoff/butrel.sim.pulse20/spec/pulse20/tt/pulse20.txt doc/plots/pulse20.png

# pytest on the measurements, then signoff on every configuration in signoff/, then the open list.
test: pytest signoff datasheet pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# One row bench at one corner while working: make bench B=noise C=ss_hot
bench: extract model
	$(SIGNOFF) sim signoff/butrel.toml $(B) --corner $(C)

# One block bench (benches/blocks/) at one corner: make block B=dualpre C=tt
block:
	$(PYTHON) benches/blocks/run.py $(B) --corner $(C)

# The review tables of design review D1, D2 and D4 (doc/review_tables.md, doc/plots/bridge120.png),
# from one run of benches/blocks/review.sp at ss_cold, tt and ff_hot on the drawn core's extraction,
# as the rows simulate it (block runner with --extracted; at most 2 simulations at once).
review-tables: extract
	$(PYTHON) doc/review_tables.py

clean:
	rm -rf build

# The core's layout: layout/core.py draws railfilt, diffstage and dualpre with the kit's PCells into
# build/layout/*.gds (never committed); signoff/core.toml judges them. core-plot draws
# doc/plots/core.png from those GDS files.
.PHONY: layout extract core-plot
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -n sg13g2 -r layout/core.py

# extract: Magic's netlists of the three (signoff extract, capacitance only, as core.toml sets), and
# layout/merge.py's copies with each multi-finger MOS as one instance with m, which
# signoff/butrel.toml simulates (build/extracted/, never committed).
CORE := railfilt dualpre diffstage
extract: layout
	$(SIGNOFF) extract signoff/core.toml $(CORE) --to build/extracted
	@for cell in $(CORE); do $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; done

core-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -n sg13g2 -r doc/plot_core.py

# benches/nodeset.inc, the channel's levels at tt, ss_cold and ff_cold as starting guesses for every
# channel bench's operating point (benches/nodeset.py: an .op of the power bench at each, on the
# extracted core).
.PHONY: nodeset
nodeset: extract
	$(PYTHON) benches/nodeset.py

# The loop benches' cells (benches/loop_cells.inc, written by benches/loop_cells.py): the restorer,
# the PTAT cell and the channel, each with one gate moved for Tian's break (review of the core, E4);
# tests/test_loops.py fails while the file differs from cells/.
.PHONY: loop-cells
loop-cells:
	$(PYTHON) benches/loop_cells.py

# The channel model (model/butrel.va, OpenVAF, no events) compiled for ngspice's pre_osdi.
.PHONY: model
model:
	mkdir -p build/model
	openvaf model/butrel.va -o build/model/butrel.osdi

# The datasheet: doc/qcurve.md with doc/plots/qtransfer.png (the charge-mode curve) and
# doc/datasheet.md from a whole signoff run's folder (no simulation; fails on a missing folder,
# log or values.csv). RUN names the folder.
.PHONY: datasheet
RUN ?= build/signoff/butrel
datasheet:
	$(PYTHON) doc/qcurve.py $(RUN) "signoff run in $(RUN)"
	$(PYTHON) doc/datasheet.py $(RUN) "signoff run in $(RUN)"

# The datasheet's curves at tt on the drawn core's extraction (build/extracted/, make extract): three
# swept benches, at most 2 simulations at once, each in its own run folder with the commit it ran
# at ('-dirty' with uncommitted changes); doc/curves.py then draws doc/plots/pulse_q.png,
# threshold_ith.png and enc_cdet.png and writes their numbers and runs in doc/curves.md.
.PHONY: curves
COMMIT = $(shell git describe --always --dirty --abbrev=7)
curves: extract
	$(SIGNOFF) sim signoff/butrel.toml pulse20 --corner tt --at q1=2f,4f,20f,120f -j 2 --out build/signoff/curves.pulse20
	echo $(COMMIT) > build/signoff/curves.pulse20/commit
	$(SIGNOFF) sim signoff/butrel.toml threshold --corner tt --at ith=6u,8.2u,11u -j 2 --out build/signoff/curves.threshold
	echo $(COMMIT) > build/signoff/curves.threshold/commit
	$(SIGNOFF) sim signoff/butrel.toml noise --corner tt --at cinp=2p,12p,22p,37p -j 2 --out build/signoff/curves.noise
	echo $(COMMIT) > build/signoff/curves.noise/commit
	$(PYTHON) doc/curves.py

# The whole channel as transistors (the extracted core) on the seeded 5 MHz train of 20 pulses
# that the channel model is compared on (benches/rate_train.py): the kit header, netlist and
# .spiceinit of a pulse20 run at tt, whose 20 fC pulse also gives the gain; writes build/rate_train/.
.PHONY: rate-train rate-sweep
rate-train: extract
	$(SIGNOFF) sim signoff/butrel.toml pulse20 --corner tt
	$(PYTHON) benches/rate_train.py build/signoff/butrel.sim.pulse20

# The channel model at tt on seeded Poisson trains from 0.1 to 20 MHz (benches/rate_sweep.py):
# doc/rate_sweep.md and doc/plots/rate_sweep.png, with the model-against-transistors comparison
# on rate-train's train when build/rate_train/result.json is there.
rate-sweep: model
	$(PYTHON) benches/rate_sweep.py
