# ---------------------------------------------------------------------------
# Makefile                 feldspar_fold views, benches and tests
# ---------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow

# Magic's and xschem's start-up files find the kit through the environment
export PDK_ROOT FLOW_HOME

PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

CELLS    := ladder preamp fold_core comparator coarse_comparator bias clock_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC    := build/logic/fold_logic_cosim.so build/logic/offset_harness.so \
            build/logic/trim_sweep_harness.so
LAYOUTS  := build/layout/fold_core.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
POWER    := build/flow/figures.txt
ACTIVITY := build/logic/activity.vcd

.PHONY: all setup views netlists logic layout symbols test pytest signoff plots clean sndr-table powerup crossed flow model-sines

# ---------------------------------------------------------------------------
# Main job: every view, then the converter's sine at typical
# ---------------------------------------------------------------------------

# A row listed in signoff/pending is printed as missed with its reason; a
# crash, a missing figure or a miss not listed fails.
all: setup views
	$(PYTHON) benches/main_job.py signoff/feldspar_fold.toml sine --corner tt \
	  --out build/sine --figures sndr_db power_mw sndr_gap_db

views: netlists logic layout $(POWER)

netlists: $(NETLISTS)

logic: $(LOGIC)

layout: $(LAYOUTS)

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

TOOLS := xschem ngspice iverilog verilator yosys openroad magic signoff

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

# Icarus hangs in d_cosim with more than 64 output bits, and the offset bench
# restarts its transient, which an Icarus instance can't do. The co-simulated
# views are built with Verilator through ngspice's vlnggen, which names the
# library after the first .v source. The trim sweep's harness holds no
# fold_logic, which Verilator would take as a second top module.
fold_logic_cosim_SOURCE   := rtl/fold_logic_cosim.sv
offset_harness_SOURCE     := benches/offset_harness.sv
trim_sweep_harness_SOURCE := benches/trim_sweep_harness.sv

fold_logic_cosim_LOGIC    := rtl/fold_logic.sv
offset_harness_LOGIC      := rtl/fold_logic.sv
trim_sweep_harness_LOGIC  :=

.SECONDEXPANSION:
build/logic/%.so: $$($$*_SOURCE) $$($$*_LOGIC)
	@mkdir -p $(@D)/$*
	cp $< $(@D)/$*/$*.v
	$(if $($*_LOGIC),cp $($*_LOGIC) $(@D)/$*/)
	cd $(@D)/$* && rm -rf $*_obj_dir && ngspice -- vlnggen $*.v $(notdir $($*_LOGIC)) > vlnggen.log 2>&1
	@test -f $(@D)/$*/$*.so || { echo "vlnggen made no library, see $(@D)/$*/vlnggen.log"; exit 1; }
	cp $(@D)/$*/$*.so $@

# Magic waits at its prompt after a script error, so stdin is closed and
# the GDS is checked.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -f $@ || { echo "no layout written, see $(@D)/$*.log"; exit 1; }

# The logic bench's sine record after calibration sets the activity of the
# routed fold_logic, whose power the converter benches add to power_mw.
$(ACTIVITY): rtl/fold_logic.sv model/fold_model.sv benches/logic_bench.sv benches/logic_run.py
	@mkdir -p $(@D)
	$(PYTHON) benches/logic_run.py --vcd $@

$(POWER): $(ACTIVITY) rtl/fold_logic.sv flow/run_flow.sh flow/config.mk flow/fold_logic.sdc flow/fold_logic_report.tcl
	sh flow/run_flow.sh $(ACTIVITY) logic_bench.logic_core

flow: $(POWER)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: clean setup views pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run even after one fails, so one run gives every
# verdict, and the target fails at the end.
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pending: rows not met and parts not built yet"; \
	grep -v '^#' signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Runs outside CI, recorded in README
# ---------------------------------------------------------------------------

JOBS ?= 4

# converter sine and the front end's sine at each process and supply, -40,
# 27 and 85 C
sndr-table: views
	signoff sim corners/converter.toml sine frontend_sine --at temp=-40,27,85 -j $(JOBS) \
	  --out build/sndr_table > build/sndr_table.txt; status=$$?; cat build/sndr_table.txt; exit $$status
	$(PYTHON) doc/sndr_table.py build/sndr_table.txt doc/data/sndr_table.csv \
	  --label "make sndr-table on commit $$(git rev-parse --short HEAD)"

# the model on the sine bench's input at the slow and fast corners
model-sines: views
	signoff sim corners/converter.toml model_sine --corner ss_cold,ff_hot -j 2 --out build/model_sines

# Every power-up and crossed-corner run is started even when an earlier one
# failed, so one command gives every figure, and the target fails at the end
# if any run did.
CORNER_JOBS ?= 2

powerup: views
	$(PYTHON) corners/corner_runs.py corners/converter.toml corners/powerup.runs build/powerup -j $(CORNER_JOBS)

crossed: views
	$(PYTHON) corners/corner_runs.py corners/crossed.toml corners/crossed.runs build/crossed -j $(CORNER_JOBS)

# xschem symbols of the leaf cells and the macro, from their port lists
symbols: netlists
	$(PYTHON) xschem/symbols.py

# datasheet curves from the last sign-off run, and the drawn core
plots: doc/img/fold_core_layout.png
	$(PYTHON) doc/plots.py

doc/img/fold_core_layout.png: build/layout/fold_core.gds doc/layout_png.py
	$(PYTHON) doc/layout_png.py $< $@

clean:
	rm -rf build
