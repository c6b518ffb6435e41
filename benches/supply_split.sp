leopix supply split: hits of 2 and 8 fC with VDDA at 1.62 V and VDDD at 1.98 V, VTH set with both at 1.8 V
.include ../spice/pixel_analog.spice
.include drive.spice
.include guess.spice
.include code_pins.spice
.param vth=0.95

* the trim logic's hit input and its wire
Chit HIT VSSD 5f

* the 8 fC hit, shaped as the drive's own; the drive's source gives the 2 fC one
.param q8=0 thit8=1.1u
Ihit8 IN SENSOR pwl(0 0 {thit8} 0 {thit8+1n} {q8/3n} {thit8+3n} {q8/3n} {thit8+4n} 0)

* A tester sets VTH once per chip with both supplies at nominal, so the calibration runs at 1.8 V.
.control
alterparam vdd = 1.8
alterparam vddd = 1.8
.endc
.include calibrate.spice

.control
save v(HIT) v(xdut.xdisc.Z)
setplot const
let vth_nominal_v = vth_cal
let vdda_v = 1.62
let vddd_v = 1.98
let half = vddd_v / 2
let stop = 3.5u

* both hits with the supplies split
alterparam vdd = $&vdda_v
alterparam vddd = $&vddd_v
alterparam q = 2f
alterparam thit = 100n
alterparam q8 = 8f
reset
tran 1n $&stop
let above = v(HIT) gt half
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let rises = mean(steps gt 0.5) * (points - 1)
let falls = mean(steps lt -0.5) * (points - 1)
let high_at_end = above[points-1]

* a pulse counts once it has risen and fallen again
let pulses = falls
if rises lt falls
  let pulses = rises
end

* ToT at 8 fC from HIT's rise after that hit, or from the hit itself where HIT is still high, to its fall; while
* HIT stays high it runs to the end of the run, so the figure is then a lower bound
let start8 = 1.1u
meas tran level8 find v(HIT) at=1.1u
if level8 lt half
  meas tran start8 when v(HIT)=$&half rise=1 from=1.1u
end
let end8 = stop
if high_at_end lt 0.5
  meas tran end8 when v(HIT)=$&half fall=last from=1.1u
end
let tot_8fc_us = (end8 - start8) * 1e6
print vth_nominal_v rises falls pulses high_at_end tot_8fc_us
.endc

* Z's idle level against the Schmitt stage's release, with VTH set again at the split supplies
.control
alterparam q = 0
alterparam q8 = 0
.endc
.include calibrate.spice

.control
save v(HIT) v(xdut.xdisc.Z)
setplot const
let vth_split_v = vth_cal
alterparam q = 2f
alterparam thit = 100n
reset
tran 1n 1.5u
meas tran z_idle_v find v(xdut.xdisc.Z) at=95n
meas tran release when v(HIT)=$&half fall=1 from=100n
meas tran schmitt_fall_v find v(xdut.xdisc.Z) at=$&release
let z_margin_v = schmitt_fall_v - z_idle_v
print vth_split_v z_idle_v schmitt_fall_v z_margin_v
.endc
.end
