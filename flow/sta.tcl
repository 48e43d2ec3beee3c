# =============================================================================
# sta.tcl  --  routed logic timing at one library corner
# =============================================================================
# One corner is loaded in each session, so that the latency of cmp_clk is
# never taken from one corner and the data from the other.

read_liberty $::env(KHUSAR_LIB)
read_db $::env(KHUSAR_ODB)

set ::clock_tree_built 1
read_sdc $::env(KHUSAR_SDC)

# -----------------------------------------------------------------------------
# Parasitics
# -----------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KHUSAR_RCX)
write_spef $::env(KHUSAR_SPEF)
read_spef $::env(KHUSAR_SPEF)

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 2 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup_slack [sta::format_time [sta::worst_slack_cmd max] 6]
set hold_slack  [sta::format_time [sta::worst_slack_cmd min] 6]

# -----------------------------------------------------------------------------
# Comparator clock gate
# -----------------------------------------------------------------------------
# OpenSTA infers no gating check on the gate that synthesis picks (nor2b), so
# the enable is timed here from the arrivals at the gate. The enable must
# change only after the edge that closes the gate (the rising edge of clk)
# and settle before the edge that opens it half a period later.
set enable_loads {}
foreach pin [get_pins -of_objects [get_nets cmp_enable] -filter "direction == input"] {
  lappend enable_loads [get_full_name [get_cells -of_objects $pin]]
}
set gates {}
foreach cell [get_fanin -to [get_ports cmp_clk] -flat -only_cells] {
  if {[lsearch -exact $enable_loads [get_full_name $cell]] >= 0} {
    lappend gates [get_full_name $cell]
  }
}
if {[llength $gates] != 1} {
  error "expected one gate of cmp_enable onto cmp_clk, found [llength $gates]"
}
set gate [lindex $gates 0]

set enable_pins {}
set clock_pins {}
foreach pin [get_pins $gate/*] {
  if {[get_property $pin direction] != "input"} continue
  if {[get_full_name [get_nets -of_objects $pin]] == "cmp_enable"} {
    lappend enable_pins $pin
  } else {
    lappend clock_pins $pin
  }
}
if {[llength $enable_pins] != 1 || [llength $clock_pins] != 1} {
  error "gate $gate has no single enable and clock input"
}
set enable_pin [lindex $enable_pins 0]
set clock_pin [lindex $clock_pins 0]

# The edge near the rising edge of clk closes the gate whether or not the
# clock arrives inverted.
set clock_rise [get_property $clock_pin arrival_max_rise]
set clock_fall [get_property $clock_pin arrival_max_fall]
if {$clock_rise < $clock_fall} {
  set close_late  $clock_rise
  set open_early  [get_property $clock_pin arrival_min_fall]
} else {
  set close_late  $clock_fall
  set open_early  [get_property $clock_pin arrival_min_rise]
}
set enable_early [expr {min([get_property $enable_pin arrival_min_rise], \
                            [get_property $enable_pin arrival_min_fall])}]
set enable_late  [expr {max([get_property $enable_pin arrival_max_rise], \
                            [get_property $enable_pin arrival_max_fall])}]

set gate_hold  [expr {$enable_early - $close_late}]
set gate_setup [expr {$open_early - $enable_late}]
puts "gate $gate: enable after closing edge [format %.3f $gate_hold] ns,\
      settled before opening edge [format %.3f $gate_setup] ns"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
puts "corner_setup_slack_ns = [format %.4f [expr {min($setup_slack, $gate_setup)}]]"
puts "corner_hold_slack_ns = [format %.4f [expr {min($hold_slack, $gate_hold)}]]"
