leopix gro: ring period against VCTRL, and the stopped ring's state and current
.include ../build/netlist/gro.spice
.param tstep=40n

Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Vssd vssd_src 0 0
Rssd vssd_src VSSD 1

* VCTRL in steps of tstep from 0.8 to 1.4 V through the pixel's 100 kOhm would settle too slowly; 1 kOhm here
Vctrl vctrl_src 0 pwl(0 0.8 {tstep} 0.8 {tstep+1n} 0.9 {2*tstep} 0.9 {2*tstep+1n} 1.0 {3*tstep} 1.0 {3*tstep+1n} 1.1
+ {4*tstep} 1.1 {4*tstep+1n} 1.2 {5*tstep} 1.2 {5*tstep+1n} 1.4 {6*tstep} 1.4 {6*tstep+1n} 1.0)
Rctrl vctrl_src VCTRL 1k

* RUN rises at 20 ns and falls after the sweep; 1 ns edges through 1 kOhm
Vrun run_src 0 pwl(0 0 20n 0 21n {vddd} {6*tstep+20n} {vddd} {6*tstep+21n} 0)
Rrun run_src RUN 1k

xdut VDDD VSSD VCTRL RUN RING gro

* RING clocks the first flop of a ripple counter, as in the pixel
xflop RING TOGGLE VDDD VSSD VSSD VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1
xtoggle Q VSSD VSSD VDDD VDDD TOGGLE sky130_fd_sc_hd__inv_1

.control
save v(RING) i(Vddd) v(vddd_src)
tran 20p 340n

* period over the last eight rising edges of each step, from the edge times
let index = 1
foreach level 0v8 0v9 1v0 1v1 1v2 1v4
  let tfrom = index * 40n - 20n
  let first = -1
  let later = -1
  meas tran first when v(RING)=0.9 rise=1 from=$&tfrom
  meas tran later when v(RING)=0.9 rise=9 from=$&tfrom
  if later < 0
    echo "no ring at step $level"
    quit 1
  end
  let period_ns_$level = (later - first) / 8 * 1e9
  print period_ns_$level
  let index = index + 1
end

* stopped before RUN and after it: RING high and leakage only
meas tran idle_a avg i(Vddd) from=2n to=18n
meas tran stopped_a avg i(Vddd) from=300n to=340n
meas tran ring_stopped min v(RING) from=300n to=340n
let stopped_na = -stopped_a * 1e9
let idle_na = -idle_a * 1e9
print idle_na stopped_na ring_stopped
.endc
.end
