# Worst slack at one corner

# Load one corner's library alone, so that no latency of the other corner mixes in
foreach name {LEMCAS_LIB LEMCAS_ODB LEMCAS_SPEF LEMCAS_SDC LEMCAS_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "corner_slack: $name is not set"
    exit 1
  }
}
read_liberty $::env(LEMCAS_LIB)
read_db $::env(LEMCAS_ODB)
read_spef $::env(LEMCAS_SPEF)

# Read the constraints as timed after the tree
set ::clock_tree_built 1
source $::env(LEMCAS_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, as OpenSTA times a load set after them wrongly until then
read_spef $::env(LEMCAS_SPEF)

# Report the worst paths and slacks
puts "corner $::env(LEMCAS_CORNER) library [file tail $::env(LEMCAS_LIB)]"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach {check side} {setup max hold min} {
  puts "worst $check slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $side]]] ns"
}
