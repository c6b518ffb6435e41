* VTH calibration: bisect VTH until a 0.6 fC hit at code 16 just fires, as a tester sets the global threshold.
* Include it ahead of a bench's own .control block; it leaves VTH set and vth_cal in the const plot.
.control
save v(HIT)
alterparam q=0.6f
alterparam thit=40n
reset
setplot const
let low = 0.90
let high = 1.00
let vth_cal = 0
repeat 6
  let mid = (low + high) / 2
  alter vth dc = mid
  tran 2n 200n
  if vecmax(v(HIT)) gt 0.9
    let const.low = mid
  else
    let const.high = mid
  end
end
let const.vth_cal = (low + high) / 2

* a threshold outside the window leaves one end untouched
if low eq 0.90 or high eq 1.00
  echo "Error: VTH calibration ran into the end of its window (0.90 to 1.00 V)"
  quit
end

* alter is undone by reset, so the value also goes into the parameter
alter vth dc = vth_cal
alterparam vth = $&vth_cal
.endc
