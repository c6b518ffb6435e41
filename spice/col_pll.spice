* col_pll: charge-pump PLL that holds the replica ring at 16 times CLK
* the deck includes its leaf cells (gro, charge_pump, pll_filter), since signoff supplies them to a command bench

.subckt col_pll VDDD VSSD CLK IREF VCTRL DIV

* reference buffer
xref CLK VSSD VSSD VDDD VDDD REF sky130_fd_sc_hd__buf_1

* phase-frequency detector
* The reset runs through nand2 and buf_1 so that UP and DN both stay high for some 0.3 ns at every edge, which
* removes the dead zone around lock.
xup REF VDDD RESET_B VSSD VSSD VDDD VDDD UP sky130_fd_sc_hd__dfrtp_1
xdn DIV VDDD RESET_B VSSD VSSD VDDD VDDD DN sky130_fd_sc_hd__dfrtp_1
xboth UP DN VSSD VSSD VDDD VDDD BOTH_B sky130_fd_sc_hd__nand2_1
xdelay BOTH_B VSSD VSSD VDDD VDDD RESET_B sky130_fd_sc_hd__buf_1
xupb UP VSSD VSSD VDDD VDDD UP_B sky130_fd_sc_hd__inv_1

* charge pump and loop filter
xpump VDDD VSSD IREF UP_B DN VCTRL charge_pump
xfilter VSSD VCTRL pll_filter

* replica ring, always running
xring VDDD VSSD VCTRL VDDD RING gro

* divider by 16
* A ripple chain of toggling dfrtp_1: its first flop is the same load on RING as a pixel's fToA counter.
xdiv0 RING T0 VDDD VSSD VSSD VDDD VDDD Q0 sky130_fd_sc_hd__dfrtp_1
xtog0 Q0 VSSD VSSD VDDD VDDD T0 sky130_fd_sc_hd__inv_1
xdiv1 T0 T1 VDDD VSSD VSSD VDDD VDDD Q1 sky130_fd_sc_hd__dfrtp_1
xtog1 Q1 VSSD VSSD VDDD VDDD T1 sky130_fd_sc_hd__inv_1
xdiv2 T1 T2 VDDD VSSD VSSD VDDD VDDD Q2 sky130_fd_sc_hd__dfrtp_1
xtog2 Q2 VSSD VSSD VDDD VDDD T2 sky130_fd_sc_hd__inv_1
xdiv3 T2 T3 VDDD VSSD VSSD VDDD VDDD DIV sky130_fd_sc_hd__dfrtp_1
xtog3 DIV VSSD VSSD VDDD VDDD T3 sky130_fd_sc_hd__inv_1

* estimated wire loads
Cref REF VSSD 2f
Cup UP VSSD 1f
Cdn DN VSSD 2f
Cdiv DIV VSSD 2f
.ends
