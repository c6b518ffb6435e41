* tdc bench, the part that the lock run holds: supplies, col_pll with its clock and the column's VCTRL load
.param iref_pll=5u tclk=25n tphase=4n

* supplies, 1 Ohm each way
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Vssd vssd_src 0 0
Rssd vssd_src VSSD 1
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 1
Vssa vssa_src 0 0
Rssa vssa_src VSSA 1

* the PLL, its reference current and its 40 MHz clock with 1 ns edges through 1 kOhm
Iref vddd_src IREF {iref_pll}
Riref vddd_src IREF 1g
Vclk clk_src 0 pulse(0 {vddd} {tphase} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src CLK 1k
xpll VDDD VSSD CLK IREF VCTRL DIV col_pll

* the column's VCTRL line: its wire, the pixel under test and fifteen more filters with their rings' starving gates
Cline VCTRL VSSD 300f
xfilter VSSD VCTRL VCTRL_LOCAL vctrl_filter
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

