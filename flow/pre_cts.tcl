source [file join $::env(LEOPIX_ROOT) flow padding.tcl]

# The tree starts at the clock gate's output alone. HIT clocks only the hit flag, and a tree there would put
# clock buffers on the discriminator's output.
set gate [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gate] != 1} {
  error "expected one sky130_fd_sc_hd__dlclkp_1, found [llength $gate]"
}
set gated_clock [get_full_name [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]]]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets $gated_clock]
