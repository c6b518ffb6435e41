leopix foot: idle power of the column's foot logic and the energy of one hit's readout
.param tclk=25n trst=2n iref=1u
* the hit's word on the bus and its time, early in the second window
.param word=5913750 thit=1214n
* Gear at trtol=1, as in the trim search. Under the default a flop of the readout's bit counter missed a steady D
* over a clock edge taken in a few steps, and the logic's supply energy read about a quarter high.
.option klu method=gear trtol=1

* the foot on a supply of its own
Vfoot vfoot_src 0 {vddd}
Rfoot vfoot_src VDDF 1

* 40 MHz clock, reset released before the first falling edge, no code readout, no configuration
Vclk clk_src 0 pulse(0 {vddd} 5n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src CLK 1k
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
Rrst rst_src RST_N 1k
Rread READ_CODES 0 1k
Rload CFG_LOAD 0 1k
Raddr3 CFG_ADDR3 0 1k
Raddr2 CFG_ADDR2 0 1k
Raddr1 CFG_ADDR1 0 1k
Raddr0 CFG_ADDR0 0 1k

xfoot VDDF 0 CLK RST_N READ_CODES CFG_ADDR3 CFG_ADDR2 CFG_ADDR1 CFG_ADDR0 CFG_LOAD
+ FLAG15 FLAG14 FLAG13 FLAG12 FLAG11 FLAG10 FLAG9 FLAG8 FLAG7 FLAG6 FLAG5 FLAG4 FLAG3 FLAG2 FLAG1 FLAG0
+ DATA22 DATA21 DATA20 DATA19 DATA18 DATA17 DATA16 DATA15 DATA14 DATA13 DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+ TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ CLEAR PIXEL_READ_CODES
+ PIXEL_CFG_LOAD15 PIXEL_CFG_LOAD14 PIXEL_CFG_LOAD13 PIXEL_CFG_LOAD12 PIXEL_CFG_LOAD11 PIXEL_CFG_LOAD10 PIXEL_CFG_LOAD9 PIXEL_CFG_LOAD8 PIXEL_CFG_LOAD7 PIXEL_CFG_LOAD6 PIXEL_CFG_LOAD5 PIXEL_CFG_LOAD4 PIXEL_CFG_LOAD3 PIXEL_CFG_LOAD2 PIXEL_CFG_LOAD1 PIXEL_CFG_LOAD0
+ SOUT DVALID col_foot

* Lines up the column: the wire of about 2 mm and sixteen pixels' inputs. TS carries 150 fF as in the tdc
* bench, the others 300 fF as the data bus; SOUT and DVALID go a short way to the chip's periphery.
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
Csel0 SEL0 0 300f
Csel1 SEL1 0 300f
Csel2 SEL2 0 300f
Csel3 SEL3 0 300f
Csel4 SEL4 0 300f
Csel5 SEL5 0 300f
Csel6 SEL6 0 300f
Csel7 SEL7 0 300f
Csel8 SEL8 0 300f
Csel9 SEL9 0 300f
Csel10 SEL10 0 300f
Csel11 SEL11 0 300f
Csel12 SEL12 0 300f
Csel13 SEL13 0 300f
Csel14 SEL14 0 300f
Csel15 SEL15 0 300f
Ccfg0 PIXEL_CFG_LOAD0 0 300f
Ccfg1 PIXEL_CFG_LOAD1 0 300f
Ccfg2 PIXEL_CFG_LOAD2 0 300f
Ccfg3 PIXEL_CFG_LOAD3 0 300f
Ccfg4 PIXEL_CFG_LOAD4 0 300f
Ccfg5 PIXEL_CFG_LOAD5 0 300f
Ccfg6 PIXEL_CFG_LOAD6 0 300f
Ccfg7 PIXEL_CFG_LOAD7 0 300f
Ccfg8 PIXEL_CFG_LOAD8 0 300f
Ccfg9 PIXEL_CFG_LOAD9 0 300f
Ccfg10 PIXEL_CFG_LOAD10 0 300f
Ccfg11 PIXEL_CFG_LOAD11 0 300f
Ccfg12 PIXEL_CFG_LOAD12 0 300f
Ccfg13 PIXEL_CFG_LOAD13 0 300f
Ccfg14 PIXEL_CFG_LOAD14 0 300f
Ccfg15 PIXEL_CFG_LOAD15 0 300f
Cclear CLEAR 0 300f
Cread PIXEL_READ_CODES 0 300f
Csout SOUT 0 50f
Cdvalid DVALID 0 50f

* flags of the idle pixels
Rflag0 FLAG0 0 10k
Rflag1 FLAG1 0 10k
Rflag2 FLAG2 0 10k
Rflag3 FLAG3 0 10k
Rflag4 FLAG4 0 10k
Rflag5 FLAG5 0 10k
Rflag6 FLAG6 0 10k
Rflag7 FLAG7 0 10k
Rflag8 FLAG8 0 10k
Rflag9 FLAG9 0 10k
Rflag11 FLAG11 0 10k
Rflag12 FLAG12 0 10k
Rflag13 FLAG13 0 10k
Rflag14 FLAG14 0 10k
Rflag15 FLAG15 0 10k

* Pixel 10 stands in for a hit pixel: its flag flop and clear gate and its 23 bus drivers are the cells
* of pixel_tdc, on a supply of their own, with the word from sources. HIT sets the flag at thit.
Vpixel vpixel_src 0 {vddd}
Rpixel vpixel_src VDDP 1
Vhit HIT 0 pwl(0 0 {thit} 0 {thit+0.2n} {vddd} {thit+10n} {vddd} {thit+10.2n} 0)
xflag HIT VDDP CLEAR_N 0 0 VDDP VDDP FLAG10 sky130_fd_sc_hd__dfrtp_1
xclear SEL10 CLEAR RST_N 0 0 VDDP VDDP CLEAR_N sky130_fd_sc_hd__a21boi_0
xenable SEL10 0 0 VDDP VDDP SEL10_B sky130_fd_sc_hd__clkinv_1
Cflag FLAG10 0 300f
xdriver0 BIT0 SEL10_B 0 0 VDDP VDDP DATA0 sky130_fd_sc_hd__ebufn_2
xdriver1 BIT1 SEL10_B 0 0 VDDP VDDP DATA1 sky130_fd_sc_hd__ebufn_2
xdriver2 BIT2 SEL10_B 0 0 VDDP VDDP DATA2 sky130_fd_sc_hd__ebufn_2
xdriver3 BIT3 SEL10_B 0 0 VDDP VDDP DATA3 sky130_fd_sc_hd__ebufn_2
xdriver4 BIT4 SEL10_B 0 0 VDDP VDDP DATA4 sky130_fd_sc_hd__ebufn_2
xdriver5 BIT5 SEL10_B 0 0 VDDP VDDP DATA5 sky130_fd_sc_hd__ebufn_2
xdriver6 BIT6 SEL10_B 0 0 VDDP VDDP DATA6 sky130_fd_sc_hd__ebufn_2
xdriver7 BIT7 SEL10_B 0 0 VDDP VDDP DATA7 sky130_fd_sc_hd__ebufn_2
xdriver8 BIT8 SEL10_B 0 0 VDDP VDDP DATA8 sky130_fd_sc_hd__ebufn_2
xdriver9 BIT9 SEL10_B 0 0 VDDP VDDP DATA9 sky130_fd_sc_hd__ebufn_2
xdriver10 BIT10 SEL10_B 0 0 VDDP VDDP DATA10 sky130_fd_sc_hd__ebufn_2
xdriver11 BIT11 SEL10_B 0 0 VDDP VDDP DATA11 sky130_fd_sc_hd__ebufn_2
xdriver12 BIT12 SEL10_B 0 0 VDDP VDDP DATA12 sky130_fd_sc_hd__ebufn_2
xdriver13 BIT13 SEL10_B 0 0 VDDP VDDP DATA13 sky130_fd_sc_hd__ebufn_2
xdriver14 BIT14 SEL10_B 0 0 VDDP VDDP DATA14 sky130_fd_sc_hd__ebufn_2
xdriver15 BIT15 SEL10_B 0 0 VDDP VDDP DATA15 sky130_fd_sc_hd__ebufn_2
xdriver16 BIT16 SEL10_B 0 0 VDDP VDDP DATA16 sky130_fd_sc_hd__ebufn_2
xdriver17 BIT17 SEL10_B 0 0 VDDP VDDP DATA17 sky130_fd_sc_hd__ebufn_2
xdriver18 BIT18 SEL10_B 0 0 VDDP VDDP DATA18 sky130_fd_sc_hd__ebufn_2
xdriver19 BIT19 SEL10_B 0 0 VDDP VDDP DATA19 sky130_fd_sc_hd__ebufn_2
xdriver20 BIT20 SEL10_B 0 0 VDDP VDDP DATA20 sky130_fd_sc_hd__ebufn_2
xdriver21 BIT21 SEL10_B 0 0 VDDP VDDP DATA21 sky130_fd_sc_hd__ebufn_2
xdriver22 BIT22 SEL10_B 0 0 VDDP VDDP DATA22 sky130_fd_sc_hd__ebufn_2
Vbit0 BIT0 0 {vddd*(floor(word/1) - 2*floor(word/2))}
Vbit1 BIT1 0 {vddd*(floor(word/2) - 2*floor(word/4))}
Vbit2 BIT2 0 {vddd*(floor(word/4) - 2*floor(word/8))}
Vbit3 BIT3 0 {vddd*(floor(word/8) - 2*floor(word/16))}
Vbit4 BIT4 0 {vddd*(floor(word/16) - 2*floor(word/32))}
Vbit5 BIT5 0 {vddd*(floor(word/32) - 2*floor(word/64))}
Vbit6 BIT6 0 {vddd*(floor(word/64) - 2*floor(word/128))}
Vbit7 BIT7 0 {vddd*(floor(word/128) - 2*floor(word/256))}
Vbit8 BIT8 0 {vddd*(floor(word/256) - 2*floor(word/512))}
Vbit9 BIT9 0 {vddd*(floor(word/512) - 2*floor(word/1024))}
Vbit10 BIT10 0 {vddd*(floor(word/1024) - 2*floor(word/2048))}
Vbit11 BIT11 0 {vddd*(floor(word/2048) - 2*floor(word/4096))}
Vbit12 BIT12 0 {vddd*(floor(word/4096) - 2*floor(word/8192))}
Vbit13 BIT13 0 {vddd*(floor(word/8192) - 2*floor(word/16384))}
Vbit14 BIT14 0 {vddd*(floor(word/16384) - 2*floor(word/32768))}
Vbit15 BIT15 0 {vddd*(floor(word/32768) - 2*floor(word/65536))}
Vbit16 BIT16 0 {vddd*(floor(word/65536) - 2*floor(word/131072))}
Vbit17 BIT17 0 {vddd*(floor(word/131072) - 2*floor(word/262144))}
Vbit18 BIT18 0 {vddd*(floor(word/262144) - 2*floor(word/524288))}
Vbit19 BIT19 0 {vddd*(floor(word/524288) - 2*floor(word/1048576))}
Vbit20 BIT20 0 {vddd*(floor(word/1048576) - 2*floor(word/2097152))}
Vbit21 BIT21 0 {vddd*(floor(word/2097152) - 2*floor(word/4194304))}
Vbit22 BIT22 0 {vddd*(floor(word/4194304) - 2*floor(word/8388608))}

* The column's bias master on a supply of its own, with IREF from outside and its sixteen outputs into the
* pixels' input diodes, which return through Vdiodes to read the current sent up the column
Vbias vbias_src 0 {vdd}
Viref iref_src 0 {vdd}
Iref iref_src IREF_MASTER {iref}
Riref iref_src IREF_MASTER 1g
xmaster vbias_src 0 IREF_MASTER IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 IREF16 col_bias
Vdiodes DIODES 0 0
XMdiode1 IREF1 IREF1 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode2 IREF2 IREF2 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode3 IREF3 IREF3 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode4 IREF4 IREF4 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode5 IREF5 IREF5 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode6 IREF6 IREF6 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode7 IREF7 IREF7 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode8 IREF8 IREF8 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode9 IREF9 IREF9 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode10 IREF10 IREF10 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode11 IREF11 IREF11 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode12 IREF12 IREF12 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode13 IREF13 IREF13 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode14 IREF14 IREF14 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode15 IREF15 IREF15 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdiode16 IREF16 IREF16 DIODES 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.control
save i(vfoot) i(vpixel) i(vbias) i(vdiodes) v(vfoot_src) v(vpixel_src) v(CLK) v(DVALID) v(SOUT) v(BIT0) v(BIT1) v(BIT2) v(BIT3) v(BIT4) v(BIT5) v(BIT6) v(BIT7) v(BIT8) v(BIT9) v(BIT10) v(BIT11) v(BIT12) v(BIT13) v(BIT14) v(BIT15) v(BIT16) v(BIT17) v(BIT18) v(BIT19) v(BIT20) v(BIT21) v(BIT22)
tran 0.5n 1990n 0 5n

* Two windows of 31 cycles, each from 6 ns before a falling CLK edge: Gray counts 17 to 47 idle, and 49 to 79
* with the readout. TS0 to TS4 step the same way in both, and each window has one rising edge of a higher line
* (TS5 at count 32, TS6 at 64), so their difference is the readout's alone.
let foot = -v(vfoot_src) * i(vfoot)
let pixel = -v(vpixel_src) * i(vpixel)
meas tran idle_j integ foot from=412n to=1187n
meas tran busy_j integ foot from=1212n to=1987n
meas tran pixel_idle_j integ pixel from=412n to=1187n
meas tran pixel_busy_j integ pixel from=1212n to=1987n
meas tran bias_a avg i(vbias) from=412n to=1187n
meas tran diodes_a avg i(vdiodes) from=412n to=1187n
let idle_power_uw = idle_j / 775n * 1e6
let readout_energy_pj = (busy_j - idle_j) * 1e12
let bus_drive_energy_pj = (pixel_busy_j - pixel_idle_j) * 1e12
let col_bias_ua = -bias_a * 1e6
let col_bias_own_ua = (-bias_a - diodes_a) * 1e6

* the word on the sources, and the pixel it stands in
let word_sent = 1*(v(BIT0)[0] gt 0.9) + 2*(v(BIT1)[0] gt 0.9) + 4*(v(BIT2)[0] gt 0.9) + 8*(v(BIT3)[0] gt 0.9) + 16*(v(BIT4)[0] gt 0.9) + 32*(v(BIT5)[0] gt 0.9) + 64*(v(BIT6)[0] gt 0.9) + 128*(v(BIT7)[0] gt 0.9) + 256*(v(BIT8)[0] gt 0.9) + 512*(v(BIT9)[0] gt 0.9) + 1024*(v(BIT10)[0] gt 0.9) + 2048*(v(BIT11)[0] gt 0.9) + 4096*(v(BIT12)[0] gt 0.9) + 8192*(v(BIT13)[0] gt 0.9) + 16384*(v(BIT14)[0] gt 0.9) + 32768*(v(BIT15)[0] gt 0.9) + 65536*(v(BIT16)[0] gt 0.9) + 131072*(v(BIT17)[0] gt 0.9) + 262144*(v(BIT18)[0] gt 0.9) + 524288*(v(BIT19)[0] gt 0.9) + 1048576*(v(BIT20)[0] gt 0.9) + 2097152*(v(BIT21)[0] gt 0.9) + 4194304*(v(BIT22)[0] gt 0.9)
let address_sent = 10
print idle_power_uw readout_energy_pj bus_drive_energy_pj col_bias_ua col_bias_own_ua word_sent address_sent

* CLK, DVALID and SOUT for the report, which reads the word at SOUT
set wr_singlescale
set wr_vecnames
wrdata foot.dat v(CLK) v(DVALID) v(SOUT)
.endc
.end
