# OpenROAD-flow-scripts configuration of the Rastel demonstration block (issue 4).
# Used by flow/block.mk, which passes REPO (the repository), BLOCK_BUILD (its
# build folder, outside $FLOW_HOME) and BLOCK_CELLS (every cells/rastel__*).
export DESIGN_NAME     = rastel_gray_cross
export DESIGN_NICKNAME = rastel_gray_cross
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(REPO)/flow/block/gray_cross.v $(BLOCK_BUILD)/rtl/rastel_wrap.v
export SDC_FILE        = $(REPO)/flow/block/constraint.sdc

# our views: committed LEF and tt Liberty, GDS built from the cell scripts
export ADDITIONAL_LEFS = $(foreach c,$(BLOCK_CELLS),$(REPO)/lef/$(c).lef)
export ADDITIONAL_LIBS = $(REPO)/lib/rastel__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach c,$(BLOCK_CELLS),$(REPO)/build/$(c)/$(c).gds)
# synthesis and the resizer may not use a Rastel cell for an ordinary flop
export DONT_USE_CELLS += $(BLOCK_CELLS)

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
export TNS_END_PERCENT  = 100
export OR_SEED          = 1
# IO pins long enough for the met3 minimum area (see io_pins.tcl)
export PRE_IO_PLACEMENT_TCL = $(REPO)/flow/block/io_pins.tcl
# stream-out: DEF pins as drawn metal, pin names as pin texts (written by
# flow/block/prep.sh from the platform's sky130hd.lyt). The platform config
# sets KLAYOUT_TECH_FILE after this file, so flow/block/orfs.sh passes it on
# the make command line: KLAYOUT_TECH_FILE=$(BLOCK_BUILD)/sky130hd_block.lyt
