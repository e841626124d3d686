# ============================================================================
# Makefile    Build, simulate and sign off the Habrad IP
# ============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM    := build/cosim/habrad_cal.vvp
SIM_RUN  := build/signoff/habrad.sim.range/spec/range/tt

.PHONY: all cosim layout install test sim check clean

all: cosim

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): rtl/habrad_cal.sv benches/habrad_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

# ----------------------------------------------------------------------------
# Python packages and tests
# ----------------------------------------------------------------------------

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: install
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Main job: calibrated power sweep at the typical corner
# ----------------------------------------------------------------------------

sim: install cosim
	signoff sim signoff/habrad.toml range --corner tt
	mkdir -p build/sim
	cp $(SIM_RUN)/range.csv $(SIM_RUN)/range.png build/sim/
	column -t -s, build/sim/range.csv
	@echo "plot: build/sim/range.png"

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# Every configuration in signoff/ runs whole. The last line of each is the
# verdict, and only SIGNOFF PASS is signed off.
check: test cosim layout
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
