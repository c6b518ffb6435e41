* leopix pixel without its trim logic as the Verilog-A model, with the pins of spice/pixel_analog.spice
.subckt pixel VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CLK RST_N TRIM_START TRIM_VOTES
+ CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 HIT TRIM_DONE CODE4 CODE3 CODE2 CODE1 CODE0
N1 IN VTH INJ VCALH VCALL CODE4 CODE3 CODE2 CODE1 CODE0 HIT VSF VDDD VSSA pixmod
Vinj_low INJ VSSD 0
* The model has no bias block, so the bench's reference current gets a path of its own.
Riref IREF VSSA 100k
.ends
