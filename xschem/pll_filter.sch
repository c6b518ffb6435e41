v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLL loop filter: series R and C1 from VCTRL to VSSD, C2 across} 0 -420 0 0 0.5 0.5 {}
T {zero} 200 -80 0 0 0.3 0.3 {}
T {R = 21 kOhm (res_generic_po 0.33 x 120 um) and C1 = 13 pF\n(four MIMs of 40 x 40 um) put the zero near 0.58 MHz, a\nthird of the 1.8 MHz crossover.} 270 -40 0 0 0.2 0.2 {}
T {ripple capacitor} 800 -80 0 0 0.3 0.3 {}
T {C2 = 0.3 pF here; the column's VCTRL line (0.3 pF) and the\nsixteen pixel filters with their rings' gates (1.3 pF, behind\n6 kOhm) add 1.6 pF more at the crossover, which the loop's\nhand calculation counts in C2.} 870 -40 0 0 0.2 0.2 {}
T {estimated wire loads} 1200 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VSSD}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VCTRL}
C {sky130_fd_pr/res_generic_po.sym} 240 0 0 0 {name=R1 W=0.33 L=120 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 240 30 0 1 {name=l2 lab=VZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 1 {name=l3 lab=VZ}
C {devices/lab_pin.sym} 240 190 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 160 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 130 0 1 {name=l5 lab=VZ}
C {devices/lab_pin.sym} 360 190 0 1 {name=l6 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 1 {name=l7 lab=VZ}
C {devices/lab_pin.sym} 480 190 0 1 {name=l8 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=C4 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 1 {name=l9 lab=VZ}
C {devices/lab_pin.sym} 600 190 0 1 {name=l10 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C5 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l11 lab=VCTRL}
C {devices/lab_pin.sym} 840 30 0 1 {name=l12 lab=VSSD}
C {devices/capa.sym} 1240 0 0 0 {name=C6 m=1 value=3f}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=VZ}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l14 lab=VSSD}
