leopix col_pll: lock from power-up, VCTRL ripple, replica frequency and power
.include ../build/netlist/gro.spice
.include ../build/netlist/charge_pump.spice
.include ../build/netlist/pll_filter.spice
.include ../build/netlist/vctrl_filter.spice
.include ../spice/col_pll.spice
.param iref_pll=5u tramp=1u tclk=25n

* digital supply ramped from zero, 1 Ohm each way
Vddd vddd_src 0 pwl(0 0 {tramp} {vddd})
Rddd vddd_src VDDD 1
Vssd vssd_src 0 0
Rssd vssd_src VSSD 1

* pump reference, rising with the supply as from the chip's own bias
Iref vddd_src IREF pwl(0 0 {tramp} {iref_pll})
Riref vddd_src IREF 1g

* 40 MHz clock with 1 ns edges through 1 kOhm, started once the supply is up
Vclk clk_src 0 pulse(0 {vddd} {tramp} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src CLK 1k

xpll VDDD VSSD CLK IREF VCTRL DIV col_pll

* the column's VCTRL line: its wire and sixteen pixel filters. The last pixel's filter drives its ring, stopped
* until trun; the others carry their rings' starving gates as 26 fF each, because fifteen more rings cost three times
* the run time.
Cline VCTRL VSSD 300f
xfilter1 VSSD VCTRL VPIXEL1 vctrl_filter
xfilter2 VSSD VCTRL VPIXEL2 vctrl_filter
xfilter3 VSSD VCTRL VPIXEL3 vctrl_filter
xfilter4 VSSD VCTRL VPIXEL4 vctrl_filter
xfilter5 VSSD VCTRL VPIXEL5 vctrl_filter
xfilter6 VSSD VCTRL VPIXEL6 vctrl_filter
xfilter7 VSSD VCTRL VPIXEL7 vctrl_filter
xfilter8 VSSD VCTRL VPIXEL8 vctrl_filter
xfilter9 VSSD VCTRL VPIXEL9 vctrl_filter
xfilter10 VSSD VCTRL VPIXEL10 vctrl_filter
xfilter11 VSSD VCTRL VPIXEL11 vctrl_filter
xfilter12 VSSD VCTRL VPIXEL12 vctrl_filter
xfilter13 VSSD VCTRL VPIXEL13 vctrl_filter
xfilter14 VSSD VCTRL VPIXEL14 vctrl_filter
xfilter15 VSSD VCTRL VPIXEL15 vctrl_filter
xfilter16 VSSD VCTRL VPIXEL16 vctrl_filter
Cgates1 VPIXEL1 VSSD 26f
Cgates2 VPIXEL2 VSSD 26f
Cgates3 VPIXEL3 VSSD 26f
Cgates4 VPIXEL4 VSSD 26f
Cgates5 VPIXEL5 VSSD 26f
Cgates6 VPIXEL6 VSSD 26f
Cgates7 VPIXEL7 VSSD 26f
Cgates8 VPIXEL8 VSSD 26f
Cgates9 VPIXEL9 VSSD 26f
Cgates10 VPIXEL10 VSSD 26f
Cgates11 VPIXEL11 VSSD 26f
Cgates12 VPIXEL12 VSSD 26f
Cgates13 VPIXEL13 VSSD 26f
Cgates14 VPIXEL14 VSSD 26f
Cgates15 VPIXEL15 VSSD 26f

* pixel 16's ring runs for the last 100 ns on a supply of its own, so the PLL's power leaves it out; its load is
* the fToA counter's first flop
.param trun=6.9u
Vdddp vdddp_src 0 pwl(0 0 {tramp} {vddd})
Rdddp vdddp_src VDDDP 1
Vrun run_src 0 pwl(0 0 {trun} 0 {trun+1n} {vddd})
Rrun run_src RUN16 1k
xring16 VDDDP VSSD VPIXEL16 RUN16 RING16 gro
xcount16 RING16 COUNT16_B VDDDP VSSD VSSD VDDDP VDDDP COUNT16 sky130_fd_sc_hd__dfrtp_1
xtoggle16 COUNT16 VSSD VSSD VDDDP VDDDP COUNT16_B sky130_fd_sc_hd__inv_1

.control
save v(DIV) v(VCTRL) v(VPIXEL16) v(RING16) i(Vddd) v(vddd_src)
tran 50p 7u

* DIV's rising edges, at most 600 in the window
let edge = vector(600) * 0
let count = 0
let next = 1
repeat 600
  let found = -1
  meas tran found when v(DIV)=0.9 rise=$&next
  if found < 0
    break
  end
  let edge[count] = found
  let count = count + 1
  let next = next + 1
end

* lock: every DIV period from there to the end within 0.5% of 16 ring periods of 1.5625 ns, for 1.5 us at least
let last = count - 2
let start = last
let index = last
repeat 600
  if index < 0
    break
  end
  let period = edge[index + 1] - edge[index]
  if abs(period / 25n - 1) > 0.005
    break
  end
  let start = index
  let index = index - 1
end
let held = edge[last + 1] - edge[start]
if held < 1.5u
  echo "no lock: DIV held 0.5% of 25 ns for only $&held s at the end of the window"
  quit 1
end
let lock_time_us = edge[start] * 1e6
let tail = edge[last + 1] - edge[last - 39]
let replica_mhz = 16 * 40 / tail / 1e6
let tend = edge[last + 1]
* ripple over the 100 ns before pixel 16's ring starts (trun of the deck)
let trun_at = 6.9u
let tripple = trun_at - 100n
let tpower = tend - 1u

meas tran vmax max v(VCTRL) from=$&tripple to=$&trun_at
meas tran vmin min v(VCTRL) from=$&tripple to=$&trun_at
meas tran pmax max v(VPIXEL16) from=$&tripple to=$&trun_at
meas tran pmin min v(VPIXEL16) from=$&tripple to=$&trun_at
meas tran vctrl_lock avg v(VCTRL) from=$&tripple to=$&trun_at

* the running ring's kick on its own filtered VCTRL
meas tran kmax max v(VPIXEL16) from=$&trun_at to=$&tend
meas tran kmin min v(VPIXEL16) from=$&trun_at to=$&tend
let pixel_kick_mv = (kmax - kmin) * 1e3
let vctrl_ripple_mv = (vmax - vmin) * 1e3
let pixel_ripple_mv = (pmax - pmin) * 1e3

* pixel 16's ring at lock, 16 periods from its second rising edge after RUN
meas tran ring_first when v(RING16)=0.9 rise=2 td=$&trun_at
meas tran ring_last when v(RING16)=0.9 rise=18 td=$&trun_at
let pixel_ring_ns = (ring_last - ring_first) / 16 * 1e9

let supply = -v(vddd_src) * i(Vddd)
meas tran supply_w avg supply from=$&tpower to=$&tend
let power_uw = supply_w * 1e6
print lock_time_us replica_mhz vctrl_ripple_mv pixel_ripple_mv vctrl_lock power_uw pixel_ring_ns pixel_kick_mv
.endc
.end
