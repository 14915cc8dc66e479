PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ronresidue.toml

.PHONY: all setup rtl netlists test typical offset64 clean

all: rtl netlists

setup:
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

# RTL
rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

# GENERATED NETLISTS
netlists: | build
	$(PYTHON) tools/gen_mdac.py > build/mdac.spice.new
	cmp -s build/mdac.spice.new circuits/mdac.spice || cp build/mdac.spice.new circuits/mdac.spice

build:
	mkdir -p build

# TESTS
test: setup all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# STAGE AT TYPICAL
typical: setup all
	$(SIGNOFF) sim $(CONFIG) function --corner tt

clean:
	rm -rf build
