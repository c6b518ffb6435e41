leopix power: average supply power, idle with the clock running
.include ../spice/pixel.spice
.include drive.spice
.include guess.spice
.param vth=0.95
* KLU solves the pixel's 10,895 equations about twice as fast as the default solver
.option klu

.control
save i(vdda) i(vddd) v(vdda_src) v(vddd_src)
tran 1n 600n
let supply = -(v(vdda_src) * i(vdda) + v(vddd_src) * i(vddd))
* IREF is drawn from vdda_src and the bias master sits on VDDA, so i(vdda) holds both
meas tran supply_w avg supply from=100n to=600n
meas tran digital_a avg i(vddd) from=100n to=600n
let power_uw = supply_w * 1e6
let digital_ua = -digital_a * 1e6
print power_uw digital_ua
.endc
.end
