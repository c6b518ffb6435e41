leopix leakage: discriminator-input baseline with 2 nA of sensor leakage against none, pixel without its idle trim logic
.include ../spice/pixel_analog.spice
.include drive.spice
.include guess.spice
.include code_pins.spice
.param vth=0.95

.control
setplot const
let baseline_0na = 0
op
let const.baseline_0na = v(xdut.xcore.VSF)
alterparam ileak = 2n
reset
op
let baseline_2na = v(xdut.xcore.VSF)
let baseline_shift_mv = abs(baseline_2na - baseline_0na) * 1e3
print baseline_0na baseline_2na baseline_shift_mv
.endc
.end
