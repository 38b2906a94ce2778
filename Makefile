# muxsampler build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl benches check-benches logic-test test main signoff ci cost clean

all: rtl benches

# Build the calibration logic for d_cosim
rtl: build/rtl/control_cosim.vvp

build/rtl/control_cosim.vvp: rtl/control.sv rtl/control_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/control_tb.vvp: rtl/control.sv rtl/tb/control_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Write the benches
benches:
	$(PYTHON) tools/gen_benches.py

check-benches:
	$(PYTHON) tools/gen_benches.py --check

# Run the control testbench alone
logic-test: build/rtl/control_tb.vvp
	vvp -n $<

test: rtl
	$(PYTHON) -m pytest -q tests

# Main job: the whole channel at the typical corner
main: rtl
	signoff sim signoff/muxsampler.toml function --corner tt

# Every check of every configuration, as CI runs it
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

ci: check-benches test signoff

# Block benches at their corners, outside CI
.PHONY: blocks
blocks:
	$(PYTHON) tools/run_blocks.py

# CPU cost of one full-circuit clock cycle, from a 4-cycle run
cost: rtl
	$(PYTHON) tools/cycle_cost.py tt ss_cold

clean:
	rm -rf build
