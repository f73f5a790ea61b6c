# ORFS design: the generator's 8-bit Kogge-Stone adder, style dom.
export DESIGN_NAME = ks8_dom
export SYNTH_NETLIST_FILES = $(WUPREFIX_BUILD)/adders/ks8_dom.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
include $(dir $(DESIGN_CONFIG))../flow.mk
