leopix ground: 10 and 20 mV steps on VSSA and VDDA against the threshold, pixel without its idle trim logic
.include ../spice/pixel_analog.spice
.include drive.spice
.include guess.spice
.include code_pins.spice
.param vth=0.95
.include calibrate.spice

.control
save v(HIT) v(xdut.xcore.VSF) v(xdut.xcore.xdin_VTHF)

* a 2 fC hit for the charge gain, then VSSA up 10 mV, back, up 20 mV, back, and VDDA the same, 2 us apart
setplot const
let first_step = 2u
let gap = 2u
let gain_kept = 0
alterparam q = 2f
alterparam thit = 100n
alterparam ssa_step = 10m
alterparam dda_step = 10m
alterparam tsteps = $&first_step
alterparam tgap = $&gap
reset
let stop = first_step + 8 * gap
tran 1n $&stop 0 5n
let first_step = const.first_step
let gap = const.gap

let difference = v(xdut.xcore.VSF) - v(xdut.xcore.xdin_VTHF)
let quiet = (time gt 1.5u) * (time lt first_step)
let baseline = mean(v(xdut.xcore.VSF) * (time gt 50n) * (time lt 100n)) / mean((time gt 50n) * (time lt 100n))
let peak = vecmax(v(xdut.xcore.VSF) * (time gt 100n) * (time lt first_step))
let charge_gain_mv_fc = (peak - baseline) / 2e-15 * 1e-12
let margin_mv = -mean(difference * quiet) / mean(quiet) * 1e3

* HIT rising edges from the first step on
let above = v(HIT) gt 0.9
let points = length(above)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let later = time[1,points-1]

* Excursion toward firing after each edge: the highest VSF - VTHF before the next edge, over its level in the last
* 200 ns before this one. Every window must hold points, or the figure would be made up.
let excursion = vector(8)
let hits = vector(8)
let k = 0
repeat 8
  let start = first_step + k * gap
  let before = (time gt start - 200n) * (time lt start)
  let after = (time gt start) * (time lt start + gap)
  if mean(before) eq 0 or mean(after) eq 0
    echo "Error: no points in the window of step $&k"
    quit
  end
  let level = mean(difference * before) / mean(before)
  let excursion[k] = (vecmax(difference * after + (after - 1)) - level) * 1e3
  let hits[k] = mean(rising * (later gt start) * (later lt start + gap)) * (points - 1)
  let k = k + 1
end
let gain = charge_gain_mv_fc

let vssa_rise10_mv = excursion[0]
let vssa_fall10_mv = excursion[1]
let vssa_rise20_mv = excursion[2]
let vssa_fall20_mv = excursion[3]
let vdda_rise10_mv = excursion[4]
let vdda_fall10_mv = excursion[5]
let vdda_rise20_mv = excursion[6]
let vdda_fall20_mv = excursion[7]
let vssa_rise10_fc = excursion[0] / gain
let vssa_fall10_fc = excursion[1] / gain
let vssa_rise20_fc = excursion[2] / gain
let vssa_fall20_fc = excursion[3] / gain
let vdda_rise10_fc = excursion[4] / gain
let vdda_fall10_fc = excursion[5] / gain
let vdda_rise20_fc = excursion[6] / gain
let vdda_fall20_fc = excursion[7] / gain
let false_hits = hits[0] + hits[1] + hits[2] + hits[3] + hits[4] + hits[5] + hits[6] + hits[7]
let false_hits_20mv = hits[2] + hits[3] + hits[6] + hits[7]
let vth_v = vth_cal
print vth_v charge_gain_mv_fc margin_mv
print vssa_rise10_mv vssa_fall10_mv vssa_rise20_mv vssa_fall20_mv vdda_rise10_mv vdda_fall10_mv vdda_rise20_mv vdda_fall20_mv
print vssa_rise10_fc vssa_fall10_fc vssa_rise20_fc vssa_fall20_fc vdda_rise10_fc vdda_fall10_fc vdda_rise20_fc vdda_fall20_fc
print false_hits false_hits_20mv

* The sensor returned to the board's ground instead: the VSSA steps alone, no hit
let const.gain_kept = gain
setplot const
alterparam q = 0
alterparam dda_step = 0
alterparam sensor_ground = 1
reset
let stop = first_step + 4 * gap
tran 1n $&stop 0 5n
let first_step = const.first_step
let gap = const.gap

let difference = v(xdut.xcore.VSF) - v(xdut.xcore.xdin_VTHF)
let above = v(HIT) gt 0.9
let points = length(above)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let later = time[1,points-1]
let ground_hits = mean(rising * (later gt first_step)) * (points - 1)
let excursion = vector(4)
let k = 0
repeat 4
  let start = first_step + k * gap
  let before = (time gt start - 200n) * (time lt start)
  let after = (time gt start) * (time lt start + gap)
  if mean(before) eq 0 or mean(after) eq 0
    echo "Error: no points in the window of step $&k with the sensor on ground"
    quit
  end
  let level = mean(difference * before) / mean(before)
  let excursion[k] = (vecmax(difference * after + (after - 1)) - level) * 1e3
  let k = k + 1
end
let gain = const.gain_kept
let ground_vssa_rise10_mv = excursion[0]
let ground_vssa_fall10_mv = excursion[1]
let ground_vssa_rise20_mv = excursion[2]
let ground_vssa_fall20_mv = excursion[3]
let ground_vssa_rise10_fc = excursion[0] / gain
let ground_vssa_fall10_fc = excursion[1] / gain
let ground_vssa_rise20_fc = excursion[2] / gain
let ground_vssa_fall20_fc = excursion[3] / gain
print ground_vssa_rise10_mv ground_vssa_fall10_mv ground_vssa_rise20_mv ground_vssa_fall20_mv
print ground_vssa_rise10_fc ground_vssa_fall10_fc ground_vssa_rise20_fc ground_vssa_fall20_fc
print ground_hits
.endc
.end
