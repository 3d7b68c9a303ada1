# HOUPAD build and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NAMES := $(basename $(notdir $(CONFIGS)))

.PHONY: all layout model picture signoff results test pytest clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/houpad_core.gds
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

all: signoff results

# Magic reloads stale .mag files, so the core is drawn in an empty folder every time
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/houpad_core.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $(LAYOUT) || { tail -20 build/layout/magic.log; echo "no $(LAYOUT)"; exit 1; }

model: build/model/houpad_schmitt.osdi

build/model/houpad_schmitt.osdi: model/houpad_schmitt.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

picture: layout
	$(PYTHON_KLAYOUT) layout/picture.py $(LAYOUT) doc/houpad_core_layout.png

signoff: layout model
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
