SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PDK      ?= sky130A
MAGIC    ?= magic
XSCHEM   ?= xschem
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
export PDK_ROOT FLOW_HOME

CELLS    := ug_latp_1
PKG      := $(wildcard tcl/ugard/*.tcl) tcl/build_cell.tcl
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS      := $(CELLS:%=build/gds/%.gds)
LEFS     := $(CELLS:%=build/lef/%.lef) build/lef/ugard_dbl.lef

SWEEP_SRC := tests/cases/pcell_sweep.tcl $(wildcard tcl/ugard/*.tcl)

CORNERS   := tt_025C_1v80 ss_125C_1v60
CHAR_SRC  := $(wildcard char/*.tcl) tcl/ugard/corners.tcl tcl/ugard/template.tcl signoff/corners-ci.toml
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS      := $(CORNERS:%=build/lib/ugard__%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
JOBS      ?= $(shell nproc)

# Yosys's abc can hang where TERM is unset and TMPDIR is long, as it may be in CI.
BLOCK_FLOW = TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath blocks/cgreg/config.mk) NUM_CORES=$(JOBS)
BLOCK_ODB  = build/blocks/cgreg/results/sky130hd/cgreg/base

.PHONY: all views pcells char extract bench-char block block-rails test tests signoff signoff-pcells fingers update-views clean
.DELETE_ON_ERROR:

all: views pcells char

views: $(NETLISTS) $(GDS) $(LEFS)

# LVS reference: xschem's LVS netlist of each schematic. xschem writes into $HOME/.xschem,
# so each run has a HOME of its own under build/. Magic runs with an empty HOME of its own
# too: it stops at start-up without one, and reads a ~/.magicrc where there is one.
define cell_rules
build/netlist/$(1).spice: cells/$(1)/$(1).sch cells/$(1)/$(1).sym
	@mkdir -p build/netlist build/xschem_home/$(1)/.xschem
	rm -f $$@
	HOME=$$(abspath build/xschem_home/$(1)) $(XSCHEM) -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set undo_type memory' \
	  -o build/netlist -N $(1).spice cells/$(1)/$(1).sch > build/netlist/$(1).xschem.out 2>&1 \
	  || { cat build/netlist/$(1).xschem.out; rm -f $$@; exit 1; }
	@grep -q '^\.subckt $(1) ' $$@ || { echo "ERROR: $$@ holds no .subckt $(1)" >&2; rm -f $$@; exit 1; }

build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).tcl $(PKG)
	@mkdir -p build/gds build/lef build/log build/magic_home
	rm -f build/gds/$(1).gds build/lef/$(1).lef
	HOME=$$(abspath build/magic_home) UGARD_CELL=$(1) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tcl/build_cell.tcl \
	  > build/log/$(1).magic.log 2>&1 || { grep -h "build_cell" build/log/$(1).magic.log >&2; \
	  rm -f build/gds/$(1).gds build/lef/$(1).lef; exit 1; }
	@test -s build/gds/$(1).gds -a -s build/lef/$(1).lef || { echo "ERROR: no GDS or LEF for $(1)" >&2; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

# ---- PRIMITIVE SWEEP ----
# Every sweep cell is drawn in one Magic run; the reference netlists come from the same
# list, written from the requested parameters.
pcells: build/pcells/gds.stamp build/pcells/netlist.stamp

build/pcells/gds.stamp: $(SWEEP_SRC) tcl/build_sweep.tcl
	@mkdir -p build/pcells/gds build/log build/magic_home
	rm -f build/pcells/gds/*.gds $@
	HOME=$(abspath build/magic_home) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tcl/build_sweep.tcl \
	  > build/log/sweep.magic.log 2>&1 || { grep -h "build_sweep" build/log/sweep.magic.log >&2; exit 1; }
	touch $@

build/pcells/netlist.stamp: $(SWEEP_SRC) tcl/write_sweep_netlists.tcl
	rm -f build/pcells/netlist/*.spice $@
	tclsh tcl/write_sweep_netlists.tcl build/pcells/netlist
	touch $@

build/lef/ugard_dbl.lef: tcl/write_site_lef.tcl $(PKG)
	@mkdir -p build/lef
	tclsh tcl/write_site_lef.tcl $@

# ---- CHARACTERISATION ----
# The netlist that signoff simulates again: Magic's extraction with wire resistance.
extract: $(EXTRACTED)

define extract_rule
build/extracted/$(1).spice: build/gds/$(1).gds build/netlist/$(1).spice
	@mkdir -p build/log
	signoff extract signoff/ugard.toml $(1) > build/log/$(1).extract.log 2>&1 || { cat build/log/$(1).extract.log; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call extract_rule,$(c))))

# One ngspice session per cell and corner; make runs them side by side.
define char_rule
build/char/$(2)/$(1).dict: build/extracted/$(1).spice build/lef/$(1).lef $(CHAR_SRC)
	@mkdir -p build/char/$(2)
	tclsh char/main.tcl $(1) $(2)
endef
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call char_rule,$(c),$(k)))))

build/lib/ugard__%.lib: $(foreach c,$(CELLS),build/char/%/$(c).dict) $(CHAR_SRC)
	@mkdir -p build/lib
	tclsh char/write_lib.tcl $* $@ $(foreach c,$(CELLS),build/char/$*/$(c).dict)

