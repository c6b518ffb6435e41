v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated ring oscillator: a NAND and four inverters, each starved from VCTRL at its NMOS foot} 0 -420 0 0 0.5 0.5 {}
T {gating NAND} 200 -80 0 0 0.3 0.3 {}
T {RUN low holds N1 high, so N5 and RING rest high and every
stage is static: no bias branch, leakage only} 200 -170 0 0 0.2 0.2 {}
T {starved inverters} 700 -80 0 0 0.3 0.3 {}
T {Minimum inverters (0.42/0.15) keep the node load, and so the
ring's power, small: about 75 uW at 640 MHz with the counter flop
at tt. The series NMOS of the NAND is 0.64 wide so its two
devices fall about as fast as one 0.42 device.} 700 -190 0 0 0.2 0.2 {}
T {Starving NMOS 0.6/1 in each stage: 1.5625 ns at VCTRL near
0.97 V at tt. L = 1 rather than 0.15 keeps the current a square
law of VCTRL (Kvco near 2 GHz/V at lock), and by hand the area of
0.6 um2 keeps the threshold mismatch near 6 mV, about 1.3% of
the period.} 700 330 0 0 0.2 0.2 {}
T {output buffer} 1760 -80 0 0 0.3 0.3 {}
T {A minimum inverter on N5, then a 1.26/0.64 inverter for the
counter flop's clock pin and its wire. RING follows N5, so it
rests high and each rising edge ends a whole period.} 1760 -190 0 0 0.2 0.2 {}
T {estimated wire loads} 200 360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} 0 -280 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} 0 -250 0 0 {name=p4 lab=RUN}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=RING}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l2 lab=N5}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l4 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 -40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l5 lab=VDDD}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l6 lab=RUN}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l7 lab=N1}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} 220 60 0 0 {name=l10 lab=N5}
C {devices/lab_pin.sym} 260 90 0 1 {name=l11 lab=A1}
C {devices/lab_pin.sym} 260 60 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 1 {name=l13 lab=A1}
C {devices/lab_pin.sym} 220 160 0 0 {name=l14 lab=RUN}
C {devices/lab_pin.sym} 260 190 0 1 {name=l15 lab=S1}
C {devices/lab_pin.sym} 260 160 0 1 {name=l16 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=M5 L=1 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l17 lab=S1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l18 lab=VCTRL}
C {devices/lab_pin.sym} 260 290 0 1 {name=l19 lab=VSSD}
C {devices/lab_pin.sym} 260 260 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 740 -40 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l21 lab=VDDD}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l22 lab=N1}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l23 lab=N2}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 720 60 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 760 90 0 1 {name=l27 lab=S2}
C {devices/lab_pin.sym} 760 60 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=M8 L=1 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 230 0 1 {name=l29 lab=S2}
C {devices/lab_pin.sym} 720 260 0 0 {name=l30 lab=VCTRL}
C {devices/lab_pin.sym} 760 290 0 1 {name=l31 lab=VSSD}
C {devices/lab_pin.sym} 760 260 0 1 {name=l32 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 990 -40 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -70 0 1 {name=l33 lab=VDDD}
C {devices/lab_pin.sym} 970 -40 0 0 {name=l34 lab=N2}
C {devices/lab_pin.sym} 1010 -10 0 1 {name=l35 lab=N3}
C {devices/lab_pin.sym} 1010 -40 0 1 {name=l36 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 990 60 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1010 30 0 1 {name=l37 lab=N3}
C {devices/lab_pin.sym} 970 60 0 0 {name=l38 lab=N2}
C {devices/lab_pin.sym} 1010 90 0 1 {name=l39 lab=S3}
C {devices/lab_pin.sym} 1010 60 0 1 {name=l40 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 990 260 0 0 {name=M11 L=1 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1010 230 0 1 {name=l41 lab=S3}
C {devices/lab_pin.sym} 970 260 0 0 {name=l42 lab=VCTRL}
C {devices/lab_pin.sym} 1010 290 0 1 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 1010 260 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -40 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l45 lab=VDDD}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l46 lab=N3}
C {devices/lab_pin.sym} 1260 -10 0 1 {name=l47 lab=N4}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l48 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l49 lab=N4}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l50 lab=N3}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l51 lab=S4}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l52 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=M14 L=1 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l53 lab=S4}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l54 lab=VCTRL}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l55 lab=VSSD}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l56 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1490 -40 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1510 -70 0 1 {name=l57 lab=VDDD}
C {devices/lab_pin.sym} 1470 -40 0 0 {name=l58 lab=N4}
C {devices/lab_pin.sym} 1510 -10 0 1 {name=l59 lab=N5}
C {devices/lab_pin.sym} 1510 -40 0 1 {name=l60 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1490 60 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1510 30 0 1 {name=l61 lab=N5}
C {devices/lab_pin.sym} 1470 60 0 0 {name=l62 lab=N4}
C {devices/lab_pin.sym} 1510 90 0 1 {name=l63 lab=S5}
C {devices/lab_pin.sym} 1510 60 0 1 {name=l64 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1490 260 0 0 {name=M17 L=1 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1510 230 0 1 {name=l65 lab=S5}
C {devices/lab_pin.sym} 1470 260 0 0 {name=l66 lab=VCTRL}
C {devices/lab_pin.sym} 1510 290 0 1 {name=l67 lab=VSSD}
C {devices/lab_pin.sym} 1510 260 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l69 lab=VDDD}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l70 lab=N5}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l71 lab=RINGB}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l73 lab=RINGB}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l74 lab=N5}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l75 lab=VSSD}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l76 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -40 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l77 lab=VDDD}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l78 lab=RINGB}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l79 lab=RING}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l80 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=M21 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l81 lab=RING}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l82 lab=RINGB}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l83 lab=VSSD}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l84 lab=VSSD}
C {devices/capa.sym} 360 440 0 0 {name=C1 m=1 value=0.5f}
C {devices/lab_pin.sym} 360 410 0 1 {name=l85 lab=N1}
C {devices/lab_pin.sym} 360 470 0 1 {name=l86 lab=VSSD}
C {devices/capa.sym} 480 440 0 0 {name=C2 m=1 value=0.5f}
C {devices/lab_pin.sym} 480 410 0 1 {name=l87 lab=N2}
C {devices/lab_pin.sym} 480 470 0 1 {name=l88 lab=VSSD}
C {devices/capa.sym} 600 440 0 0 {name=C3 m=1 value=0.5f}
C {devices/lab_pin.sym} 600 410 0 1 {name=l89 lab=N3}
C {devices/lab_pin.sym} 600 470 0 1 {name=l90 lab=VSSD}
C {devices/capa.sym} 720 440 0 0 {name=C4 m=1 value=0.5f}
C {devices/lab_pin.sym} 720 410 0 1 {name=l91 lab=N4}
C {devices/lab_pin.sym} 720 470 0 1 {name=l92 lab=VSSD}
C {devices/capa.sym} 840 440 0 0 {name=C5 m=1 value=0.5f}
C {devices/lab_pin.sym} 840 410 0 1 {name=l93 lab=N5}
C {devices/lab_pin.sym} 840 470 0 1 {name=l94 lab=VSSD}
C {devices/capa.sym} 960 440 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 960 410 0 1 {name=l95 lab=RING}
C {devices/lab_pin.sym} 960 470 0 1 {name=l96 lab=VSSD}
