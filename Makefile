# Athlix modulator

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := signoff/athlix.toml signoff/athlix_gm_core.toml
CONFIG := signoff/athlix.toml
BENCHES := function supply hd3 cmfb wakeup overrange cmp_offset sndr agreement
BENCH ?= function
CORNER ?= tt
GDS := build/gds/athlix_gm_core.gds
export PYTHONPATH := $(CURDIR)/scripts

.PHONY: setup test layout extract layout-rules layout-plot typical sim signoff pending sweep-hd3 noise \
	headroom transfer crossings gain-options records flow flow-figures sndr-level sndr-mismatch long-run wakeup-record plots

# Python packages for the measurements, tests and plots
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Measurement, ideal-loop, layout-rule and HD3-floor tests
test: setup
	$(PYTHON) -m pytest -q

# The drawn core, from its klayout.db script
layout: $(GDS)

$(GDS): layout/athlix_gm_core.py
	$(PYTHON_EXE) layout/athlix_gm_core.py

# Magic's extraction of the drawn core, its parallel units merged for the models configuration
extract: layout
	signoff extract signoff/athlix_gm_core.toml
	$(PYTHON) -m athlix.merge_units build/extracted/athlix_gm_core.spice \
	  build/extracted/athlix_gm_core.merged.spice

# Own measurement of two of the kit's rules on the drawn core, and its picture
layout-rules: layout setup
	$(PYTHON) -m athlix.layout_rules $(GDS) --cell athlix_gm_core --out doc/records/layout_rules.csv

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# Every bench at the typical corner and the results table
typical: setup extract
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(PYTHON) scripts/results_table.py $(BENCHES)

# One bench at one corner
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The decimator through the kit's OpenROAD flow, into build/flow
flow:
	flow/run.sh

# The flow bench's figures, as signoff runs it
flow-figures:
	SIGNOFF_DIR=build/flow/bench $(PYTHON) bench/flow.py

# The whole sign-off run on every configuration, as CI runs it
signoff: extract flow
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# Recorded runs, written to doc/records
sweep-hd3: setup
	$(PYTHON) scripts/record_hd3_sweep.py

noise: setup extract
	$(PYTHON) scripts/record_noise.py

headroom: setup
	$(PYTHON) scripts/record_headroom.py

transfer: setup
	$(PYTHON) scripts/record_transfer.py

crossings: setup extract
	$(PYTHON) scripts/record_crossings.py

# Conversion gain over temperature for the constant-gm core bias and the tracking DAC bias
gain-options: setup
	$(PYTHON) scripts/record_gain_options.py

# The model at the worst corner against input level, and its output spectrum
sndr-level: setup extract
	$(PYTHON) scripts/record_sndr_level.py

# The model with each mismatch sample's block parameters
sndr-mismatch: setup extract
	$(PYTHON) scripts/record_sndr_mismatch.py

# The whole modulator on transistors with a tone over 4096 cycles, against the model (hours)
long-run: setup extract
	$(PYTHON) scripts/record_long_run.py

# The slowest node's wake-up at the slowest corner
wakeup-record: setup extract
	$(PYTHON) scripts/record_wakeup.py

# Datasheet plots from the records
plots: setup
	$(PYTHON) scripts/plot_datasheet.py

records: sweep-hd3 noise headroom transfer crossings gain-options layout-rules sndr-level sndr-mismatch long-run \
	wakeup-record
