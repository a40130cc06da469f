SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all macro test pytest signoff pending generated clean python runtime-study residue-study read-window

all: seq_cosim

include mk/rtl.mk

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

signoff: all python
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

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

# typed-out netlists and stimuli, committed beside their generators
generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_pattern.py
	$(PYTHON) scripts/gen_columns.py

clean:
	rm -rf build
