v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica-mirror bias from IREF} 0 -420 0 0 0.5 0.5 {}
T {IREF is also the NMOS reference (VBN) of every sink.} 0 -90 0 0 0.25 0.25 {}
T {IREF diode} 200 -40 0 0 0.3 0.3 {}
T {1 uA in two 1 um fingers, the unit of every NMOS sink} 290 20 0 0 0.2 0.2 {}
T {PMOS reference} 500 -40 0 0 0.3 0.3 {}
T {0.5 uA in one 1 um finger, the unit finger of the
split source, load and pair tail (narrow-width Vth
shifts would skew a mirror of other widths)} 590 20 0 0 0.2 0.2 {}
T {input and cascode replica} 800 -40 0 0 0.3 0.3 {}
T {both at the CSA's 0.25 uA/um, so VCN holds
the input drain near the input device's VGS} 890 220 0 0 0.2 0.2 {}
T {PMOS cascode gate} 1100 -40 0 0 0.3 0.3 {}
T {weak diode: its VSG exceeds the load cascode's by
about 0.35 V, which is what the load source keeps} 1190 20 0 0 0.2 0.2 {}
T {Krummenacher reference} 200 240 0 0 0.3 0.3 {}
T {Ik = 20 nA: M9 (L = 20, the kit's longest) against the IREF
diode gives about 45 nA, and the two-unit diode M10, M16 halves
it in the tail, so 1:50 in all. Each unit is the tail's twin.
W = 0.45, not 0.42: the kit's ss NMOS model at W = 0.42 and
L near 20 has no solution near zero bias, so start-up stalled.} 290 400 0 0 0.2 0.2 {}
T {DAC reference} 800 240 0 0 0.3 0.3 {}
T {54 nA, four DAC units} 890 400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 0 -250 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=VCP}
C {devices/opin.sym} 0 -190 0 0 {name=p6 lab=VCN}
C {devices/opin.sym} 0 -160 0 0 {name=p7 lab=VBK}
C {devices/opin.sym} 0 -130 0 0 {name=p8 lab=VBD}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 70 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 560 130 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 560 100 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=M3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 560 30 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 860 30 0 1 {name=l15 lab=VCN}
C {devices/lab_pin.sym} 860 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l17 lab=VCN}
C {devices/lab_pin.sym} 820 100 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} 860 130 0 1 {name=l19 lab=NR}
C {devices/lab_pin.sym} 860 100 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l21 lab=NR}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=NR}
C {devices/lab_pin.sym} 860 230 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 860 200 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=M7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l25 lab=VCP}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M8 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l30 lab=VCP}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l31 lab=VCP}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 240 380 0 0 {name=M9 L=20 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 350 0 1 {name=l33 lab=VBK}
C {devices/lab_pin.sym} 220 380 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 260 410 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 260 380 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 280 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 220 280 0 0 {name=l38 lab=VBK}
C {devices/lab_pin.sym} 260 310 0 1 {name=l39 lab=VBK}
C {devices/lab_pin.sym} 260 280 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 440 280 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 250 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 420 280 0 0 {name=l62 lab=VBK}
C {devices/lab_pin.sym} 460 310 0 1 {name=l63 lab=VBK}
C {devices/lab_pin.sym} 460 280 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 380 0 0 {name=M11 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 1 {name=l41 lab=VBD}
C {devices/lab_pin.sym} 820 380 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 860 410 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 860 380 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 280 0 0 {name=M12 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 820 280 0 0 {name=l46 lab=VBD}
C {devices/lab_pin.sym} 860 310 0 1 {name=l47 lab=VBD}
C {devices/lab_pin.sym} 860 280 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=M13 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l50 lab=VBD}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l51 lab=VBD}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 280 0 0 {name=M14 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l54 lab=VBD}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l55 lab=VBD}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 280 0 0 {name=M15 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l58 lab=VBD}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l59 lab=VBD}
C {devices/lab_pin.sym} 1460 280 0 1 {name=l60 lab=VDDA}
T {VBP filter} 1700 -40 0 0 0.3 0.3 {}
T {about 1 pF against the 0.5 uA diode: the bias cell's noise on VBP
reached the CSA's input source and made a fifth of the ENC at ff} 1700 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 60 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l61 lab=VBP}
C {devices/lab_pin.sym} 1740 90 0 1 {name=l62 lab=VDDA}
