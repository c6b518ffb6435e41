leopix pixel: a 2 fC hit from the sensor model to the discriminator edge
.include ../spice/pixel.spice
.include drive.spice
.param vth=0.95 thit=100n

.control
save v(HIT) v(xdut.xcore.VSF) v(VDDD)

* VTH for a 0.6 fC threshold at code 16
alterparam q=0.6f
reset
setplot const
let low = 0.80
let high = 1.10
let vth_cal = 0
repeat 8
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
alter vth dc = vth_cal

* the 2 fC hit
alterparam q=2f
reset
tran 0.5n 1.2u
let above = v(HIT) gt v(VDDD) / 2
let points = length(above)
let rising = above[1,points-1] - above[0,points-2]
let hits = mean(rising gt 0.5) * (points - 1)
meas tran baseline find v(xdut.xcore.VSF) at=95n
meas tran peak max v(xdut.xcore.VSF) from=100n to=1.2u
meas tran edge when v(HIT)=0.9 rise=1 from=100n
let charge_gain_mv_fc = (peak - baseline) / 2e-3
let edge_ns = (edge - 100n) * 1e9
let vth_v = vth_cal
print vth_v hits charge_gain_mv_fc edge_ns
.endc
.end
