leopix column bias: input-device and Krummenacher tail currents of the 16 analog pixels on the column's rails
.include ../spice/column_analog.spice
.param vref=0.9 vth=0.95 vcalh=0.72 vcall=0.6 iref=1u
.option klu
* every device current, so that the report can find the core's devices in a schematic or extracted core
.options savecurrents

* supplies at the column's foot
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 1
Vssa vssa_src 0 0
Rssa vssa_src VSSA 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Vssd vssd_src 0 0
Rssd vssd_src VSSD 1

* references
Iref vdda_src IREF {iref}
Riref vdda_src IREF 1g
Vref vref_src 0 {vref}
Rref vref_src VREF 1k
Vth vth_src 0 {vth}
Rth vth_src VTH 1k
Vcalh vcalh_src 0 {vcalh}
Rcalh vcalh_src VCALH 1k
Vcall vcall_src 0 {vcall}
Rcall vcall_src VCALL 1k

* code 16 on every pixel
Vcode4 code4_src 0 {vddd}
Rcode4 code4_src CODE4 1k
Vcode_low code_low 0 0
Rcode3 code_low CODE3 1k
Rcode2 code_low CODE2 1k
Rcode1 code_low CODE1 1k
Rcode0 code_low CODE0 1k

xcolumn VDDA VSSA VDDD VSSD IREF VREF VTH VCALH VCALL CODE4 CODE3 CODE2 CODE1 CODE0
+ IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HIT16 column_analog

* guess as in the noise bench: each CSA output at VREF, its input near the input device's VGS and K near 0.57 V
.nodeset v(xcolumn.xpixel1.xcore.VCSA)={vref} v(xcolumn.xpixel2.xcore.VCSA)={vref} v(xcolumn.xpixel3.xcore.VCSA)={vref}
+ v(xcolumn.xpixel4.xcore.VCSA)={vref} v(xcolumn.xpixel5.xcore.VCSA)={vref} v(xcolumn.xpixel6.xcore.VCSA)={vref}
+ v(xcolumn.xpixel7.xcore.VCSA)={vref} v(xcolumn.xpixel8.xcore.VCSA)={vref} v(xcolumn.xpixel9.xcore.VCSA)={vref}
+ v(xcolumn.xpixel10.xcore.VCSA)={vref} v(xcolumn.xpixel11.xcore.VCSA)={vref} v(xcolumn.xpixel12.xcore.VCSA)={vref}
+ v(xcolumn.xpixel13.xcore.VCSA)={vref} v(xcolumn.xpixel14.xcore.VCSA)={vref} v(xcolumn.xpixel15.xcore.VCSA)={vref}
+ v(xcolumn.xpixel16.xcore.VCSA)={vref}
.nodeset v(IN1)=0.6 v(IN2)=0.6 v(IN3)=0.6 v(IN4)=0.6 v(IN5)=0.6 v(IN6)=0.6 v(IN7)=0.6 v(IN8)=0.6 v(IN9)=0.6
+ v(IN10)=0.6 v(IN11)=0.6 v(IN12)=0.6 v(IN13)=0.6 v(IN14)=0.6 v(IN15)=0.6 v(IN16)=0.6
.nodeset
+ v(xcolumn.xpixel1.xcore.xkrum_K)=0.57 v(xcolumn.xpixel2.xcore.xkrum_K)=0.57 v(xcolumn.xpixel3.xcore.xkrum_K)=0.57 v(xcolumn.xpixel4.xcore.xkrum_K)=0.57
+ v(xcolumn.xpixel5.xcore.xkrum_K)=0.57 v(xcolumn.xpixel6.xcore.xkrum_K)=0.57 v(xcolumn.xpixel7.xcore.xkrum_K)=0.57 v(xcolumn.xpixel8.xcore.xkrum_K)=0.57
+ v(xcolumn.xpixel9.xcore.xkrum_K)=0.57 v(xcolumn.xpixel10.xcore.xkrum_K)=0.57 v(xcolumn.xpixel11.xcore.xkrum_K)=0.57 v(xcolumn.xpixel12.xcore.xkrum_K)=0.57
+ v(xcolumn.xpixel13.xcore.xkrum_K)=0.57 v(xcolumn.xpixel14.xcore.xkrum_K)=0.57 v(xcolumn.xpixel15.xcore.xkrum_K)=0.57 v(xcolumn.xpixel16.xcore.xkrum_K)=0.57

.control
op
set filetype=ascii
write column_op.raw

* rail drops at the top, the master's own current and its farthest output
let vssa_top_mv = (v(xcolumn.VSSA16) - v(VSSA)) * 1e3
let vdda_top_mv = (v(VDDA) - v(xcolumn.VDDA16)) * 1e3
let master_ua = (@m.xcolumn.xmaster.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xcolumn.xmaster.xm2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let output_mohm = 1e-6 / @m.xcolumn.xmaster.xm19.msky130_fd_pr__pfet_01v8[gds]
let output_headroom_v = v(VDDA) - v(xcolumn.IREF16) - abs(@m.xcolumn.xmaster.xm19.msky130_fd_pr__pfet_01v8[vdsat])
let column_ua = -i(Vdda) * 1e6
print vssa_top_mv vdda_top_mv master_ua output_mohm output_headroom_v column_ua
.endc
.end
