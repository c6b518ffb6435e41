v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCTRL filter of one pixel: series poly, MIM to VSSD at the ring} 0 -420 0 0 0.5 0.5 {}
T {series poly} 200 -80 0 0 0.3 0.3 {}
T {res_generic_po 0.33 x 570 um, about 100 kOhm at tt. It keeps\neach pixel's ring from kicking its neighbours' VCTRL and the\nPLL's; sixteen of them in parallel are 6 kOhm on the loop.} 270 -40 0 0 0.2 0.2 {}
T {shunt MIM to VSSD} 600 -80 0 0 0.3 0.3 {}
T {5 x 5 um, about 55 fF: with the ring's starving gates (about\n25 fF) a corner near 20 MHz, so the 40 MHz steps of the loop are\nhalved at the ring. A larger C would sit on the PLL's loop\nfilter sixteen times over.} 670 -40 0 0 0.2 0.2 {}
T {estimated wire loads} 1000 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VSSD}
C {devices/ipin.sym} 0 -310 0 0 {name=p2 lab=VCTRL}
C {devices/opin.sym} 0 -280 0 0 {name=p3 lab=VCTRL_LOCAL}
C {sky130_fd_pr/res_generic_po.sym} 240 0 0 0 {name=R1 W=0.33 L=570 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 240 30 0 1 {name=l2 lab=VCTRL_LOCAL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l3 lab=VCTRL_LOCAL}
C {devices/lab_pin.sym} 640 30 0 1 {name=l4 lab=VSSD}
C {devices/capa.sym} 1040 0 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l5 lab=VCTRL}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l6 lab=VSSD}
C {devices/capa.sym} 1240 0 0 0 {name=C3 m=1 value=1f}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l7 lab=VCTRL_LOCAL}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l8 lab=VSSD}
