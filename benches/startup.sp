leopix startup: supplies ramped from zero until the CSA output settles within 5 mV, pixel without its trim logic in reset
.include ../spice/pixel_analog.spice
.include drive.spice
.include code_pins.spice
.param vth=0.95
* The trim logic would sit in reset through start-up with CODE at 16, which the pins hold here.
.param ramp=1 tramp=1u clock=0 tclk=1 trst=2u

.control
save v(xdut.xcore.VCSA) v(xdut.xcore.xkrum.KT) v(VDDA)
tran 20n 200u uic
let final = v(xdut.xcore.VCSA)[length(time) - 1]
let unsettled = time * (abs(v(xdut.xcore.VCSA) - final) gt 5m)
let settle_us = vecmax(unsettled) * 1e6
let tail_headroom_v = v(VDDA)[length(time) - 1] - v(xdut.xcore.xkrum.KT)[length(time) - 1]
print final settle_us tail_headroom_v
.endc
.end
