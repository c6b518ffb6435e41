leopix pixel: a 2 fC hit from the sensor model to the discriminator edge
.include ../spice/pixel.spice
.include drive.spice
.include guess.spice
.param vth=0.95
* KLU solves the pixel's 10,895 equations about twice as fast as the default solver
.option klu
.include calibrate.spice

.control
save v(HIT) v(xdut.xcore.VSF) v(VDDD)
alterparam q=2f
alterparam thit=40n
reset
tran 2n 500n
let above = v(HIT) gt v(VDDD) / 2
let points = length(above)
let rising = above[1,points-1] - above[0,points-2]
let hits = mean(rising gt 0.5) * (points - 1)
meas tran baseline find v(xdut.xcore.VSF) at=35n
meas tran peak max v(xdut.xcore.VSF) from=40n to=500n
meas tran edge when v(HIT)=0.9 rise=1 from=40n
let charge_gain_mv_fc = (peak - baseline) / 2e-3
let edge_ns = (edge - 40n) * 1e9
let vth_v = vth_cal
print vth_v hits charge_gain_mv_fc edge_ns
.endc
.end
