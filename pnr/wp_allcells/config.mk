# ORFS design: the every-cell block (wuprefix.pnr.allcells): each library cell,
# kit sg13g2_dfrbp_1 flops on its results.  Same die, pins rule and layers as
# the adders; denser placement so kit cells land beside the project's cells.
export DESIGN_NAME = wp_allcells
export SYNTH_NETLIST_FILES = $(WUPREFIX_BUILD)/pnr/netlists/wp_allcells.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
include $(dir $(DESIGN_CONFIG))../flow.mk
export PLACE_DENSITY = 0.85
