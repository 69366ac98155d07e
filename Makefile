PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sequencer seq-tb flow model layout tt test pytest signoff sweeps pwgen-check crossings step-check idle-table mismatch-ss-hot burst-low-supply clean

all: sequencer model

# SEQUENCER for d_cosim
sequencer: build/rtl/frotx_seq.vvp

build/rtl/frotx_seq.vvp: rtl/frotx_seq_cosim.sv rtl/frotx_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# VERILOG-A MODEL for OpenVAF
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))
model: $(MODELS)

build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# SEQUENCER BENCH AND RESET TEST
seq-tb:
	tb/run.sh

# SEQUENCER FLOW, with its timing and leakage
flow:
	flow/run.sh

# PA CORE LAYOUT
layout: build/layout/frotx_pa_core.gds

build/layout/frotx_pa_core.gds: layout/frotx_pa_core.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout.log 2>&1
	test -s $@

# PA CORE PLOT
.PHONY: layout-png
layout-png: build/layout/frotx_pa_core.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/render_layout.py $< doc/pa_core_layout.png

# PYTHON PACKAGES for the post scripts, plots and tests
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# MAIN JOB: one burst at tt, its figures and its spectrum
tt: deps sequencer layout
	signoff sim signoff/frotx.toml burst --corner tt --out build/signoff/frotx.sim.burst
	PYTHONPATH=. $(PYTHON) scripts/plot_burst.py build/signoff/frotx.sim.burst/spec/burst/tt build/plots/burst_tt.png

# TESTS: measurement code, then sign-off of every configuration
test: pytest signoff

pytest: deps
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: sequencer model layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LONG RUNS, outside CI
CORNER ?= tt
JOBS ?= 4
sweeps: layout
	signoff sim benches/extra.toml dco_sweep --corner $(CORNER)

# The model's capacitor-mismatch sweep and long PRBS burst at each corner, written to doc/
MODEL_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
.PHONY: model-sweeps
model-sweeps: sequencer model layout
	$(eval MODEL_TREE := $(shell git describe --always --dirty))
	-signoff sim benches/extra.toml model_sweeps --corner $(MODEL_CORNERS) --out build/signoff/model_sweeps -j $(JOBS)
	PYTHONPATH=. $(PYTHON) scripts/model_sweeps.py build/signoff/model_sweeps $(MODEL_CORNERS) "commit $(MODEL_TREE)"

# A miss makes signoff sim exit 1; the table that follows lists every point, misses included.
crossings: sequencer layout
	-signoff sim benches/extra.toml pulse release --corner sf,fs --at vdd=1.71,1.89 --at temp=-40,85 \
		--samples 0 --out build/signoff/crossings -j $(JOBS)
	$(PYTHON) scripts/crossings_table.py build/signoff/crossings > doc/crossings.md

# Band rejection under 8 mismatch seeds at ss_hot, and a burst on the fast die at 85 C and 1.71 V.
# They stay outside CI, whose 120 minutes the rest of the sign-off run nearly fills on an 8-core machine.
mismatch-ss-hot: sequencer layout
	-signoff sim signoff/frotx.toml mismatch --corner ss_hot --samples 8 --out build/signoff/mismatch_ss_hot -j $(JOBS)

burst-low-supply: sequencer layout
	-signoff sim signoff/frotx.toml burst --corner ff_hot --at vdd=1.71 --out build/signoff/burst_low_supply -j 1

idle-table: sequencer layout
	signoff sim benches/extra.toml idle --corner ff_hot,tt --out build/signoff/idle -j 2

step-check: layout
	signoff sim benches/extra.toml pulse --corner tt --at max_step=4e-12,2e-12 --out build/signoff/step_check -j 2

pwgen-check: layout
	signoff sim benches/extra.toml pwgen_check --corner $(CORNER)

# DATASHEET CURVES
.PHONY: dco-curves pulse-curve
# Each corner of the full sweep takes about half an hour of one core.
DCO_CORNERS ?= tt,ss_cold,ff_cold
dco-curves: layout
	signoff sim benches/extra.toml dco_sweep --corner $(DCO_CORNERS) --out build/signoff/dco_curves -j 2
	PYTHONPATH=. $(PYTHON) scripts/plot_dco.py build/signoff/dco_curves doc/dco_tuning.png $(DCO_CORNERS)

pulse-curve: layout
	signoff sim signoff/frotx.toml pulse --corner tt --out build/signoff/pulse_curve
	PYTHONPATH=. $(PYTHON) scripts/plot_pulse.py build/signoff/pulse_curve/spec/pulse/tt doc/pulse_tt.png tt

clean:
	rm -rf build
