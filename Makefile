# HOUPAD build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NAMES := $(basename $(notdir $(CONFIGS)))

.PHONY: all signoff results test pytest clean

all: signoff results

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

results:
	@set -e; for name in $(NAMES); do \
	  table=build/signoff/$$name/spec/table.md; \
	  [ -f $$table ] || { echo "no results table $$table: run make signoff first"; exit 1; }; \
	  echo "== $$name"; cat $$table; done

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

-include char/*.mk
