# Our library has no buffer with a Liberty yet, and repair_design stops
# without one (RSZ-0022), so the resizer step leaves the netlist as it is.
proc repair_design {args} {
  puts "repair_design left out: no buffer of ours has a Liberty"
}
