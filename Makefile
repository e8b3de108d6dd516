# Cactra build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := tg_sample tg_top caps1 caps2 ota1 ota2 cmfb1 cmfb2 comparator srlatch clockgen dacsel bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic sim check test signoff clean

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

clean:
	rm -rf build