build/verilog/%.v: build/lib/ugard__tt_025C_1v80.lib $(CHAR_SRC)
	@mkdir -p build/verilog
	tclsh char/write_verilog.tcl $* build/lib/ugard__tt_025C_1v80.lib $@

char: $(LIBS) $(VERILOG)

# CPU seconds of each cell and corner, one after another so that each stage is alone
bench-char: $(EXTRACTED) $(CELLS:%=build/lef/%.lef)
	@for c in $(CELLS); do for k in $(CORNERS); do \
	  mkdir -p build/char/$$k; tools/stage char-$$c-$$k tclsh char/main.tcl $$c $$k || exit 1; \
	done; done

# ---- BLOCK ----
# cgreg through OpenROAD-flow-scripts, from scratch. The rail test runs on the floorplan,
# where a wrong PDN shows in seconds, and again on the routed block, where every cell is
# placed.
RAILS = openroad -no_init -exit blocks/rails_of_odb.tcl

block: views
	@mkdir -p build/log
	rm -rf build/blocks/cgreg
	$(BLOCK_FLOW) WORK_HOME=$(abspath build/blocks/cgreg) floorplan > build/log/cgreg.flow.log 2>&1 \
	  || { tail -40 build/log/cgreg.flow.log; exit 1; }
	RAILS_ODB=$(BLOCK_ODB)/2_floorplan.odb $(RAILS)
	$(BLOCK_FLOW) WORK_HOME=$(abspath build/blocks/cgreg) finish >> build/log/cgreg.flow.log 2>&1 \
	  || { tail -40 build/log/cgreg.flow.log; exit 1; }
	RAILS_ODB=$(BLOCK_ODB)/6_final.odb $(RAILS)
	set -o pipefail; python3 tools/routability --netlist $(BLOCK_ODB)/6_final.v \
	  --route-log build/blocks/cgreg/logs/sky130hd/cgreg/base/5_2_route.log --cell ug_latp_1 \
	  --lef lef/ug_latp_1.lef --lef $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  --macro sky130_fd_sc_hd__dlxtp_1 --macro sky130_fd_sc_hd__dlclkp_1 | tee build/blocks/cgreg/routability.txt

# the floorplan alone and its rail test, in a folder of its own
block-rails: views
	@mkdir -p build/log
	rm -rf build/blocks/cgreg-rails
	$(BLOCK_FLOW) WORK_HOME=$(abspath build/blocks/cgreg-rails) floorplan > build/log/cgreg-rails.flow.log 2>&1 \
	  || { tail -40 build/log/cgreg-rails.flow.log; exit 1; }
	RAILS_ODB=build/blocks/cgreg-rails/results/sky130hd/cgreg/base/2_floorplan.odb $(RAILS)

tests:
	tools/stage tcltest tclsh tests/all.tcl

signoff: views char
	tools/stage signoff signoff run signoff/ugard.toml

signoff-pcells: pcells
	tools/stage pcells signoff run signoff/pcells.toml

# the extracted W, L and finger count of every sweep case against the request
fingers: pcells
	tools/stage extract signoff extract signoff/pcells.toml
	tools/stage fingers tools/check_pcells build/extracted

# The tests read the extracted netlists of the sweep and the cells, so those come first.
test:
	@rm -f build/stages.txt
	tools/stage views $(MAKE) views
	tools/stage sweep $(MAKE) pcells
	$(MAKE) fingers
	tools/stage char $(MAKE) -j$(JOBS) char
	$(MAKE) tests
	tools/stage area tools/check_area $(CELLS)
	tools/stage block $(MAKE) block
	$(MAKE) signoff
	$(MAKE) signoff-pcells
	@echo "--- stages"; cat build/stages.txt

update-views: views char
	cp build/lef/*.lef lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

clean:
	rm -rf build
