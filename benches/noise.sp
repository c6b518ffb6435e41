leopix noise: ENC from .noise at the discriminator input over the charge gain, on the pixel without its trim logic
.include ../spice/pixel_analog.spice
.include drive.spice
.include code_pins.spice
.param vth=1.2

.control
* The .noise result is only as good as its operating point, so the bench fails unless the operating point
* agrees with the settled transient before the hit.
op
let vcsa_op = v(xdut.xcore.VCSA)
let vsf_op = v(xdut.xcore.VSF)
let in_op = v(IN)
let input_ua_op = @m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6

setplot const
let noise_v = 0
noise v(xdut.xcore.VSF, xdut.xcore.xdin.VTHF) vref dec 20 1k 1g 1
setplot noise2
let const.noise_v = onoise_total
print all > noise_devices.txt

* the input device's current at the last point of a transient that stops before the hit
alterparam q = 2f
alterparam thit = 100n
reset
setplot const
let input_ua = 0
tran 0.5n 95n
let const.input_ua = @m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6

save v(xdut.xcore.VSF) v(xdut.xcore.VCSA) v(IN)
reset
tran 0.5n 600n
meas tran baseline find v(xdut.xcore.VSF) at=95n
meas tran vcsa_tran find v(xdut.xcore.VCSA) at=95n
meas tran in_tran find v(IN) at=95n
meas tran peak max v(xdut.xcore.VSF) from=100n to=600n
let vsf_op = op1.vsf_op
let vcsa_op = op1.vcsa_op
let in_op = op1.in_op
let input_ua_op = op1.input_ua_op
if abs(vsf_op - baseline) gt 2m or abs(vcsa_op - vcsa_tran) gt 2m or abs(in_op - in_tran) gt 2m or abs(input_ua_op - input_ua) gt 0.01
  echo "Error: the .noise operating point differs from the settled transient"
  print vsf_op baseline vcsa_op vcsa_tran in_op in_tran input_ua_op input_ua
  quit
end
let gain_v_per_c = (peak - baseline) / 2e-15
let enc_e = noise_v / gain_v_per_c / 1.602177e-19
let noise_mv = noise_v * 1e3
print vcsa_op vcsa_tran vsf_op baseline in_op in_tran input_ua_op input_ua noise_mv enc_e
.endc
.end
