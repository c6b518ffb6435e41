leopix ripple: no false hit at a 0.6 fC threshold with 30 mV, 40 MHz ripple on VDDD and VSSD
.include ../spice/pixel.spice
.include drive.spice
.include guess.spice
.param vth=0.95
* KLU solves the pixel's 10,895 equations about twice as fast as the default solver
.option klu
.include calibrate.spice

.control
save v(HIT) v(VDDD)
alterparam q = 0
alterparam ripple = 30m
reset
tran 1n 1u
let above = v(HIT) gt 0.9
let points = length(above)
let rising = above[1,points-1] - above[0,points-2]
let false_hits = mean(rising gt 0.5) * (points - 1)
meas tran ripple_pp pp v(VDDD) from=100n to=1u
let vth_v = vth_cal
print vth_v false_hits ripple_pp
.endc
.end
