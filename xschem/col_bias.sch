v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column bias master from IREF} 0 -420 0 0 0.5 0.5 {}
T {IREF diode} 200 -40 0 0 0.3 0.3 {}
T {the pixel's own IREF diode, so the mirror runs 1:1} 290 20 0 0 0.2 0.2 {}
T {NMOS mirror and PMOS diode} 500 -40 0 0 0.3 0.3 {}
T {1 uA; with IREF this is the master's own 2 uA} 590 20 0 0 0.2 0.2 {}
T {PMOS outputs, one a pixel} 200 200 0 0 0.3 0.3 {}
T {1 uA each into a pixel's IREF diode, one instance each so that each draws its
own mismatch. W/L = 1 puts the PMOS diode's gate near the NMOS diode's VGS,
so M2 sits at M1's drain voltage, and keeps the shared gate small: at power-up
M2's 1 uA slews it down from VDDA (larger outputs added 5 us to start-up).
About 160 MOhm each, so the far pixels' VSSA drop moves nothing.} 290 260 0 0 0.2 0.2 {}
T {gate filter} 900 -40 0 0 0.3 0.3 {}
T {about 1 pF on the shared gate keeps the noise of
the diodes and the NMOS mirror out of every pixel's IREF} 990 20 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 0 -250 0 0 {name=p4 lab=OUT1}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=OUT2}
C {devices/opin.sym} 0 -190 0 0 {name=p6 lab=OUT3}
C {devices/opin.sym} 0 -160 0 0 {name=p7 lab=OUT4}
C {devices/opin.sym} 0 -130 0 0 {name=p8 lab=OUT5}
C {devices/opin.sym} 0 -100 0 0 {name=p9 lab=OUT6}
C {devices/opin.sym} 0 -70 0 0 {name=p10 lab=OUT7}
C {devices/opin.sym} 0 -40 0 0 {name=p11 lab=OUT8}
C {devices/opin.sym} 0 -10 0 0 {name=p12 lab=OUT9}
C {devices/opin.sym} 0 20 0 0 {name=p13 lab=OUT10}
C {devices/opin.sym} 0 50 0 0 {name=p14 lab=OUT11}
C {devices/opin.sym} 0 80 0 0 {name=p15 lab=OUT12}
C {devices/opin.sym} 0 110 0 0 {name=p16 lab=OUT13}
C {devices/opin.sym} 0 140 0 0 {name=p17 lab=OUT14}
C {devices/opin.sym} 0 170 0 0 {name=p18 lab=OUT15}
C {devices/opin.sym} 0 200 0 0 {name=p19 lab=OUT16}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=M2 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 70 0 1 {name=l5 lab=VGP}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 560 130 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 560 100 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=VGP}
C {devices/lab_pin.sym} 560 30 0 1 {name=l11 lab=VGP}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 380 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 350 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 220 380 0 0 {name=l14 lab=VGP}
C {devices/lab_pin.sym} 260 410 0 1 {name=l15 lab=OUT1}
C {devices/lab_pin.sym} 260 380 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 440 380 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 350 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 420 380 0 0 {name=l18 lab=VGP}
C {devices/lab_pin.sym} 460 410 0 1 {name=l19 lab=OUT2}
C {devices/lab_pin.sym} 460 380 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 640 380 0 0 {name=M6 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 350 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 620 380 0 0 {name=l22 lab=VGP}
C {devices/lab_pin.sym} 660 410 0 1 {name=l23 lab=OUT3}
C {devices/lab_pin.sym} 660 380 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 840 380 0 0 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 820 380 0 0 {name=l26 lab=VGP}
C {devices/lab_pin.sym} 860 410 0 1 {name=l27 lab=OUT4}
C {devices/lab_pin.sym} 860 380 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 380 0 0 {name=M8 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l30 lab=VGP}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l31 lab=OUT5}
C {devices/lab_pin.sym} 1060 380 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 380 0 0 {name=M9 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l34 lab=VGP}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l35 lab=OUT6}
C {devices/lab_pin.sym} 1260 380 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 380 0 0 {name=M10 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l38 lab=VGP}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l39 lab=OUT7}
C {devices/lab_pin.sym} 1460 380 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1640 380 0 0 {name=M11 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 350 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l42 lab=VGP}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l43 lab=OUT8}
C {devices/lab_pin.sym} 1660 380 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 520 0 0 {name=M12 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 220 520 0 0 {name=l46 lab=VGP}
C {devices/lab_pin.sym} 260 550 0 1 {name=l47 lab=OUT9}
C {devices/lab_pin.sym} 260 520 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 440 520 0 0 {name=M13 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 420 520 0 0 {name=l50 lab=VGP}
C {devices/lab_pin.sym} 460 550 0 1 {name=l51 lab=OUT10}
C {devices/lab_pin.sym} 460 520 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=M14 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 620 520 0 0 {name=l54 lab=VGP}
C {devices/lab_pin.sym} 660 550 0 1 {name=l55 lab=OUT11}
C {devices/lab_pin.sym} 660 520 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=M15 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 820 520 0 0 {name=l58 lab=VGP}
C {devices/lab_pin.sym} 860 550 0 1 {name=l59 lab=OUT12}
C {devices/lab_pin.sym} 860 520 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=M16 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l62 lab=VGP}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l63 lab=OUT13}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=M17 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l66 lab=VGP}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l67 lab=OUT14}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 520 0 0 {name=M18 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l70 lab=VGP}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l71 lab=OUT15}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1640 520 0 0 {name=M19 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l74 lab=VGP}
C {devices/lab_pin.sym} 1660 550 0 1 {name=l75 lab=OUT16}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 60 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l200 lab=VDDA}
C {devices/lab_pin.sym} 940 90 0 1 {name=l201 lab=VGP}
