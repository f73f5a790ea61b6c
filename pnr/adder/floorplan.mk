# How the die of a generated adder design grows (wuprefix.pnr.designs reads
# these settings; flow settings stay data).  The core is the smallest
# rectangle on the site grid that holds
#  - the cells at WP_UTILISATION (cell area / core area; the routed 8-bit
#    adders of pnr/ks8_* sit at 30-36 %),
#  - the pins pnr/pins.tcl places at fixed steps from their names (inputs on
#    the left edge, outputs on the right), plus WP_PIN_MARGIN above the last,
#  - the 8-bit adders' core (WP_MIN_CORE, the platform PDN needs ~100 um),
# with the 8-bit adders' margins between core and die (WP_CORE_MARGIN).
export WP_UTILISATION = 0.30
export WP_MIN_CORE    = 106.56 105.84
export WP_CORE_MARGIN = 18.72 18.90
export WP_PIN_MARGIN  = 24.0
