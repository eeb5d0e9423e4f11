# ==============================================================================
# Makefile  simulation, tests and sign-off of the modulator
# ==============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUT   ?= 0.25
CORNER  ?= tt

.PHONY: all convert unit signoff test clean

all: convert

# whole modulator at one DC input, printing its mean code
convert:
	signoff sim signoff/modulator.toml dc --corner $(CORNER) --at dc_input=$(INPUT)

# drawn first integrator, from its placement script
.PHONY: layout
layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/integrator1.py build/gds/integrator1.gds

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
