# Rasvel build, tests and sign-off

PYTHON ?= python3
VENV := .venv
ACTIVATE := . $(VENV)/bin/activate &&
OSDI := $(patsubst va/%.va,build/osdi/%.osdi,$(wildcard va/*.va))
RTL := $(wildcard rtl/*.sv)
COSIM := model/presets.sv model/record.sv

CORNER ?= tt

.PHONY: all setup build test signoff check lock flow crossed throughput tdc-accuracy tdc-cost loop-cost tdc-spectrum clean

all: build

# SET-UP
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/done

# VERILOG-A MODELS
build/osdi/%.osdi: va/%.va
	mkdir -p build/osdi
	openvaf $< -o $@

# CO-SIMULATION IMAGES
build/loop_cosim.vvp: $(RTL) $(COSIM) model/tdc_model.sv model/loop_cosim.sv
	mkdir -p build
	iverilog -g2012 -s loop_cosim -o $@ $^

build/settle_cosim.vvp: $(RTL) $(COSIM) model/settle_cosim.sv
	mkdir -p build
	iverilog -g2012 -s settle_cosim -o $@ $^

build/model_cosim.vvp: $(RTL) model/plant_tdc.sv model/model_cosim.sv
	mkdir -p build
	iverilog -g2012 -s model_cosim -o $@ $^

build: setup $(OSDI) build/loop_cosim.vvp build/settle_cosim.vvp build/model_cosim.vvp

# TESTS AND SIGN-OFF
test: build
	$(ACTIVATE) $(PYTHON) -m pytest -q tests

# Every bench starts at once and its simulations wait for slots of the one simulator pool
# (rasvel/slots.py), as many as the cores, so the pool and not signoff sets how many run.
signoff: build
	$(ACTIVATE) signoff run -j 64 signoff/rasvel.toml

check: test signoff

# TYPICAL-CORNER LOCK
lock: build
	$(ACTIVATE) signoff sim signoff/rasvel.toml loop --corner tt --out build/lock
	$(ACTIVATE) $(PYTHON) benches/plot_lock.py build/lock doc/img/lock_tt.png

# LOGIC THROUGH THE OPENROAD FLOW
# Outside CI: the detailed routing alone takes over an hour on two cores.
flow: setup
	$(ACTIVATE) $(PYTHON) benches/flow.py

# CROSSED CORNERS
# Outside CI: the short block benches at the crossings of the supply, temperature and passive ranges.
# Every run goes on to the next when a bench fails, because benches/crossed.py judges each figure.
CROSSED_RUNS := \
	'slow_cold dcc --corner ss --at temp=-40' \
	'fast_hot_low dcc --corner ff --at vdd=0.665 --at temp=125' \
	'fast_passives_high dcc --corner ff --at rscale=1.2 --at cscale=1.2' \
	'slow_passives_low dcc --corner ss --at rscale=0.8 --at cscale=0.8' \
	'slow_cold dco --corner ss --at temp=-40' \
	'fast_hot_low dco --corner ff --at vdd=0.665 --at temp=125' \
	'fast_passives_high dco --corner ff --at rscale=1.2 --at cscale=1.2' \
	'slow_passives_low dco --corner ss --at rscale=0.8 --at cscale=0.8' \
	'slow_cold divider --corner ss --at temp=-40' \
	'fast_hot_low divider --corner ff --at vdd=0.665 --at temp=125' \
	'fast_passives_high divider --corner ff --at rscale=1.2 --at cscale=1.2' \
	'slow_passives_low divider --corner ss --at rscale=0.8 --at cscale=0.8'

crossed: build
	mkdir -p build/crossed
	printf '%s\n' $(CROSSED_RUNS) | xargs -P 2 -L 1 sh -c '$(ACTIVATE) crossing=$$0 bench=$$1 && shift && \
		signoff sim signoff/rasvel.toml $$bench "$$@" --out build/crossed/$$crossing/$$bench \
		> build/crossed/$$crossing-$$bench.txt 2>&1 || echo "$$crossing $$bench: signoff sim failed"'
	$(ACTIVATE) $(PYTHON) benches/crossed.py build/crossed doc/crossed-corners.md

# STUDIES
# Outside CI: benchmarks and accuracy checks whose results are recorded in the README and doc/.
# benches/studies.toml names their benches. throughput runs 1 to 16 copies at once outside the
# simulator slots, so it needs an otherwise idle machine.
throughput: build
	$(ACTIVATE) signoff sim benches/studies.toml throughput --corner tt --out build/studies/throughput

tdc-accuracy: build
	for corner in tt ss ff; do \
		$(ACTIVATE) signoff sim benches/studies.toml tdc_accuracy --corner $$corner --out build/studies/tdc_accuracy/$$corner \
			|| exit 1; \
	done

tdc-cost: build
	for corner in tt ff; do \
		$(ACTIVATE) signoff sim benches/studies.toml tdc_cost --corner $$corner --out build/studies/tdc_cost/$$corner \
			|| exit 1; \
	done

loop-cost: build
	$(ACTIVATE) signoff sim benches/studies.toml loop_cost --corner tt --out build/studies/loop_cost

# The tdc bench's spectrum records, CORNER=tt by default
tdc-spectrum: build
	$(ACTIVATE) signoff sim benches/studies.toml tdc_spectrum --corner $(CORNER) --out build/studies/tdc_spectrum/$(CORNER)

clean:
	rm -rf build
