if {![info exists ::env(FLOW_RESULTS)]} {
  error "FLOW_RESULTS is not set"
}
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# standard cells: logic, flip-flops, buffers, clock buffers, tie and antenna cells;
# fill (CORE_SPACER), well taps and end caps are left out
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]

# detailed routing's own violations, kept in the database
set drc ""
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    set drc [$category getMarkerCount]
  }
}
if {$drc eq ""} {
  error "the routed database holds no DRC markers from detailed routing"
}

set antennas [check_antennas]

# signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}

puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $cell_area]
puts [format "die_area_um2 = %.1f" $die_area]
