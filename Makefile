# ==========================================================================
#  Makefile : views, extraction, Liberty, tests and sign-off of selda_d3l
# ==========================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON     ?= python3
CHAR       := $(PYTHON) -m char
JOBS       ?= $(shell nproc)

# Library cells built so far (architecture, section 5), and the step-1 test layouts
CELLS      := d3l22_1 th22_1 xnor2_1 d3l34_1 d3l34w22_1 d3l12_1 d3l23_1 th33_1 d3lreg_1 d3lreg_r0_1 d3lreg_rd0_1
PRIMITIVES := $(sort $(basename $(notdir $(filter-out primitives/common.tcl,$(wildcard primitives/*.tcl)))))

# The kit's hd neighbours, characterised beside them, and the corners of both
HDREF      := sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__xnor2_1
CORNERS    := tt_025C_1v80 ss_100C_1v60

SELDA      := selda.tcl $(wildcard selda/*.tcl selda/cells/*.tcl)
CHAR_SRC   := $(wildcard char/*.py) char/library.toml
LIBS       := $(foreach corner,$(CORNERS),build/lib/selda_d3l__$(corner).lib)
HDREF_LIBS := $(foreach corner,$(CORNERS),build/lib/hdref/hdref__$(corner).lib)
SHEETS     := $(foreach cell,$(CELLS),build/datasheet/$(cell).md)

.PHONY: all views gds extract char char-libs datasheets block block-bench signoff test unit pytest lef lib \
        bench-char study and-study met1free pipeline clean

all: views extract char

# --------------------------------------------------------------------------
#  Views: mag, GDS, LEF and Magic's SPICE of every cell and test layout
# --------------------------------------------------------------------------

views: build/views.stamp

gds: views

build/views.stamp: $(SELDA) $(wildcard primitives/*.tcl) scripts/views.tcl
	@mkdir -p build
	SELDA_PRIMITIVES="$(PRIMITIVES)" SELDA_CELLS="$(CELLS)" $(MAGIC) scripts/views.tcl </dev/null >build/views.log 2>&1 \
		|| { tail -n 20 build/views.log; exit 1; }
	@touch $@

# Copy the rebuilt LEF over the committed one, after a layout change
lef: views
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

# --------------------------------------------------------------------------
#  Extraction: the netlists that sign-off simulates and char characterises
# --------------------------------------------------------------------------

extract: build/extract.stamp build/extract-hdref.stamp

build/extract.stamp: build/views.stamp $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract signoff/d3l.toml $(CELLS) >build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	@touch $@

build/extract-hdref.stamp: signoff/hdref.toml
	@mkdir -p build
	signoff extract signoff/hdref.toml $(HDREF) >build/extract-hdref.log 2>&1 || { cat build/extract-hdref.log; exit 1; }
	@touch $@

# --------------------------------------------------------------------------
#  Characterisation: one ngspice process a cell and corner, -j over the cores
# --------------------------------------------------------------------------

char: extract
	$(MAKE) -j$(JOBS) char-libs
	$(MAKE) datasheets

char-libs: $(LIBS) $(HDREF_LIBS)

.SECONDEXPANSION:
.PRECIOUS: build/char/%.lib build/char/hdref/%.lib

# build/char/hdref/CORNER/CELL.lib, a kit cell
build/char/hdref/%.lib: build/extract-hdref.stamp char/hd/$$(notdir $$*).toml $(CHAR_SRC)
	@mkdir -p $(dir $@)
	$(CHAR) cell $(notdir $*) $(patsubst %/,%,$(dir $*)) --config signoff/hdref.toml \
		--run build/char/run/hdref/$* --out $@

# build/char/CORNER/CELL.lib, a library cell
build/char/%.lib: build/extract.stamp cells/$$(notdir $$*)/char.toml cells/$$(notdir $$*)/$$(notdir $$*).v $(CHAR_SRC)
	@mkdir -p $(dir $@)
	$(CHAR) cell $(notdir $*) $(patsubst %/,%,$(dir $*)) --config signoff/d3l.toml \
		--run build/char/run/$* --out $@

build/lib/selda_d3l__%.lib: $$(foreach cell,$$(CELLS),build/char/%/$$(cell).lib)
	$(CHAR) merge --corner $* --name selda_d3l__$* --out $@ $^

build/lib/hdref/hdref__%.lib: $$(foreach cell,$$(HDREF),build/char/hdref/%/$$(cell).lib)
	$(CHAR) merge --config signoff/hdref.toml --corner $* --name hdref__$* --out $@ $^

# Datasheets read the committed Liberty, so that they follow lib/ exactly
datasheets: $(SHEETS)

build/datasheet/%.md: $(wildcard lib/*.lib lib/hdref/*.lib) cells/%/char.toml lef/%.lef $(CHAR_SRC)
	$(CHAR) datasheet $* --out $@

# Copy the rebuilt Liberty over the committed one, after a characterisation
# change; the specify blocks and the datasheets follow it
# (a new cell's datasheet can only follow once lib/ holds it)
lib: extract
	$(MAKE) -j$(JOBS) char-libs
	cp $(LIBS) lib/
	cp $(HDREF_LIBS) lib/hdref/
	$(foreach cell,$(CELLS),$(CHAR) specify $(cell) --write --lib $(foreach corner,$(CORNERS),lib/selda_d3l__$(corner).lib) &&) true
	$(MAKE) datasheets
	$(foreach cell,$(CELLS),cp build/datasheet/$(cell).md cells/$(cell)/datasheet.md &&) true

# Wall and CPU time, peak memory and time per arc sweep of every cell and
# the kit's four, a line for each cell and corner
bench-char: extract
	$(CHAR) bench -j $(JOBS) $(CELLS) $(HDREF)

# Each cell's free share of the six inner hd met1 tracks (README section 3)
met1free:
	@for lef in $(foreach cell,$(CELLS),lef/$(cell).lef); do tclsh scripts/met1_free.tcl $$lef || exit 1; done

# --------------------------------------------------------------------------
#  Studies: printed, not gated
# --------------------------------------------------------------------------

# Supply charge in each window by input order (README section 3): d3l22_1 and
# d3l12_1 at both corners; d3l23_1 at both, and at tt beside the schematics
# that its order study rejected; xnor2_1 at both, beside its own schematic and
# the schematic of the cell it replaced
ORDER_CANDIDATES := $(sort $(wildcard bench/study/d3l23_*.cdl))

study: extract
	$(foreach cell,d3l22_1 d3l12_1,$(foreach corner,$(CORNERS),$(PYTHON) -m digest order --cell $(cell) --corner $(corner) &&)) true
	$(PYTHON) -m digest order --cell d3l23_1 --corner tt_025C_1v80 -j $(JOBS) \
		--netlist build/extracted/d3l23_1.spice $(ORDER_CANDIDATES)
	$(PYTHON) -m digest order --cell d3l23_1 --corner ss_100C_1v60
	$(foreach corner,$(CORNERS),$(PYTHON) -m digest order --cell xnor2_1 --corner $(corner) -j $(JOBS) \
		--netlist build/extracted/xnor2_1.spice cells/xnor2_1/xnor2_1.cdl bench/study/xnor2_old.cdl &&) true

# The dual-rail AND with each d3l34w22 candidate and the drawn d3l34w22_1,
# beside the extracted d3l22_1, xnor2_1 and th33_1, at both corners (README
# section 3); 11 min for the two tables on 8 cores, so not in `test`
AND_CANDIDATES := $(sort $(wildcard bench/study/d3l34w22_*.cdl)) bench/study/drawn_d3l34w22_1.cdl
AND_CELLS      := $(foreach cell,d3l22_1 xnor2_1 th33_1 d3l34w22_1,build/extracted/$(cell).spice)

and-study: extract
	$(foreach corner,$(CORNERS),$(PYTHON) -m digest and-study -j $(JOBS) --corner $(corner) \
		--cells $(AND_CELLS) --candidates $(AND_CANDIDATES) --run build/study/and_study/$(corner) &&) true

# --------------------------------------------------------------------------
#  The routed block: ORFS on block/*.v, nothing synthesised
# --------------------------------------------------------------------------

BLOCK_WORK    := $(CURDIR)/build/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/d3l_stage/base
BLOCK_SOURCES := $(filter-out %_tb.v,$(wildcard block/*.v)) block/config.mk block/d3l_stage.sdc block/check_block.tcl \
                 $(foreach cell,$(CELLS),lef/$(cell).lef) lib/selda_d3l__tt_025C_1v80.lib build/views.stamp
OPENROAD      ?= openroad

block: build/block/6_final.odb

# Old results go first, so that a failed run leaves none to be judged; the
# results are copied only once routing is clean and the instances match.
build/block/6_final.odb build/block/6_final.gds build/block/6_final.v &: $(BLOCK_SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set; it must name ORFS's flow folder" >&2; exit 1; }
	rm -rf build/block
	mkdir -p $(BLOCK_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_WORK) SELDA=$(CURDIR) \
		>build/block/flow.log 2>&1 || { tail -n 30 build/block/flow.log; exit 1; }
	@test -f $(BLOCK_WORK)/reports/sky130hd/d3l_stage/base/5_route_drc.rpt \
		|| { echo "block: no detailed-routing report" >&2; exit 1; }
	@test ! -s $(BLOCK_WORK)/reports/sky130hd/d3l_stage/base/5_route_drc.rpt \
		|| { echo "block: detailed routing left violations" >&2; exit 1; }
	@grep -q "ANT-0002\] Found 0 net violations" $(BLOCK_WORK)/logs/sky130hd/d3l_stage/base/5_2_route.log \
		&& grep -q "ANT-0001\] Found 0 pin violations" $(BLOCK_WORK)/logs/sky130hd/d3l_stage/base/5_2_route.log \
		|| { echo "block: the router's antenna check found violations or did not run" >&2; exit 1; }
	BLOCK_DB=$(BLOCK_RESULTS)/6_final.odb BLOCK_VERILOG=block/d3l_stage.v \
		$(OPENROAD) -exit -no_init -no_splash block/check_block.tcl
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v build/block/

# The four-phase testbench on the routed netlist, with the models' specify
# delays and then with each output pair's gates slowed in turn (block/slow/),
# which done must wait for
MODELS     := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
SLOW_PAIRS := and0 and1 or0 or1 vote xor0 xor1 carry

# The three-stage register pipeline on the cells' models, KI from the bench
PIPELINE_MODELS := $(foreach cell,d3lreg_1 d3lreg_r0_1 d3lreg_rd0_1 th22_1,cells/$(cell)/$(cell).v)

pipeline: bench/pipeline_tb.v $(PIPELINE_MODELS)
	@mkdir -p build/pipeline
	iverilog -g2012 -gspecify -o build/pipeline/pipeline_tb.vvp bench/pipeline_tb.v $(PIPELINE_MODELS)
	$(foreach skew,none data ki,vvp -n build/pipeline/pipeline_tb.vvp +skew=$(skew) &&) true

block-bench: build/block/6_final.v block/d3l_stage_tb.v $(MODELS) $(foreach pair,$(SLOW_PAIRS),block/slow/$(pair).sdf)
	iverilog -g2012 -gspecify -o build/block/d3l_stage_tb.vvp block/d3l_stage_tb.v build/block/6_final.v $(MODELS)
	vvp -n build/block/d3l_stage_tb.vvp
	$(foreach pair,$(SLOW_PAIRS),vvp -n build/block/d3l_stage_tb.vvp +sdf=block/slow/$(pair).sdf &&) true

# --------------------------------------------------------------------------
#  Tests and sign-off
# --------------------------------------------------------------------------

# Magic exits 0 on a script it cannot read, so the file is checked first
unit: build/views.stamp
	@test -f tests/run.tcl || { echo "unit: no tests/run.tcl" >&2; exit 1; }
	$(MAGIC) tests/run.tcl </dev/null

# A worker a test file, so that each file's module fixtures (whole bench runs)
# are computed once
pytest: extract
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests

signoff: views extract char block
	signoff run signoff/primitives.toml
	signoff run signoff/hdref.toml
	signoff run signoff/d3l.toml

# The order studies (make study) are printed, not gated, and take about 8
# minutes on one core, so they stay out of test as the AND study does
test: views extract char block block-bench
	$(MAKE) unit
	$(MAKE) pytest
	$(MAKE) met1free
	$(MAKE) signoff

clean:
	rm -rf build
