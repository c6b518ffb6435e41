leopix power: average supply power of the column pixel, idle with the clock and the time-stamp bus running
.include ../spice/column_pixel.spice
.param vth=0.95 iref=1u vref=0.9 vcalh=0.72 vcall=0.6 tclk=25n trst=20n
.param vctrl=0.97
* KLU solves the pixel's equations about twice as fast as the default solver
.option klu

* supplies of the pixel
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 1
Vssa vssa_src 0 0
Rssa vssa_src VSSA 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Vssd vssd_src 0 0
Rssd vssd_src VSSD 1

* references; IREF feeds the column's bias master, whose first output feeds the pixel
Iref vdda_src IREF_MASTER {iref}
Riref vdda_src IREF_MASTER 1g
Vref vref_src 0 {vref}
Rref vref_src VREF 1k
Vth vth_src 0 {vth}
Rth vth_src VTH 1k
Vcalh vcalh_src 0 {vcalh}
Rcalh vcalh_src VCALH 1k
Vcall vcall_src 0 {vcall}
Rcall vcall_src VCALL 1k

* the PLL's locked control voltage, ahead of the pixel's own filter
Vctrl VCTRL 0 {vctrl}

* sensor, 100 fF to VSSA, no hit
Csensor IN SENSOR 100f
Rsensor SENSOR VSSA 1m

* 40 MHz clock, reset released at trst, code 16, no search
Vclk clk_src 0 pulse(0 {vddd} 5n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src CLK 1k
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
Rrst rst_src RST_N 1k
Vhigh high_src 0 {vddd}
Rcode4 high_src CFG_CODE4 1k
Rcode3 CFG_CODE3 0 1k
Rcode2 CFG_CODE2 0 1k
Rcode1 CFG_CODE1 0 1k
Rcode0 CFG_CODE0 0 1k
Rstart TRIM_START 0 1k
Rvotes TRIM_VOTES 0 1k
Rload CFG_LOAD 0 1k

* readout controls low, as from an idle foot
Rsel SEL 0 1k
Rclear CLEAR 0 1k
Rread READ_CODES 0 1k

xdut VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CLK RST_N TRIM_START TRIM_VOTES
+ CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 VCTRL TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0
+ SEL CLEAR READ_CODES HIT TRIM_DONE FLAG DATA22 DATA21 DATA20 DATA19 DATA18 DATA17 DATA16 DATA15 DATA14 DATA13
+ DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 column_pixel

* Placed after the pixel so that the pixel's mismatch draws keep their order. The other 15 outputs stay open:
* an unloaded output rises to VDDA and carries no current, so the supply holds the master's own 2 uA and one pixel.
xmaster VDDA VSSA IREF_MASTER IREF UNUSED2 UNUSED3 UNUSED4 UNUSED5 UNUSED6 UNUSED7 UNUSED8 UNUSED9 UNUSED10
+ UNUSED11 UNUSED12 UNUSED13 UNUSED14 UNUSED15 UNUSED16 col_bias

* The foot's Gray counter drives TS on a supply of its own. Each line carries the column's wire and the other
* fifteen pixels' inputs, 150 fF as in the tdc bench. The gate charge of the pixel's TS inputs comes from this
* supply, not from the pixel's, and is not added to power_uw: the whole bus, counter included, is printed
* apart as ts_bus_uw and belongs to the foot.
Vgray vgray_src 0 {vddd}
xgray vgray_src 0 CLK RST_N TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0 gray
Cts0 TS0 0 150f
Cts1 TS1 0 150f
Cts2 TS2 0 150f
Cts3 TS3 0 150f
Cts4 TS4 0 150f
Cts5 TS5 0 150f
Cts6 TS6 0 150f
Cts7 TS7 0 150f
Cts8 TS8 0 150f
Cts9 TS9 0 150f
Cts10 TS10 0 150f
Cts11 TS11 0 150f

* FLAG and the data bus, about 2 mm of wire a line; the foot parks the idle bus low
Cflag FLAG 0 300f
Cdata0 DATA0 0 300f
Cdata1 DATA1 0 300f
Cdata2 DATA2 0 300f
Cdata3 DATA3 0 300f
Cdata4 DATA4 0 300f
Cdata5 DATA5 0 300f
Cdata6 DATA6 0 300f
Cdata7 DATA7 0 300f
Cdata8 DATA8 0 300f
Cdata9 DATA9 0 300f
Cdata10 DATA10 0 300f
Cdata11 DATA11 0 300f
Cdata12 DATA12 0 300f
Cdata13 DATA13 0 300f
Cdata14 DATA14 0 300f
Cdata15 DATA15 0 300f
Cdata16 DATA16 0 300f
Cdata17 DATA17 0 300f
Cdata18 DATA18 0 300f
Cdata19 DATA19 0 300f
Cdata20 DATA20 0 300f
Cdata21 DATA21 0 300f
Cdata22 DATA22 0 300f
Rpark0 DATA0 0 10k
Rpark1 DATA1 0 10k
Rpark2 DATA2 0 10k
Rpark3 DATA3 0 10k
Rpark4 DATA4 0 10k
Rpark5 DATA5 0 10k
Rpark6 DATA6 0 10k
Rpark7 DATA7 0 10k
Rpark8 DATA8 0 10k
Rpark9 DATA9 0 10k
Rpark10 DATA10 0 10k
Rpark11 DATA11 0 10k
Rpark12 DATA12 0 10k
Rpark13 DATA13 0 10k
Rpark14 DATA14 0 10k
Rpark15 DATA15 0 10k
Rpark16 DATA16 0 10k
Rpark17 DATA17 0 10k
Rpark18 DATA18 0 10k
Rpark19 DATA19 0 10k
Rpark20 DATA20 0 10k
Rpark21 DATA21 0 10k
Rpark22 DATA22 0 10k

* first guess: the CSA output at VREF and the input device's gate near its VGS
.nodeset v(xdut.xpixel.xcore.VCSA)={vref} v(IN)=0.6

.control
save i(vdda) i(vddd) i(vgray) v(vdda_src) v(vddd_src) v(vgray_src) v(xdut.RING) v(FLAG) v(TS1)
tran 1n 600n
let supply = -(v(vdda_src) * i(vdda) + v(vddd_src) * i(vddd))
* IREF is drawn from vdda_src and the bias master sits on VDDA, so i(vdda) holds both
meas tran supply_w avg supply from=100n to=600n
meas tran digital_a avg i(vddd) from=100n to=600n
let gray = -v(vgray_src) * i(vgray)
meas tran gray_w avg gray from=100n to=600n
* the ring stays stopped and no flag rises
meas tran ring_swing_v pp v(xdut.RING) from=100n to=600n
meas tran flag_max_v max v(FLAG) from=100n to=600n
* TS1 changes every fourth cycle, so a full swing shows the counter running
meas tran ts1_swing_v pp v(TS1) from=100n to=600n
let power_uw = supply_w * 1e6
let digital_ua = -digital_a * 1e6
let ts_bus_uw = gray_w * 1e6
print power_uw digital_ua ts_bus_uw ring_swing_v flag_max_v ts1_swing_v
.endc
.end
