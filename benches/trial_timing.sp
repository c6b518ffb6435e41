leopix trial timing: hit delay and recovery of one 0.6 fC test injection, without the trim logic
.include ../spice/core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dac5.spice
.include ../build/netlist/discriminator.spice
.include ../build/netlist/inject.spice
.include ../build/netlist/vth_filter.spice

* the analog part of the pixel, wired as in the pixel level
xbias VDDA VSSA IREF VBP VCP VCN VBK VBD bias
xcore VDDA VSSA IN VREF VTH_LOCAL IREF VBP VCP VCN VBK OUTA OUTB core
xdac VDDA VSSA VDDD VSSD VBD CODE4 CODE3 CODE2 CODE1 CODE0 OUTA OUTB dac5
xdisc VDDA VSSA VDDD VSSD OUTA OUTB IREF HIT discriminator
xinj VDDD VSSD IN INJ VCALH VCALL inject
xvth VSSA VTH VTH_LOCAL vth_filter
xload HIT VSSD VSSD VDDD VDDD HIT_B sky130_fd_sc_hd__inv_1

* column bias master, last so that the blocks' mismatch draws keep their order; the other outputs stay open
xmaster VDDA VSSA IREF_MASTER IREF UNUSED2 UNUSED3 UNUSED4 UNUSED5 UNUSED6 UNUSED7 UNUSED8 UNUSED9 UNUSED10
+ UNUSED11 UNUSED12 UNUSED13 UNUSED14 UNUSED15 UNUSED16 col_bias

* supplies and references
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 1
Vssa VSSA_src 0 0
Rssa VSSA_src VSSA 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Vssd vssd_src 0 0
Rssd vssd_src VSSD 1
Iref vdda_src IREF_MASTER 1u
.param vth=0.95 vcall=0.6 vcalh=0.717187
Vref vref_src 0 0.9
Rref vref_src VREF 1k
Vth vth_src 0 {vth}
Rth vth_src VTH 1k
Vcalh vcalh_src 0 {vcalh}
Rcalh vcalh_src VCALH 1k
Vcall vcall_src 0 {vcall}
Rcall vcall_src VCALL 1k
Csensor IN VSSA 100f

* trim logic outputs as the pins see them: 1 kOhm and 1 ns edges
* A code step from code to next at tcode, and one injection from tinj to tinj + twidth.
* twidth is the trim logic's INJ pulse, INJECT_STEPS steps of four cycles.
.param code=16 next=16 tcode=1 tinj=1u twidth=200n
.param tend={tinj+twidth}
Vinj inj_src 0 pwl(0 0 {tinj} 0 {tinj+1n} {vddd} {tend} {vddd} {tend+1n} 0)
Rinj inj_src INJ 1k
Vcode4 code4_src 0 pwl(0 {vddd*(floor(code/16)-2*floor(code/32))} {tcode} {vddd*(floor(code/16)-2*floor(code/32))} {tcode+1n} {vddd*(floor(next/16)-2*floor(next/32))})
Rcode4 code4_src CODE4 1k
Vcode3 code3_src 0 pwl(0 {vddd*(floor(code/8)-2*floor(code/16))} {tcode} {vddd*(floor(code/8)-2*floor(code/16))} {tcode+1n} {vddd*(floor(next/8)-2*floor(next/16))})
Rcode3 code3_src CODE3 1k
Vcode2 code2_src 0 pwl(0 {vddd*(floor(code/4)-2*floor(code/8))} {tcode} {vddd*(floor(code/4)-2*floor(code/8))} {tcode+1n} {vddd*(floor(next/4)-2*floor(next/8))})
Rcode2 code2_src CODE2 1k
Vcode1 code1_src 0 pwl(0 {vddd*(floor(code/2)-2*floor(code/4))} {tcode} {vddd*(floor(code/2)-2*floor(code/4))} {tcode+1n} {vddd*(floor(next/2)-2*floor(next/4))})
Rcode1 code1_src CODE1 1k
Vcode0 code0_src 0 pwl(0 {vddd*(code-2*floor(code/2))} {tcode} {vddd*(code-2*floor(code/2))} {tcode+1n} {vddd*(next-2*floor(next/2))})
Rcode0 code0_src CODE0 1k

.control
save v(HIT) v(INJ) v(xcore.VSF) v(xcore.xdin_VTHF) v(OUTA) v(OUTB)

* VTH where the test injection at code 16 just fires within the trial's INJ pulse
reset
setplot const
let low = 0.80
let high = 1.10
let vth_cal = 0
let vth_overdrive = 0
let tolerance = 0.25m
* the same time step as the runs below, since 11 halvings leave VTH within 0.15 mV of the threshold
repeat 11
  let mid = (low + high) / 2
  alter vth dc = mid
  tran 0.5n 1.4u
  if vecmax(v(HIT)) gt 0.9
    let const.low = mid
  else
    let const.high = mid
  end
end
let const.vth_cal = low
let const.vth_overdrive = low - 3m
alterparam vth = $&vth_cal

* hit delay just above threshold, and with VTH 3 mV lower (about one LSB at the pair)
* Recovery: time after INJ falls until VSF - VTHF stays within a tenth of an LSB of its value before INJ.
reset
tran 0.5n 6u
let difference = v(xcore.VSF) - v(xcore.xdin_VTHF)
meas tran before find difference at=990n
meas tran hit16 when v(HIT)=0.9 rise=1 from=1u
let outside = (abs(difference - before) gt tolerance) * (time gt 1.2005u)
let last_outside = vecmax(time * outside)
let hit_delay_code16_ns = (hit16 - 1.0005u) * 1e9
let recover_ns = (last_outside - 1.2005u) * 1e9
let unsettled_at_end = vecmax(outside * (time gt 5.9u))
let vth_v = vth_cal
print vth_v hit_delay_code16_ns recover_ns unsettled_at_end

alterparam vth = $&vth_overdrive
reset
tran 0.5n 1.6u
meas tran hit_overdrive when v(HIT)=0.9 rise=1 from=1u
let hit_delay_overdrive_ns = (hit_overdrive - 1.0005u) * 1e9
print hit_delay_overdrive_ns
alterparam vth = $&vth_cal

* threshold settling after the largest code step of a search, 16 to 24, with no injection
alterparam code = 16
alterparam next = 24
alterparam tcode = 1u
alterparam tinj = 10u
reset
tran 0.5n 3u
let first = v(OUTA) - v(OUTB)
meas tran start_level find first at=990n
meas tran end_level find first at=3u
let step_tolerance = abs(end_level - start_level) / 80
let moving = (abs(first - end_level) gt step_tolerance) * (time gt 1.0005u)
let code_settle_ns = (vecmax(time * moving) - 1.0005u) * 1e9
print code_settle_ns
.endc
.end
