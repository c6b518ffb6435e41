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
for a small gm, so its noise on IN stays low and
C_K/gm4 is long; W = 0.45 for the ss model fault} 290 300 0 0 0.2 0.2 {}
T {K-node sink from the tail reference} 600 -80 0 0 0.3 0.3 {}
T {twin of M1, so sink and tail share one draw} 690 -20 0 0 0.2 0.2 {}
T {two diode units against one sink unit: 10 nA = Ik/2
W = 0.45 for the same ss model fault as M9 in bias} 640 150 0 0 0.2 0.2 {}
T {hold capacitor} 600 240 0 0 0.3 0.3 {}
T {C_K about 3.2 pF: K droops about Q/C_K (3 mV
after 10 fC) and recovers with C_K/gm4, so the
sag at VSF 2 us after a 10 fC hit stays under 6 mV} 670 280 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=M4 L=20 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 290 0 0 {name=C1 model=cap_mim_m3_1 W=120 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 260 0 1 {name=l33 lab=K}
C {devices/lab_pin.sym} 640 320 0 1 {name=l34 lab=VSSA}
T {K pre-charge at power-up} 1000 -80 0 0 0.3 0.3 {}
T {replica of M4 at Ik under a follower twin: KG sits
one follower VGS above the resting K, and M12 at a
quarter of M10's width lands K a little below it} 1090 -20 0 0 0.2 0.2 {}
T {timer: 20 nA into C2 until KP turns M14 on (about
10 us); M14 then holds KG at VSSA and M12 off, so
nothing of it reaches K after start-up} 1090 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -40 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l36 lab=VBK}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l37 lab=KG}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l38 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l39 lab=KG}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l40 lab=KG}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l41 lab=KR}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l42 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M11 L=20 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l43 lab=KR}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 lab=KR}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l46 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M12 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l48 lab=KG}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l49 lab=K}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l50 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -40 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l52 lab=VBK}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l53 lab=KP}
C {devices/lab_pin.sym} 1460 -40 0 1 {name=l54 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l55 lab=KG}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l56 lab=KP}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l58 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 110 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 80 0 1 {name=l59 lab=KP}
C {devices/lab_pin.sym} 1640 140 0 1 {name=l60 lab=VSSA}
