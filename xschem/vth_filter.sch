v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold filter: VTH to the core through an RC to the pixel's own VSSA} 0 -420 0 0 0.5 0.5 {}
T {series poly} 200 -80 0 0 0.3 0.3 {}
T {res_generic_po, because the kit's high-sheet poly resistors are
behavioural in ngspice and make no noise in .noise.
W = 0.33 um, L = 800 um: about 140 kOhm at tt} 270 -40 0 0 0.2 0.2 {}
T {shunt MIM to VSSA} 600 -80 0 0 0.3 0.3 {}
T {about 1.1 pF, so the RC is about 150 ns at tt. A step on VSSA
carries VTH_LOCAL with it and the RC lets it go about as fast as
VSF rises with VSSA and settles back. At 70 ns the rise side of
a VSSA step was left 40% larger, at 100 ns 20%; 150 ns balances
the rise against the rebound after a fall} 670 -40 0 0 0.2 0.2 {}
T {estimated wire loads} 1000 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} 0 -310 0 0 {name=p2 lab=VTH}
C {devices/opin.sym} 0 -280 0 0 {name=p3 lab=VTH_LOCAL}
C {sky130_fd_pr/res_generic_po.sym} 240 0 0 0 {name=R1 W=0.33 L=800 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l1 lab=VTH}
C {devices/lab_pin.sym} 240 30 0 1 {name=l2 lab=VTH_LOCAL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l3 lab=VTH_LOCAL}
C {devices/lab_pin.sym} 640 30 0 1 {name=l4 lab=VSSA}
C {devices/capa.sym} 1040 0 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l5 lab=VTH}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l6 lab=VSSA}
C {devices/capa.sym} 1240 0 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l7 lab=VTH_LOCAL}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l8 lab=VSSA}
