leopix noise: ENC from .noise at the discriminator input over the charge gain, on the pixel without its trim logic
.include ../spice/pixel_analog.spice
.include ../build/netlist/col_bias.spice
.include drive.spice
.include code_pins.spice
.param vth=1.2
* every device current, so that the report can find the input device in a schematic or extracted core
.options savecurrents
* The operating point converges directly at every corner only from a close guess on VCSA, IN and the Krummenacher
* node K, and IN and K move by tens of millivolts over the corners, so the guess comes from the settled transient.
* The first values are those of benches/guess.spice.
.param vcsaguess={vref} inguess=0.6 kguess=0.57
.nodeset v(xdut.xcore.VCSA)={vcsaguess} v(IN)={inguess} v(xdut.xcore.xkrum_K)={kguess}

.control
* every current at the last point of a transient that stops before the hit
alterparam q = 2f
alterparam thit = 100n
reset
tran 0.5n 95n
set filetype=ascii
write noise_tran.raw
meas tran vcsa_last find v(xdut.xcore.VCSA) at=95n
meas tran in_last find v(IN) at=95n
meas tran k_last find v(xdut.xcore.xkrum_K) at=95n
alterparam vcsaguess = $&vcsa_last
alterparam inguess = $&in_last
alterparam kguess = $&k_last
reset

* The .noise result is only as good as its operating point, so the bench fails unless the operating point
* agrees with the settled transient before the hit.
op
let vcsa_op = v(xdut.xcore.VCSA)
let vsf_op = v(xdut.xcore.VSF)
let in_op = v(IN)
write noise_op.raw

setplot const
let noise_v = 0
noise v(xdut.xcore.VSF, xdut.xcore.xdin_VTHF) vref dec 20 1k 1g 1
setplot noise2
let const.noise_v = onoise_total
print all > noise_devices.txt

reset
tran 0.5n 600n
meas tran baseline find v(xdut.xcore.VSF) at=95n
meas tran vcsa_tran find v(xdut.xcore.VCSA) at=95n
meas tran in_tran find v(IN) at=95n
meas tran peak max v(xdut.xcore.VSF) from=100n to=600n
let vsf_op = op1.vsf_op
let vcsa_op = op1.vcsa_op
let in_op = op1.in_op
if abs(vsf_op - baseline) gt 2m or abs(vcsa_op - vcsa_tran) gt 2m or abs(in_op - in_tran) gt 2m
  echo "Error: the .noise operating point differs from the settled transient"
  print vsf_op baseline vcsa_op vcsa_tran in_op in_tran
  quit
end
let gain_v_per_c = (peak - baseline) / 2e-15
let charge_gain_mv_fc = gain_v_per_c * 1e-12
let enc_e = noise_v / gain_v_per_c / 1.602177e-19
let noise_mv = noise_v * 1e3
print vcsa_op vcsa_tran vsf_op baseline in_op in_tran noise_mv charge_gain_mv_fc enc_e
.endc
.end
