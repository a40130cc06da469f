SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all macro test pytest signoff pending generated clean

all: seq_cosim

include mk/rtl.mk

# macro pattern at the typical corner
macro: all
	$(SIGNOFF) sim signoff/fagus.toml macro_pattern --corner tt

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# typed-out netlists and stimuli, committed beside their generators
generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_pattern.py

clean:
	rm -rf build
