v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-pulse injection: Cinj on IN, bottom plate switched from VCALH to VCALL by INJ} 0 -420 0 0 0.5 0.5 {}
T {injection capacitor} 200 -80 0 0 0.3 0.3 {}
T {about 5.1 fF; a 120 mV step gives 0.6 fC.
INJ rising pulls BOT down, so the charge has the sensor's sign} 270 -40 0 0 0.2 0.2 {}
T {INJ inverter} 600 -80 0 0 0.3 0.3 {}
T {VCALH gate, on while INJ is low} 200 160 0 0 0.3 0.3 {}
T {VCALL gate, on while INJ is high} 600 160 0 0 0.3 0.3 {}
T {minimum gates: the switch charge lands on BOT, which the
closing gate then holds, so only Cinj x (VCALH - VCALL) reaches IN} 600 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSD}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} 0 -250 0 0 {name=p4 lab=INJ}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=VCALH}
C {devices/ipin.sym} 0 -190 0 0 {name=p6 lab=VCALL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -30 0 0 {name=C1 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 240 0 0 1 {name=l2 lab=BOT}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l3 lab=VDDD}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l4 lab=INJ}
C {devices/lab_pin.sym} 660 -10 0 1 {name=l5 lab=INJB}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l6 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l7 lab=INJB}
C {devices/lab_pin.sym} 620 60 0 0 {name=l8 lab=INJ}
C {devices/lab_pin.sym} 660 90 0 1 {name=l9 lab=VSSD}
C {devices/lab_pin.sym} 660 60 0 1 {name=l10 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l11 lab=VCALH}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=INJB}
C {devices/lab_pin.sym} 260 230 0 1 {name=l13 lab=BOT}
C {devices/lab_pin.sym} 260 200 0 1 {name=l14 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 1 {name=l15 lab=VCALH}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=INJ}
C {devices/lab_pin.sym} 460 230 0 1 {name=l17 lab=BOT}
C {devices/lab_pin.sym} 460 200 0 1 {name=l18 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l19 lab=VCALL}
C {devices/lab_pin.sym} 620 200 0 0 {name=l20 lab=INJ}
C {devices/lab_pin.sym} 660 230 0 1 {name=l21 lab=BOT}
C {devices/lab_pin.sym} 660 200 0 1 {name=l22 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l23 lab=VCALL}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 lab=INJB}
C {devices/lab_pin.sym} 860 230 0 1 {name=l25 lab=BOT}
C {devices/lab_pin.sym} 860 200 0 1 {name=l26 lab=VDDD}
