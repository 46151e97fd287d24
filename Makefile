# ---------------------------------------------------------------------------
# Makefile                 feldspar_fold views, benches and tests
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

CELLS    := ladder preamp fold_core comparator coarse_comparator bias clock_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC    := build/logic/fold_logic_cosim.vvp build/logic/offset_harness.so
POWER    := build/logic/power.txt

.PHONY: all setup views netlists logic test pytest signoff clean

# ---------------------------------------------------------------------------
# Main job: every view, then the converter's sine at typical
# ---------------------------------------------------------------------------

all: setup views
	signoff sim signoff/feldspar_fold.toml sine --corner tt

views: netlists logic $(POWER)

netlists: $(NETLISTS)

logic: $(LOGIC)

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

TOOLS := xschem ngspice iverilog verilator yosys sta signoff

setup: build/.setup

build/.setup: requirements.txt
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D) $(HOME)/.xschem
	@touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

# Runs started together need the in-memory undo buffer, or some exit with no
# netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

build/logic/fold_logic_cosim.vvp: rtl/fold_logic_cosim.sv rtl/fold_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The offset bench restarts its transient for each bisection step, which an
# Icarus instance can't do, so its harness is built with Verilator through
# ngspice's vlnggen; vlnggen names the library after the first .v source.
build/logic/offset_harness.so: benches/offset_harness.sv rtl/fold_logic.sv
	@mkdir -p $(@D)/offset_harness
	cp benches/offset_harness.sv $(@D)/offset_harness/offset_harness.v
	cp rtl/fold_logic.sv $(@D)/offset_harness/fold_logic.sv
	cd $(@D)/offset_harness && ngspice -- vlnggen -Wno-fatal offset_harness.v fold_logic.sv > vlnggen.log 2>&1
	@test -f $(@D)/offset_harness/offset_harness.so || { echo "vlnggen made no library, see $(@D)/offset_harness/vlnggen.log"; exit 1; }
	cp $(@D)/offset_harness/offset_harness.so $@

$(POWER): rtl/fold_logic.sv flow/logic_power.sh flow/logic_power.tcl
	sh flow/logic_power.sh build/logic

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: clean setup views pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
