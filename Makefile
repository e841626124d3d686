# ============================================================================
# Makefile    Build, simulate and sign off the Habrad IP
# ============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM    := build/cosim/habrad_cal.vvp
SIM_RUN  := build/signoff/habrad.sim.range/spec/range/tt

.PHONY: all cosim layout install test sim crossings mismatch carrier band noise records plots minutes check clean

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

sim: install cosim layout
	signoff sim signoff/habrad.toml range --corner tt
	mkdir -p build/sim
	cp $(SIM_RUN)/range.csv $(SIM_RUN)/range.png build/sim/
	column -t -s, build/sim/range.csv
	@echo "plot: build/sim/range.png"

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

# Each record is written even when a run fails, and names the commit that
# made it. The make target then fails with the run.
RECORD    = $(PYTHON) -m habrad.records
COMMIT    = $$(git describe --always --dirty --abbrev=12)
CROSSINGS = ss_cold_high,ss_cold_low,ff_hot_low_supply,ff_hot_high,ff_cold

crossings: install cosim layout
	mkdir -p build/records
	status=0; signoff sim signoff/crossings.toml cal loop s11 comparator trim_dac detect \
		--corner $(CROSSINGS) --out build/records/crossings \
		> build/records/crossings.txt 2>&1 || status=$$?; \
	cat build/records/crossings.txt; \
	$(RECORD) build/records/crossings.txt --title "Crossings" \
		--command "make crossings" --commit "$(COMMIT)" > doc/crossings.rst \
		&& exit $$status

# The crossing with the largest trim DAC LSB is drawn beside the corners,
# because the residual's worst stack scales with the LSB.
# `make mismatch SAMPLES=2 JOBS=2` tries the target on a short draw.
SAMPLES      ?= 40
JOBS         ?=
LSB_CROSSING  = ff_hot_high
SIM_JOBS      = $(if $(JOBS),-j $(JOBS))

mismatch: install cosim layout
	mkdir -p build/records
	status=0; signoff sim signoff/habrad.toml cal trim_dac comparator \
		--samples $(SAMPLES) --seed 2 $(SIM_JOBS) \
		--corner tt,ss_cold,ff_hot --out build/records/mismatch \
		> build/records/mismatch.txt 2>&1 || status=$$?; \
	signoff sim signoff/crossings.toml cal trim_dac \
		--samples $(SAMPLES) --seed 2 $(SIM_JOBS) \
		--corner $(LSB_CROSSING) --out build/records/mismatch_crossing \
		> build/records/mismatch_crossing.txt 2>&1 || status=$$?; \
	cat build/records/mismatch.txt build/records/mismatch_crossing.txt; \
	$(RECORD) build/records/mismatch.txt build/records/mismatch_crossing.txt \
		--title "Mismatch, second draw" \
		--command "make mismatch$(if $(filter-out 40,$(SAMPLES)), SAMPLES=$(SAMPLES))" --commit "$(COMMIT)" \
		--values build/records/mismatch/spec/values.csv \
		--values build/records/mismatch_crossing/spec/values.csv > doc/mismatch.rst \
		&& exit $$status

# A carrier present through calibration: -40 dBm is the most that the
# input may carry until READY, -34 to -26 dBm move the nulled offset of
# unit 0 across about one LSB, and -20 dBm shows the error that a louder
# input leaves.
carrier: install cosim layout
	mkdir -p build/records
	status=0; signoff sim signoff/habrad.toml cal_carrier --corner tt \
		--at carrier_dbm=-40,-34,-32,-30,-28,-26,-20 \
		--out build/records/carrier \
		> build/records/carrier.txt 2>&1 || status=$$?; \
	cat build/records/carrier.txt; \
	$(RECORD) build/records/carrier.txt --title "Carrier during calibration" \
		--command "make carrier" --commit "$(COMMIT)" > doc/carrier.rst \
		&& exit $$status

# The calibrated range across the band, with the margin at each end of it,
# on BAND_JOBS cores. Each run is one corner at one frequency.
BAND_JOBS = 2

band: install cosim layout
	mkdir -p build/records
	status=0; signoff sim signoff/habrad.toml range -j $(BAND_JOBS) \
		--corner tt,ss_cold,ff_hot --at ghz=0.5,1,2.5 \
		--out build/records/band \
		> build/records/band.txt 2>&1 || status=$$?; \
	cat build/records/band.txt; \
	$(RECORD) build/records/band.txt --title "Input range across the band" \
		--command "make band" --commit "$(COMMIT)" > doc/band.rst \
		&& exit $$status

# The cal bench with seeded noise sources at the detector outputs and the
# amplifier input, sized at each corner by the noise bench. NOISE_SAMPLES
# mismatch samples of draw 2 are run at each corner, each with its own
# noise draw, on NOISE_JOBS cores.
NOISE_SAMPLES = 40
NOISE_CORNERS = tt ss_cold ff_hot
NOISE_JOBS    = 2

