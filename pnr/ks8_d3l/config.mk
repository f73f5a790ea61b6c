# ORFS design: the generator's 8-bit Kogge-Stone adder, style d3l.
export DESIGN_NAME = ks8_d3l
export SYNTH_NETLIST_FILES = $(WUPREFIX_BUILD)/adders/ks8_d3l.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
include $(dir $(DESIGN_CONFIG))../flow.mk
