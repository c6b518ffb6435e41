# Trim logic to sky130_fd_sc_hd gates, run from the project root as: yosys -c rtl/synth.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/logic/trim_sar.v

# Read
yosys read_liberty -lib $liberty
yosys read_slang -D SKY130_CELLS rtl/trim_sar.sv --top trim_sar
yosys hierarchy -check -top trim_sar

# Generic synthesis
yosys synth -top trim_sar -flatten

# Map to the kit
# The low-power isolation cells are left out: they belong to power-gated domains, which this block has none of.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Constants and assigns
yosys setundef -zero
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# Check and write
yosys check -assert -mapped
yosys stat -liberty $liberty
file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr $netlist
