# ORFS design: the generator's 8-bit Kogge-Stone adder, style static.
export DESIGN_NAME = ks8_static
export SYNTH_NETLIST_FILES = $(WUPREFIX_BUILD)/adders/ks8_static.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
include $(dir $(DESIGN_CONFIG))../flow.mk