noise: install cosim layout
	mkdir -p build/records
	rm -f build/records/noise.txt build/records/noise_values.csv
	status=0; for corner in $(NOISE_CORNERS); do \
		signoff sim signoff/habrad.toml noise --corner $$corner \
			--out build/records/noise_bench_$$corner \
			> build/records/noise_bench_$$corner.txt 2>&1 || status=1; \
		cat build/records/noise_bench_$$corner.txt >> build/records/noise.txt; \
		detector=$$(sed -n "s/^noise $$corner: .*detector_source_na=\([^,]*\).*/\1/p" \
			build/records/noise_bench_$$corner.txt); \
		amplifier=$$(sed -n "s/^noise $$corner: .*amplifier_source_na=\([^,]*\).*/\1/p" \
			build/records/noise_bench_$$corner.txt); \
		step=$$(sed -n "s/^noise $$corner: .*source_step_ns=\([^,]*\).*/\1/p" \
			build/records/noise_bench_$$corner.txt); \
		if [ -z "$$detector" ] || [ -z "$$amplifier" ] || [ -z "$$step" ]; then \
			echo "noise: no source sizes at $$corner" >> build/records/noise.txt; \
			status=1; continue; fi; \
		signoff sim signoff/habrad.toml cal --corner $$corner \
			--samples $(NOISE_SAMPLES) --seed 2 -j $(NOISE_JOBS) \
			--at detector_noise_na=$$detector --at amplifier_noise_na=$$amplifier \
			--at noise_step_ns=$$step --out build/records/noise_cal_$$corner \
			> build/records/noise_cal_$$corner.txt 2>&1 || status=1; \
		cat build/records/noise_cal_$$corner.txt >> build/records/noise.txt; \
		values=build/records/noise_cal_$$corner/spec/values.csv; \
		if [ ! -f $$values ]; then status=1; \
		elif [ -f build/records/noise_values.csv ]; then \
			tail -n +2 $$values >> build/records/noise_values.csv; \
		else cp $$values build/records/noise_values.csv; fi; \
	done; \
	cat build/records/noise.txt; \
	$(RECORD) build/records/noise.txt --title "Decision noise in calibration" \
		--command "make noise NOISE_SAMPLES=$(NOISE_SAMPLES) NOISE_CORNERS='$(NOISE_CORNERS)'" \
		--commit "$(COMMIT)" \
		--values build/records/noise_values.csv --distribution zero_error_mv \
		> doc/noise.rst && exit $$status

# Long records on the unit model. Each corner is run at -40, 27 and 105 C,
# and the zero-level draws take their spreads from the runs of
# `make mismatch`, which must be there from the same commit.
records: install cosim layout
	test -d build/records/mismatch/spec/comparator || \
		{ echo "records: run make mismatch first"; exit 1; }
	signoff sim signoff/habrad.toml model_sweeps --corner tt,ss_cold,ff_hot \
		--at temp=-40,27,105 -j 3 --out build/records/model \
		> build/records/model.txt 2>&1 || { cat build/records/model.txt; exit 1; }
	cat build/records/model.txt
	$(PYTHON) -m habrad.model_records build/records/model build/records/mismatch \
		--out doc --commit "$(COMMIT)" > build/records/model_records.rst
	cp build/records/model_records.rst doc/model_records.rst

# Datasheet plots and characteristics from the last `make check`. The run
# folders keep no commit, so the plots name the tree's own, and habrad.plots
# refuses a folder that signoff made from other files.
PLOT_RUN = build/signoff/habrad

plots: install
	$(PYTHON) -m habrad.plots $(PLOT_RUN) doc --commit "$(COMMIT)" \
		--also build/signoff/core --table doc/characteristics.rst
	$(PYTHON) -m habrad.model_records card $(PLOT_RUN) --commit "$(COMMIT)" \
		> build/model_card.rst
	cp build/model_card.rst doc/model_card.rst

# Process minutes of each bench, from the build folder of a make check run
minutes: install
	$(PYTHON) -m habrad.run_minutes build/signoff --commit "$(COMMIT)" \
		> build/run_minutes.rst
	cp build/run_minutes.rst doc/run_minutes.rst

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# Every configuration in signoff/ runs whole. The last line of each is the
# verdict, and only SIGNOFF PASS is signed off. The configurations run side
# by side, because the range bench alone sets the wall time of habrad.toml
# and leaves most cores idle in its last half. The smaller ones take two
# cores each, and each log is printed once its run has ended.
CHECK_CORES = 2

check: test cosim layout
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/check; runs=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); cores=""; \
		[ "$$name" = habrad ] || cores="-j $(CHECK_CORES)"; \
		signoff run $$config $$cores > build/check/$$name.log 2>&1 & \
		runs="$$runs $$!:$$name"; \
	done; status=0; for run in $$runs; do \
		wait $${run%%:*} || status=1; \
		cat build/check/$${run#*:}.log; \
	done; exit $$status

clean:
	rm -rf build
