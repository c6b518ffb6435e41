v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage leading-edge discriminator: diode-loaded first stage, mirror second stage, Schmitt output} 0 -420 0 0 0.5 0.5 {}
T {first-stage loads} 200 -80 0 0 0.3 0.3 {}
T {The sinks take 0.7 uA of the 1.2 uA a side, so each diode carries
about 0.5 uA at balance and still about 0.3 uA with the pixel idle at
its threshold: neither output rails, at a first-stage gain near 1.3.
Sinks of 1.05 uA (gain near 3.5) starved the idle side, and a 0.6 fC
pulse then needed about 0.7 LSB more overdrive than at DC.} 200 110 0 0 0.2 0.2 {}

T {second stage} 700 -80 0 0 0.3 0.3 {}
T {three times the diodes, about 0.5 uA a side. L = 1 (NMOS)
and 0.5 (PMOS) keep the gate load on OUTA, OUTB and Y small,
so the first-stage pole is near 4 ns. At L = 2 it was 9.5 ns.} 740 110 0 0 0.2 0.2 {}
T {X idles high while side A carries more;
a hit pulls it to VSSA} 940 -10 0 0 0.2 0.2 {}
T {inverter on the analog supply} 1200 -80 0 0 0.3 0.3 {}
T {LVT PMOS against a weak L = 2 NMOS: the trip point sits
close to VDDA, where X idles, so a hit moves X only a short
way before HIT flips. This took the 0.6 fC pulse from 1.7 to
0.35 LSB above the DC threshold at tt.
It sits on VDDA and VSSA with X, so Z idles at VSSA however
far VDDD is from VDDA.} 1290 -20 0 0 0.2 0.2 {}
T {estimated wire loads} 1200 160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} 0 -250 0 0 {name=p4 lab=VSSD}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=OUTA}
C {devices/iopin.sym} 0 -190 0 0 {name=p6 lab=OUTB}
C {devices/ipin.sym} 0 -160 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} 0 -130 0 0 {name=p8 lab=HIT}
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 0 {name=M1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l1 lab=OUTA}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l2 lab=OUTA}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 440 -40 0 0 {name=M2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l5 lab=OUTB}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l6 lab=OUTB}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M3 L=4 W=1.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l9 lab=OUTA}
C {devices/lab_pin.sym} 220 60 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 260 90 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 260 60 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=M4 L=4 W=1.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 1 {name=l13 lab=OUTB}
C {devices/lab_pin.sym} 420 60 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 460 90 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 460 60 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=M5 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 720 60 0 0 {name=l18 lab=OUTA}
C {devices/lab_pin.sym} 760 90 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 760 60 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=M6 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 30 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 920 60 0 0 {name=l22 lab=OUTB}
C {devices/lab_pin.sym} 960 90 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 960 60 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 740 -40 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l27 lab=Y}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 940 -40 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 960 -10 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 960 -40 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -40 0 0 {name=M9 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 1260 -10 0 1 {name=l35 lab=Z}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l37 lab=Z}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l40 lab=VSSA}
C {devices/capa.sym} 1240 210 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 1240 180 0 1 {name=l41 lab=X}
C {devices/lab_pin.sym} 1240 240 0 1 {name=l42 lab=VSSA}
C {devices/capa.sym} 1340 210 0 0 {name=C2 m=1 value=1f}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l200 lab=Z}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l201 lab=VSSA}
T {Schmitt trigger and output inverter} 1500 -80 0 0 0.3 0.3 {}
T {Z swings rail to rail, so a hit at threshold crosses the
Schmitt's rising trip by a wide margin and HIT snaps to full
swing. With the inverter alone, HIT stopped partway for hits
within about 0.06 fC of threshold. X sees only M9 and M10.
This stage moves Z to VDDD: its trips, 0.4 and 0.65 of VDDD,
lie inside Z's swing for any VDDA and VDDD from 1.62 to 1.98 V,
and 0.36 V on the stacked PMOS gates leaves them off.} 1590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -40 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l43 lab=VDDD}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l44 lab=Z}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l45 lab=P}
C {devices/lab_pin.sym} 1560 -40 0 1 {name=l46 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 60 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l47 lab=P}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l48 lab=Z}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l49 lab=HITB}
C {devices/lab_pin.sym} 1560 60 0 1 {name=l50 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 60 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l51 lab=P}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l52 lab=HITB}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l53 lab=VSSD}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l54 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 260 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l55 lab=N}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l56 lab=Z}
C {devices/lab_pin.sym} 1560 290 0 1 {name=l57 lab=VSSD}
C {devices/lab_pin.sym} 1560 260 0 1 {name=l58 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 160 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 130 0 1 {name=l59 lab=HITB}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l60 lab=Z}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l61 lab=N}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l62 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 160 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 130 0 1 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 1720 160 0 0 {name=l64 lab=HITB}
C {devices/lab_pin.sym} 1760 190 0 1 {name=l65 lab=N}
C {devices/lab_pin.sym} 1760 160 0 1 {name=l66 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -40 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -70 0 1 {name=l67 lab=VDDD}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l68 lab=HITB}
C {devices/lab_pin.sym} 1960 -10 0 1 {name=l69 lab=HIT}
C {devices/lab_pin.sym} 1960 -40 0 1 {name=l70 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 60 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 30 0 1 {name=l71 lab=HIT}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l72 lab=HITB}
C {devices/lab_pin.sym} 1960 90 0 1 {name=l73 lab=VSSD}
C {devices/lab_pin.sym} 1960 60 0 1 {name=l74 lab=VSSD}
