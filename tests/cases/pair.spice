* pair as sky130_fd_sc_hd cells, from pair.v
.subckt pair VDDD VSSD CLK RST_N D1 D0 SEL Q1 Q0 Y
X_1_ CLK D0 RST_N VSSD VSSD VDDD VDDD Q0 sky130_fd_sc_hd__dfrtp_1
Xflop_high CLK D1 tie_1 tie_0 tie_0 RST_N VSSD VSSD VDDD VDDD Q1 unconnected_flop_high_Q_N sky130_fd_sc_hd__sdfbbp_1
X_2_ Q0 Q1 SEL VSSD VSSD VDDD VDDD mixed sky130_fd_sc_hd__mux2_1
X_3_ mixed VSSD VSSD VDDD VDDD Y sky130_fd_sc_hd__inv_1
X_4_ VSSD VSSD VDDD VDDD tie_1 tie_0 sky130_fd_sc_hd__conb_1
.ends pair
