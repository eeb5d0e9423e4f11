# ==============================================================================
# Makefile  simulation, tests and sign-off of the modulator
# ==============================================================================

PYTHON  ?= python3
KLAYOUT ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUT   ?= 0.25
CORNER  ?= tt
JOBS    ?= 8
CROSSED := ff_1v62_hot,ss_1v98_cold,ss_low_rc,ff_high_rc,sf,fs

.PHONY: all convert layout unit signoff test crossed mismatch offsets power model longsine endtoend alias codes plots clean

all: convert

# whole modulator at one DC input, printing its mean code
convert: layout
	signoff sim signoff/modulator.toml dc --corner $(CORNER) --at dc_input=$(INPUT)

# drawn first integrator, from its placement script
layout:
	mkdir -p build/gds
	$(KLAYOUT) layout/integrator1.py build/gds/integrator1.gds

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

# each block's shortest testbench at crossed process, supply, temperature and RC
crossed: layout
	signoff sim sweeps/crossed.toml ota1 ota2 bias startup isolation qswitch \
	    --corner $(CROSSED) -j $(JOBS) --out build/sweeps/crossed
	signoff sim sweeps/crossed.toml trim --corner sf,fs --samples 4 -j $(JOBS) \
	    --out build/sweeps/crossed_trim

# whole modulator at tt with four fixed mismatch seeds
mismatch: layout
	signoff sim sweeps/mismatch.toml dc --corner tt --samples 4 -j $(JOBS) \
	    --out build/sweeps/mismatch

# comparator offsets before and after trim, eight seeds at three corners
offsets:
	signoff sim sweeps/offsets.toml offsets -j $(JOBS) --out build/sweeps/offsets
	$(PYTHON) benches/offsets_summary.py build/sweeps/offsets/spec/offsets \
	    > build/sweeps/offsets/summary.txt
	cat build/sweeps/offsets/summary.txt

# loop model at tt without mismatch, its parameters from the block simulations:
# SNDR against RC and amplitude, recovery after TEST and after overload
MODEL_RUN := build/sweeps/model_params/spec/model/tt
model: layout
	signoff sim signoff/modulator.toml model --corner tt --samples 0 --out build/sweeps/model_params
	mkdir -p build/sweeps/model
	$(PYTHON) benches/model_sweeps.py $(MODEL_RUN)/params.json build/sweeps/model \
	    > build/sweeps/model/figures.txt
	cat build/sweeps/model/figures.txt

# whole transistor modulator on a 2048-cycle sine at tt and ss_cold, against
# the model on the same corners' parameters with its noise off
longsine: layout
	signoff sim sweeps/longsine.toml sine --corner tt,ss_cold -j 2 --out build/sweeps/longsine
	signoff sim signoff/modulator.toml model --corner tt,ss_cold --samples 0 -j 2 \
	    --out build/sweeps/longsine_params
	$(PYTHON) benches/longsine_summary.py build/sweeps/longsine build/sweeps/longsine_params \
	    build/sweeps/longsine/summary

# supply power of each block at tt, +1/4 of full scale
power: layout
	signoff sim sweeps/power.toml power --corner tt --out build/sweeps/power

# trim search, code hand-back and conversion with the controller in the loop,
# at the process extremes with two fixed mismatch seeds each. A missed row is
# recorded with the rest, so the exit status of the runs is not checked.
endtoend: layout
	-signoff sim sweeps/endtoend.toml endtoend --corner ss_cold,ff_hot -j $(JOBS) \
	    --out build/sweeps/endtoend
	cat build/sweeps/endtoend/spec/table.md

# datasheet plots from the recorded runs and a sign-off build
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet/plots.py build/signoff/modulator

# ------------------------------------------------------------------------------
# Recorded runs of the loop model's checks
# ------------------------------------------------------------------------------

# in-band images of tones at fs - f, fs + f and 2 fs - f against the tones
# themselves, on the model with its noise off and block parameters without
# mismatch at tt and ss_hot
ALIAS_RUN := build/sweeps/alias_params/spec/model
alias: layout
	signoff sim signoff/modulator.toml model --corner tt,ss_hot --samples 0 -j $(JOBS) \
	    --out build/sweeps/alias_params
	$(PYTHON) benches/alias.py build/sweeps/alias $(ALIAS_RUN)/tt/params.json $(ALIAS_RUN)/ss_hot/params.json

# model against transistor codes at -1/4 of full scale at ff_cold
CODES_DC := build/sweeps/codes_dc/spec/dc/ff_cold_dc_input_-0.25
codes: layout
	signoff sim signoff/modulator.toml dc --corner ff_cold --at dc_input=-0.25 -j $(JOBS) \
	    --out build/sweeps/codes_dc
	signoff sim signoff/modulator.toml model --corner ff_cold --samples 0 -j $(JOBS) \
	    --out build/sweeps/codes_model
	$(PYTHON) benches/code_sequence.py $(CODES_DC) build/sweeps/codes_model/spec/model/ff_cold/params.json \
	    build/sweeps/codes

clean:
	rm -rf build
