* pixel drive: supplies, references and pins through source impedances, sensor model, HIT load
.param iref=1u vref=0.9 vcalh=0.72 vcall=0.6 ileak=0 tclk=25n

* supplies: ramp = 1 starts them from zero, ripple moves VDDD down and VSSD up with the clock
.param ramp=0 tramp=1u ripple=0

* Supply steps with 1 ns edges, tgap apart from tsteps: VSSA goes up by ssa_step, back, up by twice that and back,
* then VDDA does the same with dda_step. They are off (and past any run) unless a bench sets them.
.param ssa_step=0 dda_step=0 tsteps=1 tgap=2u
.param tdda={tsteps+4*tgap}
Vdda vdda_src 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd} {tdda} {vdd} {tdda+1n} {vdd+dda_step}
+ {tdda+tgap} {vdd+dda_step} {tdda+tgap+1n} {vdd} {tdda+2*tgap} {vdd} {tdda+2*tgap+1n} {vdd+2*dda_step}
+ {tdda+3*tgap} {vdd+2*dda_step} {tdda+3*tgap+1n} {vdd})
Rdda vdda_src VDDA 1
Vssa vssa_src 0 pwl(0 0 {tsteps} 0 {tsteps+1n} {ssa_step} {tsteps+tgap} {ssa_step} {tsteps+tgap+1n} 0
+ {tsteps+2*tgap} 0 {tsteps+2*tgap+1n} {2*ssa_step} {tsteps+3*tgap} {2*ssa_step} {tsteps+3*tgap+1n} 0)
Rssa vssa_src VSSA 1
Vddd vddd_src 0 pulse({vddd*(1-ramp)} {vddd-ripple} {5n*(1-ramp)} {1n+ramp*tramp} 1n {tclk/2-1n} {tclk})
Rddd vddd_src VDDD 1
Vssd vssd_src 0 pulse(0 {ripple} 5n 1n 1n {tclk/2-1n} {tclk})
Rssd vssd_src VSSD 1

* references; IREF feeds the column's bias master, whose first output feeds the pixel
Iref vdda_src IREF_MASTER pwl(0 {iref*(1-ramp)} {tramp} {iref})
Riref vdda_src IREF_MASTER 1g
Vref vref_src 0 dc {vref} ac 1
Vth vth_src 0 {vth}
Vcalh vcalh_src 0 {vcalh}
Vcall vcall_src 0 {vcall}

* with ramp = 1 the references rise with the supply, as from the chip's own DACs
Vref_ramp vref_ramp vref_src pwl(0 {-vref*ramp} {tramp} 0)
Rref vref_ramp VREF 1k
Vth_ramp vth_ramp vth_src pwl(0 {-vth*ramp} {tramp} 0)
Rth vth_ramp VTH 1k
Vcalh_ramp vcalh_ramp vcalh_src pwl(0 {-vcalh*ramp} {tramp} 0)
Rcalh vcalh_ramp VCALH 1k
Vcall_ramp vcall_ramp vcall_src pwl(0 {-vcall*ramp} {tramp} 0)
Rcall vcall_ramp VCALL 1k

* sensor: 100 fF to its return, leakage and hit current both leave IN; the return is the pixel's VSSA unless
* sensor_ground = 1 moves it to the board's ground
.param sensor_ground=0
Csensor IN SENSOR 100f
Rsensor_vssa SENSOR VSSA {1m + 1g*sensor_ground}
Rsensor_ground SENSOR 0 {1g - (1g - 1m)*sensor_ground}
Ileak IN SENSOR {ileak}

* HIT drives one gate
xload HIT VSSD VSSD VDDD VDDD HIT_B sky130_fd_sc_hd__inv_1

* hit from the sensor: q over 3 ns with 1 ns edges
.param q=0 thit=1
Ihit IN SENSOR pwl(0 0 {thit} 0 {thit+1n} {q/3n} {thit+3n} {q/3n} {thit+4n} 0)

* digital pins: 40 MHz clock, reset released at 20 ns, code 16, no load, no search
.param clock=1 trst=20n tstart=1 cfgload=0 votes=0 c4=1 c3=0 c2=0 c1=0 c0=0
Vclk clk_src 0 pulse(0 {vddd*clock} 5n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src CLK 1k
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
Rrst rst_src RST_N 1k
Vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+1n} {vddd} {tstart+26n} {vddd} {tstart+27n} 0)
Rstart start_src TRIM_START 1k
Vvotes votes_src 0 {votes*vddd}
Rvotes votes_src TRIM_VOTES 1k
Vload load_src 0 {cfgload*vddd}
Rload load_src CFG_LOAD 1k
Vcode4 code4_src 0 {c4*vddd}
Rcode4 code4_src CFG_CODE4 1k
Vcode3 code3_src 0 {c3*vddd}
Rcode3 code3_src CFG_CODE3 1k
Vcode2 code2_src 0 {c2*vddd}
Rcode2 code2_src CFG_CODE2 1k
Vcode1 code1_src 0 {c1*vddd}
Rcode1 code1_src CFG_CODE1 1k
Vcode0 code0_src 0 {c0*vddd}
Rcode0 code0_src CFG_CODE0 1k

xdut VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CLK RST_N TRIM_START TRIM_VOTES
+ CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 HIT TRIM_DONE CODE4 CODE3 CODE2 CODE1 CODE0 pixel

* Placed after the pixel so that the pixel's mismatch draws keep their order. The other 15 outputs stay open:
* an unloaded output rises to VDDA and carries no current, so the supply holds the master's own 2 uA and one pixel.
xmaster VDDA VSSA IREF_MASTER IREF UNUSED2 UNUSED3 UNUSED4 UNUSED5 UNUSED6 UNUSED7 UNUSED8 UNUSED9 UNUSED10
+ UNUSED11 UNUSED12 UNUSED13 UNUSED14 UNUSED15 UNUSED16 col_bias
