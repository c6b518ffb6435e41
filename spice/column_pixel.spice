* leopix column pixel: the pixel with its trim logic, its VCTRL filter, its ring and its TDC logic
.include ../spice/pixel.spice
.include ../build/netlist/vctrl_filter.spice
.include ../build/netlist/gro.spice
.include ../build/netlist/pixel_tdc.spice

.subckt column_pixel VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CLK RST_N TRIM_START TRIM_VOTES
+ CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 VCTRL TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0
+ SEL CLEAR READ_CODES HIT TRIM_DONE FLAG DATA22 DATA21 DATA20 DATA19 DATA18 DATA17 DATA16 DATA15 DATA14 DATA13
+ DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
xpixel VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CLK RST_N TRIM_START TRIM_VOTES
+ CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 HIT TRIM_DONE CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xfilter VSSD VCTRL VCTRL_LOCAL vctrl_filter
xring VDDD VSSD VCTRL_LOCAL RUN RING gro
xtdc VDDD VSSD CLK RST_N HIT RING TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0 SEL CLEAR READ_CODES
+ CODE4 CODE3 CODE2 CODE1 CODE0 RUN FLAG DATA22 DATA21 DATA20 DATA19 DATA18 DATA17 DATA16 DATA15 DATA14 DATA13
+ DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 pixel_tdc
.ends
