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
LOGIC    := build/logic/fold_logic_cosim.vvp build/logic/offset_harness.vvp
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

TOOLS := xschem ngspice iverilog yosys sta signoff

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

build/logic/offset_harness.vvp: benches/offset_harness.sv rtl/fold_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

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
