leopix recovery: VSF sag and K droop after a 10 fC hit, and a 0.8 fC hit 2 us later, pixel without its idle trim logic
.include ../spice/pixel_analog.spice
.include drive.spice
.include guess.spice
.include code_pins.spice
.param vth=0.95

* second hit from the sensor, in the same shape as the drive's
.param q2=0 thit2=1
Ihit2 IN VSSA pwl(0 0 {thit2} 0 {thit2+1n} {q2/3n} {thit2+3n} {q2/3n} {thit2+4n} 0)

.include calibrate.spice

.control
save v(HIT) v(xdut.xcore.VSF) v(xdut.xcore.xkrum_K)
let t1 = 0.5u
let t2 = t1 + 2u
alterparam q = 10f
alterparam thit = $&t1
alterparam q2 = 0.8f
alterparam thit2 = $&t2
reset
tran 2n 5.6u

meas tran baseline find v(xdut.xcore.VSF) at=0.495u
meas tran vsf_1us find v(xdut.xcore.VSF) at=1.5u
meas tran vsf_2us find v(xdut.xcore.VSF) at=2.5u
meas tran vsf_5us find v(xdut.xcore.VSF) at=5.5u
meas tran k_base find v(xdut.xcore.xkrum_K) at=0.495u
meas tran k_low min v(xdut.xcore.xkrum_K) from=0.5u to=2.5u

* the 10 fC pulse must be over before the second hit, or HIT high there would read as a hit
meas tran first_rise when v(HIT)=0.9 rise=1 from=0.5u to=1.5u
meas tran first_fall when v(HIT)=0.9 fall=1 from=0.5u to=2.5u
meas tran second_peak max v(HIT) from=2.5u to=3.0u
meas tran hit_before min v(HIT) from=2.45u to=2.5u

let sag_1us_mv = (baseline - vsf_1us) * 1e3
let sag_2us_mv = (baseline - vsf_2us) * 1e3
let sag_5us_mv = (baseline - vsf_5us) * 1e3
let k_droop_mv = (k_base - k_low) * 1e3
let tot_10fc_us = (first_fall - first_rise) * 1e6
let second_hit_fires = second_peak gt 0.9
if hit_before gt 0.9
  echo "Error: HIT still high when the second hit arrives"
  quit
end
let vth_v = vth_cal
print vth_v tot_10fc_us sag_1us_mv sag_2us_mv sag_5us_mv k_droop_mv second_hit_fires
.endc
.end
