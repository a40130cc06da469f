SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all macro test pytest signoff pending generated clean python runtime-study residue-study read-window datasheet-plots

all: seq_cosim seq_bench layout

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk

# python packages that the measurements and tests import
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# macro pattern at the typical corner
macro: all python
	$(SIGNOFF) sim signoff/fagus.toml macro_pattern --corner tt

test: all python pytest signoff pending

pytest: python
	$(PYTHON) -m pytest -q tests

# the drawn slice's configuration runs beside the macro's, so that its single-thread DRC, LVS and
# extraction overlap the macro's multi-core benches; its output is printed when both have ended
signoff: all python
	@test "$(CONFIGS)" = "signoff/fagus.toml signoff/sense_slice.toml" || { echo "signoff/ holds $(CONFIGS); the signoff target runs fagus and sense_slice only"; exit 1; }
	@mkdir -p build
	@echo "== $(SIGNOFF) run signoff/sense_slice.toml (beside fagus.toml, printed below)"
	@$(SIGNOFF) run signoff/sense_slice.toml -j 2 > build/sense_slice.signoff.log 2>&1 & slice=$$!; \
	echo "== $(SIGNOFF) run signoff/fagus.toml"; \
	$(SIGNOFF) run signoff/fagus.toml; macro=$$?; \
	wait $$slice; sliced=$$?; \
	echo "== $(SIGNOFF) run signoff/sense_slice.toml"; cat build/sense_slice.signoff.log; \
	test $$macro = 0 && test $$sliced = 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# macro_pattern's options against ngspice's default tolerances on a short march
runtime-study: all python
	$(PYTHON) scripts/runtime_study.py --corner $(or $(CORNER),tt)

# sa_offset's residue by device group, from scratch runs with mismatch off
residue-study: all python
	$(PYTHON) scripts/residue_study.py $(foreach corner,$(or $(CORNERS),tt fs_hot),--corner $(corner))

# read word line of each corner for sa_offset, from nominal read_timing runs
read-window: all
	$(PYTHON) scripts/gen_read_window.py

# the datasheet's curves from the last signoff run on fagus.toml, committed beside this target
REPORT ?= build/signoff/fagus
datasheet-plots: python
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	$(PYTHON) scripts/plot_datasheet.py $(REPORT) doc

# typed-out netlists and stimuli, committed beside their generators
generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_pattern.py
	$(PYTHON) scripts/gen_columns.py
	$(PYTHON) scripts/gen_output_loads.py

clean:
	rm -rf build
