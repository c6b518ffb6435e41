# Column logic to sky130_fd_sc_hd gates, one top a run, from the project root as:
#   LOGIC_TOP=pixel_tdc yosys -c rtl/synth_column.tcl    (or LOGIC_TOP=col_foot, gray)

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set top $::env(LOGIC_TOP)
set netlist build/logic/$top.v

# Sources
# pixel_tdc takes its clock gate from the trim logic's file.
set sources(pixel_tdc) {rtl/trim_sar.sv rtl/pixel_tdc.sv}
set sources(col_foot) {rtl/gray.sv rtl/col_readout.sv rtl/col_config.sv rtl/col_foot.sv}
# gray alone drives TS in the tdc bench
set sources(gray) {rtl/gray.sv}
if {![info exists sources($top)]} {
  error "no sources for $top"
}

# Read
yosys read_liberty -lib $liberty
yosys read_slang -D SKY130_CELLS {*}$sources($top) --top $top
yosys hierarchy -check -top $top

# Generic synthesis
yosys synth -top $top -flatten

# Map to the kit
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Constants and assigns
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# Check and write
yosys check -assert -mapped
file mkdir [file dirname $netlist]
yosys tee -o build/logic/$top.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
