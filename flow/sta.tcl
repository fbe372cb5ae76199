# MOLT SAR corner timing

# Read the routed design at one corner
read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_NETLIST)
link_design molt_sar

# Read the constraints ahead of the parasitics
# A load set after read_spef is timed wrongly until the SPEF is read again.
read_sdc $env(FLOW_SDC)
read_spef $env(FLOW_SPEF)

# Time the built tree with a 5 % derate
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop on a connected driver that the SPEF misses
# The clock tree's dummy loads drive no net, so they alone may be listed.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts -nonewline $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { [llength $pin] != 1 || [$pin net] ne "NULL" } {
    error "no parasitics for the driver $name"
  }
}

# Stop on a port or endpoint that the constraints leave out
if { ![check_setup -verbose] } {
  error "the constraints leave checks out"
}

# Record the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -violators

# Print the figures
puts "cells [llength [get_cells *]]"
puts "worst setup slack [format %.4f [worst_slack -max]] ns"
puts "worst hold slack [format %.4f [worst_slack -min]] ns"
