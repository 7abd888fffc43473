# Rasvel build, tests and sign-off

PYTHON ?= python3
VENV := .venv
ACTIVATE := . $(VENV)/bin/activate &&
OSDI := $(patsubst va/%.va,build/osdi/%.osdi,$(wildcard va/*.va))
RTL := $(wildcard rtl/*.sv)
COSIM := model/presets.sv model/record.sv

CORNER ?= tt

.PHONY: all setup build test signoff check lock clean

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

build: setup $(OSDI) build/loop_cosim.vvp build/settle_cosim.vvp

# TESTS AND SIGN-OFF
test: build
	$(ACTIVATE) $(PYTHON) -m pytest -q tests

signoff: build
	$(ACTIVATE) signoff run signoff/rasvel.toml

check: test signoff

# TYPICAL-CORNER LOCK
lock: build
	$(ACTIVATE) signoff sim signoff/rasvel.toml loop --corner tt --out build/lock
	$(ACTIVATE) $(PYTHON) benches/plot_lock.py build/lock doc/img/lock_tt.png

clean:
	rm -rf build
