v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discriminator input: VTH replica follower and LVT PMOS pair} 0 -420 0 0 0.5 0.5 {}
T {VTH replica follower} 200 -80 0 0 0.3 0.3 {}
T {same sizes and current as the CSA follower,
so corner shifts of VGS cancel at the pair} 290 80 0 0 0.2 0.2 {}
T {pair tail} 600 -80 0 0 0.3 0.3 {}
T {2 uA} 690 -20 0 0 0.2 0.2 {}
T {LVT pair, n-well on its tail} 600 60 0 0 0.3 0.3 {}
T {gm/ID near 10 at 1 uA a side, so 31 DAC steps
stay within 40% of the tail} 640 150 0 0 0.2 0.2 {}
T {band limit matched to VSF} 1000 60 0 0 0.3 0.3 {}
T {same 200 fF as on VSF, so both pair inputs settle alike} 1070 100 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 -280 0 0 {name=p3 lab=VSF}
C {devices/ipin.sym} 0 -250 0 0 {name=p4 lab=VTH}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} 0 -190 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} 0 -160 0 0 {name=p7 lab=OUTA}
C {devices/opin.sym} 0 -130 0 0 {name=p8 lab=OUTB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -40 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l2 lab=VTH}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l3 lab=VTHF}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 lab=VTHF}
C {devices/lab_pin.sym} 220 60 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 260 90 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 260 60 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=M3 L=4 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 660 -10 0 1 {name=l11 lab=DT}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 1 {name=l13 lab=DT}
C {devices/lab_pin.sym} 620 100 0 0 {name=l14 lab=VSF}
C {devices/lab_pin.sym} 660 130 0 1 {name=l15 lab=OUTA}
C {devices/lab_pin.sym} 660 100 0 1 {name=l16 lab=DT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l17 lab=DT}
C {devices/lab_pin.sym} 820 100 0 0 {name=l18 lab=VTHF}
C {devices/lab_pin.sym} 860 130 0 1 {name=l19 lab=OUTB}
C {devices/lab_pin.sym} 860 100 0 1 {name=l20 lab=DT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 110 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l27 lab=VTHF}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l28 lab=VSSA}
