# Flow settings shared by every design under pnr/ (ORFS, platform ihp-sg13g2).
# Each pnr/<design>/config.mk sets DESIGN_NAME and its netlist, then includes
# this file, so the four adders get the same die, density, pins and layers.
# WUPREFIX_REPO and WUPREFIX_BUILD are set by the runner (wuprefix.pnr.flow).

export PLATFORM       = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)

# The project's cells: sites, one LEF per cell, Liberty at both corners, GDS.
export ADDITIONAL_LEFS      = $(WUPREFIX_REPO)/views/wuprefix_sites.lef \
                              $(sort $(wildcard $(WUPREFIX_REPO)/views/wp_*/wp_*.lef))
export ADDITIONAL_TYP_LIBS  = $(WUPREFIX_REPO)/views/wuprefix_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WUPREFIX_REPO)/views/wuprefix_slow_1p08V_125C.lib
export ADDITIONAL_GDS       = $(sort $(wildcard $(WUPREFIX_BUILD)/cells/wp_*.gds))
# Double-height cells sit on their own site; rows get it beside CoreSite.
export ADDITIONAL_SITES     = DoubleSite

# Same die for every design: the platform PDN needs a core of ~100 um or more.
# Core edges on the site grid (0.48 x 3.78), an even number of rows (28).
export DIE_AREA       = 0 0 144.00 143.64
export CORE_AREA      = 18.72 18.90 125.28 124.74
export PLACE_DENSITY  = 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
# Pins at fixed places from their names (pnr/pins.tcl), the same in every design.
export IO_CONSTRAINTS = $(WUPREFIX_REPO)/pnr/pins.tcl

# The generator's netlist is the design: no synthesis, and nothing in the flow
# may add, remove or resize an instance (wuprefix.pnr.integrity checks it).
export DONT_BUFFER_PORTS       = 1
export SKIP_BUFFER_REMOVAL     = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_ANTENNA_REPAIR     = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 1
# Fill without devices: the decap cells hold MOS capacitors the schematic
# (the generator's netlist) does not have.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL   = 0
