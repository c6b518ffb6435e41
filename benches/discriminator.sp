leopix discriminator: pulse against DC threshold, on the analog pixel with the trim logic's instance left out
.include ../spice/pixel_analog.spice

.include drive.spice
.include guess.spice

.include code_pins.spice

.param vth=0.95

.control
* bisect VTH until a 0.6 fC hit at code 16 just fires, as benches/calibrate.spice does, to 0.04 mV
save v(HIT)
alterparam q = 0.6f
alterparam thit = 100n
reset
setplot const
let low = 0.80
let high = 1.10
let vth_cal = 0
let logic_high = 0
let amplitude = 0
let follower_cal = 0
let start = 0
let stop = 0
let levels = vector(3)
let k = 0
let flip16 = 0
let flip15 = 0
let flip17 = 0
let first_stage_gain = 0
let first_stage_pole_mhz = 0
let first_stage_pole_ns = 0
repeat 13
  let mid = (low + high) / 2
  alter vth dc = mid
  tran 1n 300n
  if vecmax(v(HIT)) gt 0.9
    let const.low = mid
  else
    let const.high = mid
  end
end
let const.vth_cal = (low + high) / 2
if const.high - const.low gt 1e-4 or vth_cal lt 0.801 or vth_cal gt 1.099
  echo "Error: VTH bisection ended at the edge of its range"
  quit
end
alter vth dc = vth_cal

* test pulse height at the pair
save v(HIT) v(xdut.xcore.VSF) v(vddd_src)
tran 1n 300n
let const.logic_high = v(vddd_src)[0]
let baseline = -1e3
let peak = -1e3
meas tran baseline find v(xdut.xcore.VSF) at=95n
meas tran peak max v(xdut.xcore.VSF) from=100n to=300n
if baseline lt -1e2 or peak lt -1e2
  echo "Error: the test pulse was not measured"
  quit
end
let const.amplitude = peak - baseline

* Every DC point of this pixel takes a gmin-stepped operating point, so the sweeps are kept short.
* They need no reset: the hit source is zero at DC, and the code sources are altered
save v(xdut.xdisc.X) v(xdut.xcore.xdin_VTHF) v(VDDA)
let const.start = vth_cal - 0.1
let const.stop = vth_cal + 0.01
dc vth $&start $&stop 5m
let mid = v(xdut.xdisc.X) - v(VDDA) / 2
let rough = -1e3
let follower_cal = -1e3
meas dc rough when mid=0 cross=1
meas dc follower_cal find v(xdut.xcore.xdin_VTHF) at=vth_cal
if rough lt -1e2 or follower_cal lt -1e2
  echo "Error: code 16 did not flip in the coarse sweep"
  quit
end
let const.follower_cal = follower_cal

* fine sweeps at codes 15, 16 and 17
let const.start = rough - 0.009
let const.stop = rough + 0.009
foreach code 15 16 17
  let bits = $code
  alter vcode_dc4 dc = floor(bits / 16) * logic_high
  alter vcode_dc3 dc = (floor(bits / 8) % 2) * logic_high
  alter vcode_dc2 dc = (floor(bits / 4) % 2) * logic_high
  alter vcode_dc1 dc = (floor(bits / 2) % 2) * logic_high
  alter vcode_dc0 dc = (bits % 2) * logic_high
  dc vth $&start $&stop 0.3m
  let mid = v(xdut.xdisc.X) - v(VDDA) / 2
  let flip = -1e3
  let follower = -1e3
  meas dc flip when mid=0 cross=1
  meas dc follower find v(xdut.xcore.xdin_VTHF) at=flip
  if flip lt -1e2 or follower lt -1e2
    echo "Error: code $code did not flip in its fine sweep"
    quit
  end
  let const.levels[k] = follower_cal - follower
  if $code = 15
    let const.flip15 = flip
  end
  if $code = 16
    let const.flip16 = flip
  end
  if $code = 17
    let const.flip17 = flip
  end
  let const.k = k + 1
end

setplot const
let lsb = (levels[0] - levels[2]) / 2
let lsb_mv = lsb * 1e3
let dc_threshold_mv = levels[1] * 1e3
let test_amplitude_mv = amplitude * 1e3
let pulse_minus_dc_lsb = (amplitude - levels[1]) / lsb

* every code at DC, in a window around the step that codes 15 to 17 give
let vth_step = (flip17 - flip15) / 2
let flips = vector(32)
let missing = 0
let c = 0
repeat 32
  alter vcode_dc4 dc = floor(c / 16) * logic_high
  alter vcode_dc3 dc = (floor(c / 8) % 2) * logic_high
  alter vcode_dc2 dc = (floor(c / 4) % 2) * logic_high
  alter vcode_dc1 dc = (floor(c / 2) % 2) * logic_high
  alter vcode_dc0 dc = (c % 2) * logic_high
  let const.start = flip16 + vth_step * (c - 16) - 0.012
  let const.stop = flip16 + vth_step * (c - 16) + 0.012
  dc vth $&start $&stop 0.5m
  let mid = v(xdut.xdisc.X) - v(VDDA) / 2
  let flip = -1e3
  meas dc flip when mid=0 cross=1
  if flip lt -1e2
    let const.missing = missing + 1
  end
  let const.flips[c] = flip
  let const.c = c + 1
end
setplot const
let steps = (flips[1,31] - flips[0,30]) / vth_step
let code_step_min_lsb = vecmin(steps)
let code_step_max_lsb = vecmax(steps)
let codes_missing = missing

* first-stage response at code 16 with VTH at its DC flip
alter vcode_dc4 dc = logic_high
alter vcode_dc3 dc = 0
alter vcode_dc2 dc = 0
alter vcode_dc1 dc = 0
alter vcode_dc0 dc = 0
alter vth dc = flip16
alter @vref[acmag] = 0
alter @vth[acmag] = 1
save v(xdut.OUTA) v(xdut.OUTB) v(xdut.xcore.VSF) v(xdut.xcore.xdin_VTHF)
ac dec 40 100k 10g
let response = mag((v(xdut.OUTB) - v(xdut.OUTA)) / (v(xdut.xcore.xdin_VTHF) - v(xdut.xcore.VSF)))
let gain = response[0]
let relative = response / gain
let corner_hz = -1
meas ac corner_hz when relative=0.70711 fall=1
if corner_hz lt 0
  echo "Error: the first-stage response has no corner"
  quit
end
let const.first_stage_gain = gain
let const.first_stage_pole_mhz = corner_hz / 1e6
let const.first_stage_pole_ns = 1e9 / (2 * pi * corner_hz)

setplot const
let vth_v = vth_cal
print vth_v test_amplitude_mv dc_threshold_mv lsb_mv pulse_minus_dc_lsb
print first_stage_gain first_stage_pole_mhz first_stage_pole_ns
print codes_missing code_step_min_lsb code_step_max_lsb
.endc
.end
