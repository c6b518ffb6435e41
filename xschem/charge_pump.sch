v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump: IREF mirrored into a switched sink and a switched source on VCTRL} 0 -420 0 0 0.5 0.5 {}
T {IREF diode and PMOS reference} 200 -80 0 0 0.3 0.3 {}
T {5 uA from IREF, mirrored 1:1 everywhere, so the pump draws\n10 uA of its own all the time (18 uW). L = 2 NMOS and L = 1 PMOS\nfor output resistance. The PMOS is 6 um wide for about 0.15 V\nof VDSAT, so by hand it keeps its current up to VCTRL near 1.3 V\nat ss_1v62_0c, where the ring needs about 1.12 V.} 200 330 0 0 0.2 0.2 {}
T {source and sink} 700 -80 0 0 0.3 0.3 {}
T {Short switches keep the charge they inject small: about\n1 fC a pulse each, against the loop's 13 pF} 700 220 0 0 0.2 0.2 {}
T {estimated wire loads} 1200 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSD}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 0 -250 0 0 {name=p4 lab=UP_B}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=DN}
C {devices/iopin.sym} 0 -190 0 0 {name=p6 lab=VCTRL}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 220 60 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 260 90 0 1 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 260 60 0 1 {name=l4 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 420 60 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 460 90 0 1 {name=l7 lab=VSSD}
C {devices/lab_pin.sym} 460 60 0 1 {name=l8 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -40 0 0 {name=M3 L=1 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l9 lab=VDDD}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l12 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 -40 0 0 {name=M4 L=1 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l13 lab=VDDD}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l15 lab=PS}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l16 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 60 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 1 {name=l17 lab=PS}
C {devices/lab_pin.sym} 720 60 0 0 {name=l18 lab=UP_B}
C {devices/lab_pin.sym} 760 90 0 1 {name=l19 lab=VCTRL}
C {devices/lab_pin.sym} 760 60 0 1 {name=l20 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 30 0 1 {name=l21 lab=VCTRL}
C {devices/lab_pin.sym} 920 60 0 0 {name=l22 lab=DN}
C {devices/lab_pin.sym} 960 90 0 1 {name=l23 lab=NS}
C {devices/lab_pin.sym} 960 60 0 1 {name=l24 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 1 {name=l25 lab=NS}
C {devices/lab_pin.sym} 920 160 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 960 190 0 1 {name=l27 lab=VSSD}
C {devices/lab_pin.sym} 960 160 0 1 {name=l28 lab=VSSD}
C {devices/capa.sym} 1240 0 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l30 lab=VSSD}
C {devices/capa.sym} 1340 0 0 0 {name=C2 m=1 value=1f}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l31 lab=IREF}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l32 lab=VSSD}
C {devices/capa.sym} 1440 0 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l33 lab=VCTRL}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l34 lab=VSSD}
