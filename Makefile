# muxsampler build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl benches check-benches logic-test test main signoff ci cost clean convergence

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

test: rtl layout
	$(PYTHON) -m pytest -q tests

# Sweep the model's calibration over the raw offset in tenths of a search step
.PHONY: offset-sweep
offset-sweep: rtl
	mkdir -p build/model
	@status=0; $(PYTHON) tools/model_bench.py logic --tenths --dir build/model/sweep >build/model/sweep.log 2>&1 || status=$$?; \
	  grep -v '^FAIL' build/model/sweep.log; grep -c '^FAIL' build/model/sweep.log || true; exit $$status

# Main job: the whole channel at the typical corner, with the drawn blocks it simulates
main: rtl layout extracted
	signoff sim signoff/muxsampler.toml function --corner tt

# Every check of every configuration, as CI runs it
signoff: rtl layout extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	times > build/signoff.times; \
	awk 'NR == 2 { split($$1, user, "m"); split($$2, kernel, "m"); \
	  printf "== signoff CPU time %.0f s\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' build/signoff.times; \
	echo "== time of each bench, its runs' first to last write"; \
	$(PYTHON) tools/bench_cpu.py $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

ci: check-benches test rules signoff

# Draw the layouts in Magic from the kit's device generators
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := sampcap bootswitch amp comparator

.PHONY: layout
layout: $(LAYOUTS:%=build/gds/%.gds)

# Magic returns 0 after a script error, so a GDS that was not written is the failure.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "layout: magic wrote no $@"; exit 1; }

# Place and route the control logic
.PHONY: flow
flow:
	flow/run.sh build/flow

# Block benches at their corners, outside CI
.PHONY: blocks
blocks:
	$(PYTHON) tools/run_blocks.py

# Extract the drawn blocks with fingers and merge them for the channel benches
MERGED := amp bootswitch comparator

.PHONY: extracted
extracted: $(MERGED:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Extract the amplifier with wire resistance and simulate it on three netlists, outside CI
.PHONY: rc-check
rc-check: layout extracted
	$(PYTHON) tools/rc_check.py

# Pictures of the drawn blocks for the datasheet
# The amplifier is drawn 1200 pixels wide, because at 800 its device rows run together.
PICTURE_WIDTH = 800
PICTURE_WIDTH_amp = 1200

.PHONY: pictures
pictures: layout
	$(foreach cell,$(LAYOUTS),$${PYTHON_EXE:-/opt/eda/bin/python3} tools/layout_png.py build/gds/$(cell).gds doc/layout_$(cell).png $(or $(PICTURE_WIDTH_$(cell)),$(PICTURE_WIDTH)) &&) true

# Check LU.b and wide-metal spacing on the drawn blocks
.PHONY: rules
rules:
	@gds="$(wildcard build/gds/*.gds)"; \
	if [ -z "$$gds" ]; then echo "rules: no GDS in build/gds, run make layout first" >&2; exit 1; fi; \
	$${PYTHON_EXE:-/opt/eda/bin/python3} tools/layout_rules.py $$gds

# Solver tolerance study of the sfdr and calibration benches, outside CI
convergence: rtl layout
	$(PYTHON) tools/convergence.py run

# CPU cost of one full-circuit clock cycle, from a 4-cycle run
cost: rtl
	$(PYTHON) tools/cycle_cost.py tt ss_cold

clean:
	rm -rf build
