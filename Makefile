PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer netlists tt test pytest signoff sweeps pwgen-check clean

all: sequencer

# SEQUENCER for d_cosim
sequencer: build/rtl/frotx_seq.vvp

build/rtl/frotx_seq.vvp: rtl/frotx_seq_cosim.sv rtl/frotx_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# GENERATED NETLISTS
netlists:
	cd netlist/gen && $(PYTHON) bias.py > ../frotx_bias.spice && $(PYTHON) pwgen.py > ../frotx_pwgen.spice

# MAIN JOB: one burst at tt, its figures and its spectrum
tt: sequencer
	signoff sim signoff/frotx.toml burst --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_burst.py build/signoff/frotx.sim.burst/spec/burst/tt build/plots/burst_tt.png

# TESTS: measurement code, then sign-off of every configuration
test: pytest signoff

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: sequencer
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LONG RUNS, outside CI
CORNER ?= tt
sweeps:
	signoff sim benches/extra.toml dco_sweep --corner $(CORNER)

pwgen-check:
	signoff sim benches/extra.toml pwgen_check --corner $(CORNER)

clean:
	rm -rf build
