leopix tot: time over threshold from 1 to 8 fC and time walk from 1.5 to 8 fC, pixel without its idle trim logic
.include ../spice/pixel_analog.spice
.include drive.spice
.include guess.spice
.include code_pins.spice
.param vth=0.95
.include calibrate.spice

.control
save v(HIT) v(xdut.xcore.VSF) v(xdut.xcore.xdin_VTHF)
setplot const
let tots = vector(8)
let edges = vector(8)
let count = 0
foreach charge 1f 2f 3f 4f 5f 6f 7f 8f
  alterparam q = $charge
  alterparam thit=100n
  reset
  let stop = 500n + $charge * 1e8
  tran 1n $&stop
  wrdata pulse_{$charge}c.dat v(xdut.xcore.VSF) v(xdut.xcore.xdin_VTHF) v(HIT)
  meas tran rise when v(HIT)=0.9 rise=1 from=100n
  meas tran fall when v(HIT)=0.9 fall=1 from=100n
  let const.tots[count] = (fall - rise) * 1e6
  let const.edges[count] = (rise - 100n) * 1e9
  let const.count = count + 1
end

alterparam q = 1.5f
reset
tran 1n 500n
meas tran rise when v(HIT)=0.9 rise=1 from=100n
let walk_ns = (rise - 100n) * 1e9 - edges[7]

let steps = tots[1,7] - tots[0,6]
let monotonic = vecmin(steps) gt 0
let tot_1fc_us = tots[0]
let tot_2fc_us = tots[1]
let tot_3fc_us = tots[2]
let tot_4fc_us = tots[3]
let tot_5fc_us = tots[4]
let tot_6fc_us = tots[5]
let tot_7fc_us = tots[6]
let tot_8fc_us = tots[7]
let edge_1fc_ns = edges[0]
let edge_2fc_ns = edges[1]
let edge_4fc_ns = edges[3]
let edge_8fc_ns = edges[7]
let vth_v = vth_cal
print vth_v tot_1fc_us tot_2fc_us tot_3fc_us tot_4fc_us tot_5fc_us tot_6fc_us tot_7fc_us tot_8fc_us
print edge_1fc_ns edge_2fc_ns edge_4fc_ns edge_8fc_ns monotonic walk_ns
.endc
.end
