leopix runt: HIT on a charge sweep through the threshold, 0.50 to 0.80 fC in 0.01 fC steps, pixel without its logic
.include ../spice/pixel_analog.spice
.include drive.spice
.include guess.spice
.include code_pins.spice
.param vth=0.95
.include calibrate.spice

* one hit every period, each shaped as the drive's own (q over 3 ns with 1 ns edges)
.param tfirst=300n period=2.5u
Isweep00 IN VSSA pulse(0 {0.50f/3n} {tfirst+0*period} 1n 1n 2n 1)
Isweep01 IN VSSA pulse(0 {0.51f/3n} {tfirst+1*period} 1n 1n 2n 1)
Isweep02 IN VSSA pulse(0 {0.52f/3n} {tfirst+2*period} 1n 1n 2n 1)
Isweep03 IN VSSA pulse(0 {0.53f/3n} {tfirst+3*period} 1n 1n 2n 1)
Isweep04 IN VSSA pulse(0 {0.54f/3n} {tfirst+4*period} 1n 1n 2n 1)
Isweep05 IN VSSA pulse(0 {0.55f/3n} {tfirst+5*period} 1n 1n 2n 1)
Isweep06 IN VSSA pulse(0 {0.56f/3n} {tfirst+6*period} 1n 1n 2n 1)
Isweep07 IN VSSA pulse(0 {0.57f/3n} {tfirst+7*period} 1n 1n 2n 1)
Isweep08 IN VSSA pulse(0 {0.58f/3n} {tfirst+8*period} 1n 1n 2n 1)
Isweep09 IN VSSA pulse(0 {0.59f/3n} {tfirst+9*period} 1n 1n 2n 1)
Isweep10 IN VSSA pulse(0 {0.60f/3n} {tfirst+10*period} 1n 1n 2n 1)
Isweep11 IN VSSA pulse(0 {0.61f/3n} {tfirst+11*period} 1n 1n 2n 1)
Isweep12 IN VSSA pulse(0 {0.62f/3n} {tfirst+12*period} 1n 1n 2n 1)
Isweep13 IN VSSA pulse(0 {0.63f/3n} {tfirst+13*period} 1n 1n 2n 1)
Isweep14 IN VSSA pulse(0 {0.64f/3n} {tfirst+14*period} 1n 1n 2n 1)
Isweep15 IN VSSA pulse(0 {0.65f/3n} {tfirst+15*period} 1n 1n 2n 1)
Isweep16 IN VSSA pulse(0 {0.66f/3n} {tfirst+16*period} 1n 1n 2n 1)
Isweep17 IN VSSA pulse(0 {0.67f/3n} {tfirst+17*period} 1n 1n 2n 1)
Isweep18 IN VSSA pulse(0 {0.68f/3n} {tfirst+18*period} 1n 1n 2n 1)
Isweep19 IN VSSA pulse(0 {0.69f/3n} {tfirst+19*period} 1n 1n 2n 1)
Isweep20 IN VSSA pulse(0 {0.70f/3n} {tfirst+20*period} 1n 1n 2n 1)
Isweep21 IN VSSA pulse(0 {0.71f/3n} {tfirst+21*period} 1n 1n 2n 1)
Isweep22 IN VSSA pulse(0 {0.72f/3n} {tfirst+22*period} 1n 1n 2n 1)
Isweep23 IN VSSA pulse(0 {0.73f/3n} {tfirst+23*period} 1n 1n 2n 1)
Isweep24 IN VSSA pulse(0 {0.74f/3n} {tfirst+24*period} 1n 1n 2n 1)
Isweep25 IN VSSA pulse(0 {0.75f/3n} {tfirst+25*period} 1n 1n 2n 1)
Isweep26 IN VSSA pulse(0 {0.76f/3n} {tfirst+26*period} 1n 1n 2n 1)
Isweep27 IN VSSA pulse(0 {0.77f/3n} {tfirst+27*period} 1n 1n 2n 1)
Isweep28 IN VSSA pulse(0 {0.78f/3n} {tfirst+28*period} 1n 1n 2n 1)
Isweep29 IN VSSA pulse(0 {0.79f/3n} {tfirst+29*period} 1n 1n 2n 1)
Isweep30 IN VSSA pulse(0 {0.80f/3n} {tfirst+30*period} 1n 1n 2n 1)
.control
save v(HIT) v(vddd_src)
alterparam q = 0
reset
setplot const
let logic_high = 0
let period = 2.5u
let stop = 300n + 31 * period
let peaks = vector(31)
let widths = vector(31)
let edges = 0
let k = 0
tran 0.2n $&stop 0 1n
let const.logic_high = v(vddd_src)[0]

* each hit in its own window
repeat 31
  let t0 = 300n + k * period
  let t1 = t0 + period
  let peak = -1
  meas tran peak max v(HIT) from=$&t0 to=$&t1
  if peak lt 0
    echo "Error: no HIT peak measured after hit $&k"
    quit
  end
  let const.peaks[k] = peak
  let const.widths[k] = 0
  let half = logic_high / 2
  if peak gt half
    let up = -1
    let down = -1
    meas tran up when v(HIT)=$&half rise=1 from=$&t0 to=$&t1
    meas tran down when v(HIT)=$&half fall=1 from=$&t0 to=$&t1
    if up lt 0 or down lt up
      echo "Error: HIT did not return below half VDDD after hit $&k"
      quit
    end
    let const.widths[k] = (down - up) * 1e9
  end
  let const.k = k + 1
end

* rising edges through 10% of VDDD over the whole run, to catch a pulse that splits
let above = v(HIT) gt 0.1 * logic_high
let points = length(above)
let rising = above[1,points-1] - above[0,points-2]
let const.edges = mean(rising gt 0.5) * (points - 1)

setplot const
let fired = peaks gt 0.1 * logic_high
let pulses = mean(fired) * 31
let full_pulses = mean(peaks gt 0.9 * logic_high) * 31
let lowest_peak_v = 0
let narrowest_width_ns = 0
if pulses gt 0
  let lowest_peak_v = vecmin(peaks + (1 - fired) * 10)
  let narrowest_width_ns = vecmin(widths + (1 - fired) * 1e3)
end
let lowest_peak_share = lowest_peak_v / logic_high
let split_pulses = edges - pulses
let vth_v = vth_cal
print vth_v pulses full_pulses edges split_pulses
print lowest_peak_v lowest_peak_share narrowest_width_ns
.endc
.end
