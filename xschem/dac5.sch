v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5-bit binary-weighted steering DAC, 31 unit PMOS sources} 0 -420 0 0 0.5 0.5 {}
T {Each unit is its own instance, so each draws its own mismatch. A set bit steers
its units into OUTB (threshold down), a clear bit into OUTA, so all 31 always draw
and the first-stage diodes see the same current at every code. 13.5 nA a unit moves
the balance by 27 nA a code, 2.5 mV at the pair.} 0 40 0 0 0.25 0.25 {}
T {bit 4 units} 200 160 0 0 0.3 0.3 {}
T {bit 3 units} 400 160 0 0 0.3 0.3 {}
T {bit 2 units} 600 160 0 0 0.3 0.3 {}
T {bit 1 units} 800 160 0 0 0.3 0.3 {}
T {bit 0 units} 1000 160 0 0 0.3 0.3 {}
T {steering switches, NMOS because the outputs sit near 0.6 V} 1300 -80 0 0 0.3 0.3 {}
T {bit inverters on the digital supply} 1600 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} 0 -250 0 0 {name=p4 lab=VSSD}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=VBD}
C {devices/ipin.sym} 0 -190 0 0 {name=p6 lab=CODE4}
C {devices/ipin.sym} 0 -160 0 0 {name=p7 lab=CODE3}
C {devices/ipin.sym} 0 -130 0 0 {name=p8 lab=CODE2}
C {devices/ipin.sym} 0 -100 0 0 {name=p9 lab=CODE1}
C {devices/ipin.sym} 0 -70 0 0 {name=p10 lab=CODE0}
C {devices/iopin.sym} 0 -40 0 0 {name=p11 lab=OUTA}
C {devices/iopin.sym} 0 -10 0 0 {name=p12 lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MU1 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=lu1d lab=VDDA}
C {devices/lab_pin.sym} 180 200 0 0 {name=lu1g lab=VBD}
C {devices/lab_pin.sym} 220 230 0 1 {name=lu1s lab=N4}
C {devices/lab_pin.sym} 220 200 0 1 {name=lu1b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MU2 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=lu2d lab=VDDA}
C {devices/lab_pin.sym} 180 300 0 0 {name=lu2g lab=VBD}
C {devices/lab_pin.sym} 220 330 0 1 {name=lu2s lab=N4}
C {devices/lab_pin.sym} 220 300 0 1 {name=lu2b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MU3 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=lu3d lab=VDDA}
C {devices/lab_pin.sym} 180 400 0 0 {name=lu3g lab=VBD}
C {devices/lab_pin.sym} 220 430 0 1 {name=lu3s lab=N4}
C {devices/lab_pin.sym} 220 400 0 1 {name=lu3b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MU4 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=lu4d lab=VDDA}
C {devices/lab_pin.sym} 180 500 0 0 {name=lu4g lab=VBD}
C {devices/lab_pin.sym} 220 530 0 1 {name=lu4s lab=N4}
C {devices/lab_pin.sym} 220 500 0 1 {name=lu4b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MU5 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=lu5d lab=VDDA}
C {devices/lab_pin.sym} 180 600 0 0 {name=lu5g lab=VBD}
C {devices/lab_pin.sym} 220 630 0 1 {name=lu5s lab=N4}
C {devices/lab_pin.sym} 220 600 0 1 {name=lu5b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MU6 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=lu6d lab=VDDA}
C {devices/lab_pin.sym} 180 700 0 0 {name=lu6g lab=VBD}
C {devices/lab_pin.sym} 220 730 0 1 {name=lu6s lab=N4}
C {devices/lab_pin.sym} 220 700 0 1 {name=lu6b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MU7 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=lu7d lab=VDDA}
C {devices/lab_pin.sym} 180 800 0 0 {name=lu7g lab=VBD}
C {devices/lab_pin.sym} 220 830 0 1 {name=lu7s lab=N4}
C {devices/lab_pin.sym} 220 800 0 1 {name=lu7b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MU8 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=lu8d lab=VDDA}
C {devices/lab_pin.sym} 180 900 0 0 {name=lu8g lab=VBD}
C {devices/lab_pin.sym} 220 930 0 1 {name=lu8s lab=N4}
C {devices/lab_pin.sym} 220 900 0 1 {name=lu8b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MU9 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=lu9d lab=VDDA}
C {devices/lab_pin.sym} 180 1000 0 0 {name=lu9g lab=VBD}
C {devices/lab_pin.sym} 220 1030 0 1 {name=lu9s lab=N4}
C {devices/lab_pin.sym} 220 1000 0 1 {name=lu9b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MU10 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=lu10d lab=VDDA}
C {devices/lab_pin.sym} 180 1100 0 0 {name=lu10g lab=VBD}
C {devices/lab_pin.sym} 220 1130 0 1 {name=lu10s lab=N4}
C {devices/lab_pin.sym} 220 1100 0 1 {name=lu10b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MU11 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=lu11d lab=VDDA}
C {devices/lab_pin.sym} 180 1200 0 0 {name=lu11g lab=VBD}
C {devices/lab_pin.sym} 220 1230 0 1 {name=lu11s lab=N4}
C {devices/lab_pin.sym} 220 1200 0 1 {name=lu11b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MU12 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=lu12d lab=VDDA}
C {devices/lab_pin.sym} 180 1300 0 0 {name=lu12g lab=VBD}
C {devices/lab_pin.sym} 220 1330 0 1 {name=lu12s lab=N4}
C {devices/lab_pin.sym} 220 1300 0 1 {name=lu12b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MU13 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=lu13d lab=VDDA}
C {devices/lab_pin.sym} 180 1400 0 0 {name=lu13g lab=VBD}
C {devices/lab_pin.sym} 220 1430 0 1 {name=lu13s lab=N4}
C {devices/lab_pin.sym} 220 1400 0 1 {name=lu13b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MU14 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=lu14d lab=VDDA}
C {devices/lab_pin.sym} 180 1500 0 0 {name=lu14g lab=VBD}
C {devices/lab_pin.sym} 220 1530 0 1 {name=lu14s lab=N4}
C {devices/lab_pin.sym} 220 1500 0 1 {name=lu14b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MU15 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=lu15d lab=VDDA}
C {devices/lab_pin.sym} 180 1600 0 0 {name=lu15g lab=VBD}
C {devices/lab_pin.sym} 220 1630 0 1 {name=lu15s lab=N4}
C {devices/lab_pin.sym} 220 1600 0 1 {name=lu15b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MU16 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=lu16d lab=VDDA}
C {devices/lab_pin.sym} 180 1700 0 0 {name=lu16g lab=VBD}
C {devices/lab_pin.sym} 220 1730 0 1 {name=lu16s lab=N4}
C {devices/lab_pin.sym} 220 1700 0 1 {name=lu16b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MU17 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=lu17d lab=VDDA}
C {devices/lab_pin.sym} 380 200 0 0 {name=lu17g lab=VBD}
C {devices/lab_pin.sym} 420 230 0 1 {name=lu17s lab=N3}
C {devices/lab_pin.sym} 420 200 0 1 {name=lu17b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MU18 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=lu18d lab=VDDA}
C {devices/lab_pin.sym} 380 300 0 0 {name=lu18g lab=VBD}
C {devices/lab_pin.sym} 420 330 0 1 {name=lu18s lab=N3}
C {devices/lab_pin.sym} 420 300 0 1 {name=lu18b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MU19 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lu19d lab=VDDA}
C {devices/lab_pin.sym} 380 400 0 0 {name=lu19g lab=VBD}
C {devices/lab_pin.sym} 420 430 0 1 {name=lu19s lab=N3}
C {devices/lab_pin.sym} 420 400 0 1 {name=lu19b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MU20 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=lu20d lab=VDDA}
C {devices/lab_pin.sym} 380 500 0 0 {name=lu20g lab=VBD}
C {devices/lab_pin.sym} 420 530 0 1 {name=lu20s lab=N3}
C {devices/lab_pin.sym} 420 500 0 1 {name=lu20b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MU21 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=lu21d lab=VDDA}
C {devices/lab_pin.sym} 380 600 0 0 {name=lu21g lab=VBD}
C {devices/lab_pin.sym} 420 630 0 1 {name=lu21s lab=N3}
C {devices/lab_pin.sym} 420 600 0 1 {name=lu21b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MU22 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=lu22d lab=VDDA}
C {devices/lab_pin.sym} 380 700 0 0 {name=lu22g lab=VBD}
C {devices/lab_pin.sym} 420 730 0 1 {name=lu22s lab=N3}
C {devices/lab_pin.sym} 420 700 0 1 {name=lu22b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MU23 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=lu23d lab=VDDA}
C {devices/lab_pin.sym} 380 800 0 0 {name=lu23g lab=VBD}
C {devices/lab_pin.sym} 420 830 0 1 {name=lu23s lab=N3}
C {devices/lab_pin.sym} 420 800 0 1 {name=lu23b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MU24 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=lu24d lab=VDDA}
C {devices/lab_pin.sym} 380 900 0 0 {name=lu24g lab=VBD}
C {devices/lab_pin.sym} 420 930 0 1 {name=lu24s lab=N3}
C {devices/lab_pin.sym} 420 900 0 1 {name=lu24b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MU25 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=lu25d lab=VDDA}
C {devices/lab_pin.sym} 580 200 0 0 {name=lu25g lab=VBD}
C {devices/lab_pin.sym} 620 230 0 1 {name=lu25s lab=N2}
C {devices/lab_pin.sym} 620 200 0 1 {name=lu25b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MU26 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=lu26d lab=VDDA}
C {devices/lab_pin.sym} 580 300 0 0 {name=lu26g lab=VBD}
C {devices/lab_pin.sym} 620 330 0 1 {name=lu26s lab=N2}
C {devices/lab_pin.sym} 620 300 0 1 {name=lu26b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MU27 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=lu27d lab=VDDA}
C {devices/lab_pin.sym} 580 400 0 0 {name=lu27g lab=VBD}
C {devices/lab_pin.sym} 620 430 0 1 {name=lu27s lab=N2}
C {devices/lab_pin.sym} 620 400 0 1 {name=lu27b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MU28 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=lu28d lab=VDDA}
C {devices/lab_pin.sym} 580 500 0 0 {name=lu28g lab=VBD}
C {devices/lab_pin.sym} 620 530 0 1 {name=lu28s lab=N2}
C {devices/lab_pin.sym} 620 500 0 1 {name=lu28b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MU29 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lu29d lab=VDDA}
C {devices/lab_pin.sym} 780 200 0 0 {name=lu29g lab=VBD}
C {devices/lab_pin.sym} 820 230 0 1 {name=lu29s lab=N1}
C {devices/lab_pin.sym} 820 200 0 1 {name=lu29b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MU30 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=lu30d lab=VDDA}
C {devices/lab_pin.sym} 780 300 0 0 {name=lu30g lab=VBD}
C {devices/lab_pin.sym} 820 330 0 1 {name=lu30s lab=N1}
C {devices/lab_pin.sym} 820 300 0 1 {name=lu30b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MU31 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=lu31d lab=VDDA}
C {devices/lab_pin.sym} 980 200 0 0 {name=lu31g lab=VBD}
C {devices/lab_pin.sym} 1020 230 0 1 {name=lu31s lab=N0}
C {devices/lab_pin.sym} 1020 200 0 1 {name=lu31b lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -40 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=lsA4d lab=OUTA}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=lsA4g lab=CB4}
C {devices/lab_pin.sym} 1360 -10 0 1 {name=lsA4s lab=N4}
C {devices/lab_pin.sym} 1360 -40 0 1 {name=lsA4b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 30 0 1 {name=lsB4d lab=OUTB}
C {devices/lab_pin.sym} 1320 60 0 0 {name=lsB4g lab=CODE4}
C {devices/lab_pin.sym} 1360 90 0 1 {name=lsB4s lab=N4}
C {devices/lab_pin.sym} 1360 60 0 1 {name=lsB4b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 160 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 130 0 1 {name=lsA3d lab=OUTA}
C {devices/lab_pin.sym} 1320 160 0 0 {name=lsA3g lab=CB3}
C {devices/lab_pin.sym} 1360 190 0 1 {name=lsA3s lab=N3}
C {devices/lab_pin.sym} 1360 160 0 1 {name=lsA3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 260 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 230 0 1 {name=lsB3d lab=OUTB}
C {devices/lab_pin.sym} 1320 260 0 0 {name=lsB3g lab=CODE3}
C {devices/lab_pin.sym} 1360 290 0 1 {name=lsB3s lab=N3}
C {devices/lab_pin.sym} 1360 260 0 1 {name=lsB3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 360 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 330 0 1 {name=lsA2d lab=OUTA}
C {devices/lab_pin.sym} 1320 360 0 0 {name=lsA2g lab=CB2}
C {devices/lab_pin.sym} 1360 390 0 1 {name=lsA2s lab=N2}
C {devices/lab_pin.sym} 1360 360 0 1 {name=lsA2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 460 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 430 0 1 {name=lsB2d lab=OUTB}
C {devices/lab_pin.sym} 1320 460 0 0 {name=lsB2g lab=CODE2}
C {devices/lab_pin.sym} 1360 490 0 1 {name=lsB2s lab=N2}
C {devices/lab_pin.sym} 1360 460 0 1 {name=lsB2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 560 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 530 0 1 {name=lsA1d lab=OUTA}
C {devices/lab_pin.sym} 1320 560 0 0 {name=lsA1g lab=CB1}
C {devices/lab_pin.sym} 1360 590 0 1 {name=lsA1s lab=N1}
C {devices/lab_pin.sym} 1360 560 0 1 {name=lsA1b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 660 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 630 0 1 {name=lsB1d lab=OUTB}
C {devices/lab_pin.sym} 1320 660 0 0 {name=lsB1g lab=CODE1}
C {devices/lab_pin.sym} 1360 690 0 1 {name=lsB1s lab=N1}
C {devices/lab_pin.sym} 1360 660 0 1 {name=lsB1b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 760 0 0 {name=MSA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 730 0 1 {name=lsA0d lab=OUTA}
C {devices/lab_pin.sym} 1320 760 0 0 {name=lsA0g lab=CB0}
C {devices/lab_pin.sym} 1360 790 0 1 {name=lsA0s lab=N0}
C {devices/lab_pin.sym} 1360 760 0 1 {name=lsA0b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 860 0 0 {name=MSB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 830 0 1 {name=lsB0d lab=OUTB}
C {devices/lab_pin.sym} 1320 860 0 0 {name=lsB0g lab=CODE0}
C {devices/lab_pin.sym} 1360 890 0 1 {name=lsB0s lab=N0}
C {devices/lab_pin.sym} 1360 860 0 1 {name=lsB0b lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -40 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=li4pd lab=VDDD}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=li4pg lab=CODE4}
C {devices/lab_pin.sym} 1660 -10 0 1 {name=li4ps lab=CB4}
C {devices/lab_pin.sym} 1660 -40 0 1 {name=li4pb lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 60 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 30 0 1 {name=li4nd lab=CB4}
C {devices/lab_pin.sym} 1620 60 0 0 {name=li4ng lab=CODE4}
C {devices/lab_pin.sym} 1660 90 0 1 {name=li4ns lab=VSSD}
C {devices/lab_pin.sym} 1660 60 0 1 {name=li4nb lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 160 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 130 0 1 {name=li3pd lab=VDDD}
C {devices/lab_pin.sym} 1620 160 0 0 {name=li3pg lab=CODE3}
C {devices/lab_pin.sym} 1660 190 0 1 {name=li3ps lab=CB3}
C {devices/lab_pin.sym} 1660 160 0 1 {name=li3pb lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 230 0 1 {name=li3nd lab=CB3}
C {devices/lab_pin.sym} 1620 260 0 0 {name=li3ng lab=CODE3}
C {devices/lab_pin.sym} 1660 290 0 1 {name=li3ns lab=VSSD}
C {devices/lab_pin.sym} 1660 260 0 1 {name=li3nb lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 360 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 330 0 1 {name=li2pd lab=VDDD}
C {devices/lab_pin.sym} 1620 360 0 0 {name=li2pg lab=CODE2}
C {devices/lab_pin.sym} 1660 390 0 1 {name=li2ps lab=CB2}
C {devices/lab_pin.sym} 1660 360 0 1 {name=li2pb lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 430 0 1 {name=li2nd lab=CB2}
C {devices/lab_pin.sym} 1620 460 0 0 {name=li2ng lab=CODE2}
C {devices/lab_pin.sym} 1660 490 0 1 {name=li2ns lab=VSSD}
C {devices/lab_pin.sym} 1660 460 0 1 {name=li2nb lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 560 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 530 0 1 {name=li1pd lab=VDDD}
C {devices/lab_pin.sym} 1620 560 0 0 {name=li1pg lab=CODE1}
C {devices/lab_pin.sym} 1660 590 0 1 {name=li1ps lab=CB1}
C {devices/lab_pin.sym} 1660 560 0 1 {name=li1pb lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 660 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 630 0 1 {name=li1nd lab=CB1}
C {devices/lab_pin.sym} 1620 660 0 0 {name=li1ng lab=CODE1}
C {devices/lab_pin.sym} 1660 690 0 1 {name=li1ns lab=VSSD}
C {devices/lab_pin.sym} 1660 660 0 1 {name=li1nb lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 760 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 730 0 1 {name=li0pd lab=VDDD}
C {devices/lab_pin.sym} 1620 760 0 0 {name=li0pg lab=CODE0}
C {devices/lab_pin.sym} 1660 790 0 1 {name=li0ps lab=CB0}
C {devices/lab_pin.sym} 1660 760 0 1 {name=li0pb lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 860 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 830 0 1 {name=li0nd lab=CB0}
C {devices/lab_pin.sym} 1620 860 0 0 {name=li0ng lab=CODE0}
C {devices/lab_pin.sym} 1660 890 0 1 {name=li0ns lab=VSSD}
C {devices/lab_pin.sym} 1660 860 0 1 {name=li0nb lab=VSSD}
