# iris_block: every iris_entropy row cell in a small placed-and-routed block.
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/flow/iris_block/config.mk
# (iris_entropy.rowcells.flow_block sets WORK_HOME/FLOW dirs under build/flow)
IRIS_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
IRIS_CELLS := irb_puf_sw_1 irb_vn_1 irb_samp_dff_1 irb_samp_dff_2 irb_glitch_1 irb_tmon_1 irb_shield_1

export DESIGN_NAME = iris_block
export DESIGN_NICKNAME = iris_block
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(IRIS_REPO)/flow/iris_block/iris_block.v
export SDC_FILE      = $(IRIS_REPO)/flow/iris_block/constraint.sdc

export ADDITIONAL_LEFS += $(foreach c,$(IRIS_CELLS),$(IRIS_REPO)/cells/$(c)/$(c).lef)
# corners and their Liberty: spec/library.toml [[sta_corner]] (typ at the kit's 25 C)
export ADDITIONAL_TYP_LIBS += $(IRIS_REPO)/lib/iris_entropy_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(IRIS_REPO)/lib/iris_entropy_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(IRIS_REPO)/lib/iris_entropy_fast_1p32V_m40C.lib
# the row cells' GDS is generated (never committed): build/rowcells/<cell>/<cell>.gds
export ADDITIONAL_GDS += $(foreach c,$(IRIS_CELLS),$(IRIS_REPO)/build/rowcells/$(c)/$(c).gds)
export DONT_USE_CELLS += $(IRIS_CELLS)

# fill cells only (the kit decaps break Metal1.b next to our cells)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export DIE_AREA  = 0 0 140.16 140.49
export CORE_AREA = 20.16 20.41 120.00 120.49
# 0.60 once left u_puf/A0 (irb_puf_sw_1, R0 at (63.84, 60.48)) without a pin access point
# (DRT-0073): the LEF wrote the pin's own Metal2 as OBS; tests/test_row_pin_access.py now checks
# every row cell's pin access in every orientation and track phase
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
