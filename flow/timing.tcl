foreach name {FLOW_CORNER FLOW_LIB FLOW_RESULTS FLOW_SDC} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# one corner per session
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed nets, from the flow's openrcx run
read_spef $results/6_final.spef
tee -variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "the spef leaves nets partly without parasitics"
}

# the clock tree's dummy loads drive no net, so only a driver with loads must be annotated
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ni {"" NULL}} {
    set pins [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
    if {$pins > 1} {
      error "the spef has no parasitics on the net driven by $name"
    }
  }
}

check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# worst_slack gives 1e30 where nothing is constrained
proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "$name has no constrained path ($value)"
  }
  puts [format "%s = %.4f" $name $value]
}

figure setup_slack_${corner}_ns [worst_slack -max]
figure hold_slack_${corner}_ns [worst_slack -min]
