PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ronresidue.toml

.PHONY: all setup rtl netlists test typical cu-choice offset64 clean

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
# circuits/mdac.spice is committed; a stale copy stops the build
netlists: | build
	$(PYTHON) tools/gen_mdac.py > build/mdac.spice.new
	@cmp -s build/mdac.spice.new circuits/mdac.spice || { echo "error: circuits/mdac.spice differs from tools/gen_mdac.py; regenerate it"; exit 1; }

build:
	mkdir -p build

# TESTS
test: setup all
	$(PYTHON) -m pytest -q tests
	@echo "pending (signoff/pending), not met or not built yet:"
	@sed 's/^/  /' signoff/pending
	$(SIGNOFF) run $(CONFIG)

# STAGE AT TYPICAL
typical: setup all
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# C_U CHOICE
# small-signal values from the ota_op bench at tt into the transfer-function model
cu-choice: setup | build
	$(SIGNOFF) sim $(CONFIG) ota_op --corner tt --out build/cu_choice
	grep -E '^[a-z0-9_]+ = ' build/cu_choice/spec/ota_op/tt/run.log > build/cu_choice/op.txt
	$(PYTHON) model/ota_tf.py build/cu_choice/op.txt --cs 245.8e-15 --cnext 660e-15

# LONG OFFSET SWEEP
offset64: setup all
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 64 --out build/offset64_tt
	$(SIGNOFF) sim $(CONFIG) offset --corner ss_hot --samples 64 --out build/offset64_ss_hot

clean:
	rm -rf build
