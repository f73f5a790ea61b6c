# ORFS design: the generator's 8-bit Kogge-Stone adder, style oe.
export DESIGN_NAME = ks8_oe
export SYNTH_NETLIST_FILES = $(WUPREFIX_BUILD)/adders/ks8_oe.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
include $(dir $(DESIGN_CONFIG))../flow.mk
