# ==========================================================================
#  config.mk : ORFS set-up of the routed block
# ==========================================================================
# The Makefile sets SELDA (the project's root) and passes this file as
# DESIGN_CONFIG; nothing is synthesised.

export DESIGN_NAME         = d3l_stage
export DESIGN_NICKNAME     = d3l_stage
export PLATFORM            = sky130hd

export SYNTH_NETLIST_FILES = $(SELDA)/block/d3l_stage.v
export SDC_FILE            = $(SELDA)/block/d3l_stage.sdc

# The library beside the kit's cells
SELDA_CELLS               := d3l12_1 d3l22_1 d3l23_1 d3l34_1 d3l34w22_1 th22_1 th33_1 xnor2_1 \
                             d3lreg_1 d3lreg_r0_1 d3lreg_rd0_1
export ADDITIONAL_LEFS     = $(foreach cell,$(SELDA_CELLS),$(SELDA)/lef/$(cell).lef)
export ADDITIONAL_LIBS     = $(SELDA)/lib/selda_d3l__tt_025C_1v80.lib
export ADDITIONAL_GDS      = $(foreach cell,$(SELDA_CELLS),$(SELDA)/build/gds/$(cell).gds)

# Fixed die and core; the platform's met4 straps (27.14 um pitch) need the width
export DIE_AREA            = 0 0 60 60
export CORE_AREA           = 5.52 5.44 54.28 54.4
export PLACE_DENSITY       = 0.45

# Nothing may change the netlist: no port buffers, no repair after routing,
# and no antenna diodes (the instance check allows taps and fill only). The
# router's antenna check still runs, and make block fails on any violation.
export DONT_BUFFER_PORTS      = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR    = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export REMOVE_ABC_BUFFERS     = 0
