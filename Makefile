PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cam16x16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

# A whole-macro run holds about 3.8 GB. Four whole-macro runs and a margin run together (about 18 GB of 23) ran at
# the speed of one alone, so sign-off runs one simulation per 4.6 GB, and no more than the cores this process may
# use, which a container or a CI runner can set below the machine's count.
JOBS ?= $(shell $(PYTHON) -c "import os; gib = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(gib // 4.6))))")

.PHONY: all check levels benches layout function cell-sweep blocks mismatch-200 crossings test signoff clean

all: levels benches cam-seq layout function

include mk/logic.mk
include mk/datasheet.mk
include mk/pin_caps.mk
include mk/model_records.mk

# GENERATED NETLISTS AND DECKS
# Both are committed; these targets rewrite them from their generators.
levels:
	$(PYTHON) scripts/make_levels.py

benches:
	$(PYTHON) scripts/make_benches.py

# LAYOUT
# The drawn row; signoff runs its DRC, LVS and extraction from this GDS, which is not committed.
layout: build/gds/cam_row.gds

build/gds/cam_row.gds: layout/cam_row.py layout/match_sa.py layout/draw.py
	$(PYTHON) layout/cam_row.py $@

# Pictures of the drawn row for the documents: the whole row, and its last two bits with the sense end.
.PHONY: layout-png
layout-png: build/gds/cam_row.gds
	$(PYTHON) scripts/layout_png.py $< doc/cam_row_layout.png 1600 110
	$(PYTHON) scripts/layout_png.py $< doc/cam_row_sense_end.png 1600 260 63 -0.4 101 5.5

# MAIN JOB
function: cam-seq layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# DESIGN SWEEPS
cell-sweep:
	$(PYTHON) scripts/cell_sweep.py

# Energy of the energy bench's search by block, at tt, on the drawn row extracted as sign-off simulates it
.PHONY: energy-split
energy-split: cam-seq layout
	signoff extract signoff/cam16x16.toml cam_row
	$(PYTHON) scripts/energy_split.py

blocks:
	for deck in write_block power_gate_block; do \
	  for corner in tt ss ff fs sf; do $(PYTHON) benches/blocks/run_block.py benches/blocks/$$deck.sp $$corner || exit 1; done; \
	done

# The combined mismatch run at 200 samples, longer than CI allows: about 42 s of CPU and 1.3 GB a sample at ss.
# Run it apart from sign-off, whose whole-macro runs hold 3.8 GB each.
MISMATCH_CORNERS ?= ss
mismatch-200: cam-seq layout
	$(SIGNOFF) sim $(CONFIG) mismatch --corner $(MISMATCH_CORNERS) --samples 200 -j $(JOBS) --out build/mismatch_200

# What the periphery hands a row at each corner, for the drawn row's own margin bench: five margin runs of the
# macro, two at a time (about 7 GB). Rerun when the test of the table's inputs fails. ROW_STIMULUS_FLAGS=--reuse
# writes the table again from the last runs, if no source has changed since they started.
.PHONY: row-stimulus
row-stimulus: cam-seq layout
	$(PYTHON) scripts/row_stimulus.py $(ROW_STIMULUS_FLAGS)

# Each block's shortest bench at the crossings of the supply, temperature and passive ranges.
CROSSINGS := ff_low_supply,ss_high_supply,ss_passives_low,ff_passives_high
crossings: cam-seq layout
	$(SIGNOFF) sim benches/crossings.toml guard sense margin write_block power_gate_block --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run, and a failure in one still lets the others run.
signoff: cam-seq layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

check: cam-seq layout test signoff

clean:
	rm -rf build
