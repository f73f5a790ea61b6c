# Pin placement from port names alone, so every design with the same ports
# gets the same pins: inputs on the left edge, outputs on the right (Metal3,
# horizontal), ordered by bit then name (A[0] B[0] A[1] ...; a port without
# a bit after the buses), at fixed heights; clock and reset on the bottom
# edge (Metal2).  Positions are on the platform's routing tracks
# (Metal3 y pitch 0.48, Metal2 x pitch 0.42, make_tracks.tcl).  Sourced by ORFS at the end of floorplan (IO_CONSTRAINTS).

set wp_die [ord::get_die_area]
set wp_y0 24.0
set wp_in_step 4.32
set wp_out_step 8.64
set wp_bottom_x0 40.32
set wp_bottom_step 4.2

proc wp_key {name} {
  if {[regexp {^(.*)\[(\d+)\]$} $name -> base bit]} { return [list $bit $base] }
  return [list 1000000 $name]
}

proc wp_by_bit {a b} {
  set ka [wp_key $a]
  set kb [wp_key $b]
  if {[lindex $ka 0] != [lindex $kb 0]} { return [expr {[lindex $ka 0] - [lindex $kb 0]}] }
  return [string compare [lindex $ka 1] [lindex $kb 1]]
}

proc wp_place {name layer x y} {
  place_pin -pin_name $name -layer $layer -location [list $x $y] -pin_size {0.4 0.4} -force_to_die_boundary
}

set wp_ins {}
set wp_outs {}
set wp_bottom {}
foreach port [get_ports *] {
  set name [get_full_name $port]
  if {$name in {CLK RST_N}} {
    lappend wp_bottom $name
  } elseif {[get_property $port direction] eq "input"} {
    lappend wp_ins $name
  } else {
    lappend wp_outs $name
  }
}
set k 0
foreach name [lsort $wp_bottom] {
  wp_place $name Metal2 [expr {$wp_bottom_x0 + $wp_bottom_step * $k}] 0
  incr k
}
set k 0
foreach name [lsort -command wp_by_bit $wp_ins] {
  wp_place $name Metal3 0 [expr {$wp_y0 + $wp_in_step * $k}]
  incr k
}
# Outputs wp_out_step apart where the right edge holds them at that step (every
# adder: its die is grown for it, wuprefix.pnr.designs); a block with more
# outputs than its fixed die holds (the every-cell block's flops) gets the
# largest step on the Metal3 pitch that fits, so no pin leaves the die.
set wp_n_out [llength $wp_outs]
if {$wp_n_out > 1} {
  set wp_fit [expr {floor(([lindex $wp_die 3] - 2 * $wp_y0) / ($wp_n_out - 1) / 0.48) * 0.48}]
  if {$wp_fit < $wp_out_step} { set wp_out_step $wp_fit }
}
set k 0
foreach name [lsort -command wp_by_bit $wp_outs] {
  wp_place $name Metal3 [lindex $wp_die 2] [expr {$wp_y0 + $wp_out_step * $k}]
  incr k
}
