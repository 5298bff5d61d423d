# ==========================================================================
#  Makefile : views, extraction, tests and sign-off of selda_d3l
# ==========================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)

# Library cells built so far (architecture, section 5), and the step-1 test layouts
CELLS      := d3l22_1
PRIMITIVES := $(sort $(basename $(notdir $(filter-out primitives/common.tcl,$(wildcard primitives/*.tcl)))))

SELDA      := selda.tcl $(wildcard selda/*.tcl selda/cells/*.tcl)

.PHONY: all views gds extract char block signoff test unit lef clean

all: views extract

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
#  Extraction: the netlist that sign-off simulates and char/ characterises
# --------------------------------------------------------------------------

extract: build/extract.stamp

build/extract.stamp: build/views.stamp $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract signoff/d3l.toml $(CELLS) >build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	@touch $@

# --------------------------------------------------------------------------
#  Not built yet: characterisation and the routed block
# --------------------------------------------------------------------------

char block:
	@echo "make $@: not built yet; signoff/pending lists what it leaves open" >&2
	@exit 1

# --------------------------------------------------------------------------
#  Tests and sign-off
# --------------------------------------------------------------------------

# Magic exits 0 on a script it cannot read, so the file is checked first
unit: build/views.stamp
	@test -f tests/run.tcl || { echo "unit: no tests/run.tcl" >&2; exit 1; }
	$(MAGIC) tests/run.tcl </dev/null

signoff: views extract
	signoff run signoff/primitives.toml
	signoff run signoff/d3l.toml

test: views extract
	$(MAKE) unit
	$(MAKE) signoff

clean:
	rm -rf build
