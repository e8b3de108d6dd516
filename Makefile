# Cactra build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := tg_sample tg_top caps1 caps2 ota1 ota2 cmfb1 cmfb2 comparator srlatch clockgen dacsel bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic sim check test signoff crossings clean

all: netlists logic

netlists: $(NETLISTS)

logic: build/tester.vvp

# Netlist a leaf cell
# Each run keeps undo in memory, because xschem runs started together can
# otherwise exit with no netlist.
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# Compile the tester for d_cosim
build/tester.vvp: rtl/tester.sv | build
	iverilog -g2012 -o $@ $<

build:
	mkdir -p build

# Run the +0.3 V modulator at tt
sim: all
	signoff sim signoff/cactra.toml dc --corner tt

# Run unit tests and every sign-off configuration
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

check: all test signoff

# Run each block's shortest bench once at each crossing, outside CI
CROSSINGS := x_ss_cold x_ff_hot_low x_ss_hot_lowrc x_ff_cold_highrc
CROSSING_BENCHES := startup offset ota1_loop ota2_loop dc

crossings: $(CROSSINGS:%=build/crossings/%.log)

# A bench that crashes or misses a row is written to the log, and the other
# benches of that corner still run.
build/crossings/%.log: all | build
	@mkdir -p build/crossings
	@: > $@
	@for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $*"; \
		signoff sim crossings/cactra.toml $$bench --corner $* --samples 0 -D corner=$* >> $@ 2>&1 \
			|| echo "crossings: $$bench at $* exited with status $$?" >> $@; \
	done

clean:
	rm -rf build
