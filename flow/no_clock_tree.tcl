# Clock without a tree

# Replace the tree builder for this stage
# Three flops on one port net need no tree. The stage still runs its placement and its setup
# and hold repair, on the port net's own delays.
proc clock_tree_synthesis { args } {
  puts "Clock tree not built: [llength [all_registers]] registers driven from the port"
  set_propagated_clock [all_clocks]
}
