* leopix pixel: every block, with the trim logic as standard cells
.include ../build/netlist/core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dac5.spice
.include ../build/netlist/discriminator.spice
.include ../build/netlist/inject.spice
.include ../build/netlist/vth_filter.spice
.include ../build/netlist/trim_sar.spice

.subckt pixel VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CLK RST_N TRIM_START TRIM_VOTES
+ CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 HIT TRIM_DONE CODE4 CODE3 CODE2 CODE1 CODE0
xbias VDDA VSSA IREF VBP VCP VCN VBK VBD bias
xcore VDDA VSSA IN VREF VTH_LOCAL IREF VBP VCP VCN VBK OUTA OUTB core
xdac VDDA VSSA VDDD VSSD VBD CODE4 CODE3 CODE2 CODE1 CODE0 OUTA OUTB dac5
xdisc VDDA VSSA VDDD VSSD OUTA OUTB IREF HIT discriminator
xinj VDDD VSSD IN INJ VCALH VCALL inject
* after the blocks that were there before it, so that their mismatch draws keep their order
xvth VSSA VTH VTH_LOCAL vth_filter
xlogic VDDD VSSD CLK RST_N TRIM_START TRIM_VOTES CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0
+ HIT INJ TRIM_DONE CODE4 CODE3 CODE2 CODE1 CODE0 trim_sar
.ends
