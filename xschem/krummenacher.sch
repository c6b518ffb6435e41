v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Krummenacher feedback: constant-current discharge and leakage compensation} 0 -420 0 0 0.5 0.5 {}
T {tail} 200 -80 0 0 0.3 0.3 {}
T {Ik = 20 nA, copy of the VBK diode in bias} 290 -20 0 0 0.2 0.2 {}
T {LVT pair, n-well on its tail} 200 60 0 0 0.3 0.3 {}
T {VSG 0.35 V at 10 nA keeps the tail 0.25 V
off the rail at ss, 1.62 V; 8 um2 each, since
its offset lands on VCSA (make mc)} 200 150 0 0 0.2 0.2 {}
T {leakage sink} 200 240 0 0 0.3 0.3 {}
T {takes Ik/2 less the leakage; long and narrow
for a small gm, so its noise on IN stays low} 290 300 0 0 0.2 0.2 {}
T {K-node sink from the tail reference} 600 -80 0 0 0.3 0.3 {}
T {twin of M1, so sink and tail share one draw} 690 -20 0 0 0.2 0.2 {}
T {two diode units against one sink unit: 10 nA = Ik/2
W = 0.45 for the same ss model fault as M9 in bias} 640 150 0 0 0.2 0.2 {}
T {hold capacitor} 600 240 0 0 0.3 0.3 {}
T {CL about 1.17 pF keeps K within 10 mV over a
10 fC ToT; above 1.5 pF start-up passes 100 us} 670 280 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} 0 -250 0 0 {name=p4 lab=VCSA}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} 0 -190 0 0 {name=p6 lab=VBK}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=M1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l2 lab=VBK}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l3 lab=KT}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 100 0 0 {name=M2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 70 0 1 {name=l5 lab=KT}
C {devices/lab_pin.sym} 220 100 0 0 {name=l6 lab=VREF}
C {devices/lab_pin.sym} 260 130 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 260 100 0 1 {name=l8 lab=KT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l9 lab=KT}
C {devices/lab_pin.sym} 420 100 0 0 {name=l10 lab=VCSA}
C {devices/lab_pin.sym} 460 130 0 1 {name=l11 lab=K}
C {devices/lab_pin.sym} 460 100 0 1 {name=l12 lab=KT}
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=M4 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 1 {name=l13 lab=IN}
C {devices/lab_pin.sym} 220 280 0 0 {name=l14 lab=K}
C {devices/lab_pin.sym} 260 310 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 260 280 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l18 lab=VBK}
C {devices/lab_pin.sym} 660 -10 0 1 {name=l19 lab=KN}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=M6 L=20 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l21 lab=KN}
C {devices/lab_pin.sym} 620 100 0 0 {name=l22 lab=KN}
C {devices/lab_pin.sym} 660 130 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 660 100 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=M7 L=20 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 1 {name=l25 lab=KN}
C {devices/lab_pin.sym} 740 100 0 0 {name=l26 lab=KN}
C {devices/lab_pin.sym} 780 130 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 780 100 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=M8 L=20 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l29 lab=K}
C {devices/lab_pin.sym} 860 100 0 0 {name=l30 lab=KN}
C {devices/lab_pin.sym} 900 130 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 900 100 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 290 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 260 0 1 {name=l33 lab=K}
C {devices/lab_pin.sym} 640 320 0 1 {name=l34 lab=VSSA}
