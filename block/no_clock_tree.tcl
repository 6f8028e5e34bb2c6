# Our library has no clock buffer with a Liberty yet, and a kit clock buffer
# cannot stand on our site (DPL-0036), so the clock is routed as a plain net.
proc clock_tree_synthesis {args} {
  puts "clock_tree_synthesis left out: no clock buffer of ours has a Liberty"
}
