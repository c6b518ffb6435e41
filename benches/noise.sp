leopix noise: ENC from the integrated .noise output at the discriminator input over the charge gain
.include ../spice/pixel.spice
.include drive.spice
.param vth=1.2

.control
setplot const
let noise_v = 0
noise v(xdut.xcore.VSF, xdut.xcore.xdin.VTHF) vref dec 20 1k 1g
setplot noise2
let const.noise_v = onoise_total

save v(xdut.xcore.VSF)
alterparam q = 2f
alterparam thit = 100n
reset
tran 0.5n 600n
meas tran baseline find v(xdut.xcore.VSF) at=95n
meas tran peak max v(xdut.xcore.VSF) from=100n to=600n
let gain_v_per_c = (peak - baseline) / 2e-15
let enc_e = noise_v / gain_v_per_c / 1.602177e-19
let noise_mv = noise_v * 1e3
print noise_mv enc_e
.endc
.end
