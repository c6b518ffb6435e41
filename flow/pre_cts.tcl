source [file join $::env(LEOPIX_ROOT) flow padding.tcl]

# The trees start at the two clock gates' outputs alone (every CLK cycle, and every search step). HIT clocks only
# the hit flag, and a tree there would put clock buffers on the discriminator's output.
set gates [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gates] != 2} {
  error "expected two sky130_fd_sc_hd__dlclkp_1, found [llength $gates]"
}
set gated_clocks {}
foreach gate $gates {
  lappend gated_clocks [get_full_name [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]]]
}
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [join $gated_clocks]]
