v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Telescopic cascode CSA with split bias branch and source follower} 0 -420 0 0 0.5 0.5 {}
T {VCSA is the amplifier output, VFB the feedback side (Cf, follower gate).
The core joins them; the stability bench breaks the loop between them.} 0 -30 0 0 0.25 0.25 {}
T {input device} 200 340 0 0 0.3 0.3 {}
T {2.5 uA at gm/ID near 21, Cgg about 22 fF
against 100 fF of sensor; L=0.5 for 1/f} 290 320 0 0 0.2 0.2 {}
T {NMOS cascode} 200 160 0 0 0.3 0.3 {}
T {0.5 uA, same current density as M1
so the bias replica holds M1 at VDS = VGS} 290 220 0 0 0.2 0.2 {}
T {split branch} 500 160 0 0 0.3 0.3 {}
T {2.0 uA into the input drain; long channel
keeps its gm near a quarter of M1's for noise} 590 220 0 0 0.2 0.2 {}
T {cascoded load} 200 -10 0 0 0.3 0.3 {}
T {0.5 uA, a quarter of M3 at its density} 290 50 0 0 0.2 0.2 {}
T {short and wide for a small VSD} 290 130 0 0 0.2 0.2 {}
T {feedback capacitor} 800 -10 0 0 0.3 0.3 {}
T {one MIM square, 10.1 fF; top plate on IN
so the bottom plate's parasitic sits on VFB} 870 30 0 0 0.2 0.2 {}
T {source follower} 800 160 0 0 0.3 0.3 {}
T {LVT keeps VSF near 0.3 V at ss, 1.62 V;
matched by the VTH follower in disc_input} 890 220 0 0 0.2 0.2 {}
T {0.5 uA, half the IREF diode} 890 320 0 0 0.2 0.2 {}
T {estimated wire loads} 1100 -10 0 0 0.3 0.3 {}
T {bump route on IN, pair route on VSF} 1100 100 0 0 0.2 0.2 {}
T {pair-input band limit} 1100 160 0 0 0.3 0.3 {}
T {About 200 fF against the follower's 90 kOhm puts a pole near
9 MHz. It cuts the white noise that the CSA passes above the
Krummenacher corner, which alone took the ENC past 200 e.} 1170 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -310 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -280 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 0 -250 0 0 {name=p4 lab=VCSA}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=VFB}
C {devices/opin.sym} 0 -190 0 0 {name=p6 lab=VSF}
C {devices/ipin.sym} 0 -160 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} 0 -130 0 0 {name=p8 lab=VCP}
C {devices/ipin.sym} 0 -100 0 0 {name=p9 lab=VCN}
C {devices/ipin.sym} 0 -70 0 0 {name=p10 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 1 {name=l1 lab=XD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 260 330 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 260 300 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l5 lab=VCSA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l6 lab=VCN}
C {devices/lab_pin.sym} 260 230 0 1 {name=l7 lab=XD}
C {devices/lab_pin.sym} 260 200 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=M3 L=4 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 520 200 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 560 230 0 1 {name=l11 lab=XD}
C {devices/lab_pin.sym} 560 200 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 30 0 0 {name=M4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 0 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 260 60 0 1 {name=l15 lab=XP}
C {devices/lab_pin.sym} 260 30 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 110 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 80 0 1 {name=l17 lab=XP}
C {devices/lab_pin.sym} 220 110 0 0 {name=l18 lab=VCP}
C {devices/lab_pin.sym} 260 140 0 1 {name=l19 lab=VCSA}
C {devices/lab_pin.sym} 260 110 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 40 0 0 {name=C1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 10 0 1 {name=l21 lab=IN}
C {devices/lab_pin.sym} 840 70 0 1 {name=l22 lab=VFB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 lab=VFB}
C {devices/lab_pin.sym} 860 230 0 1 {name=l25 lab=VSF}
C {devices/lab_pin.sym} 860 200 0 1 {name=l26 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l27 lab=VSF}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 860 330 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 860 300 0 1 {name=l30 lab=VSSA}
C {devices/capa.sym} 1140 40 0 0 {name=C2 m=1 value=4f}
C {devices/lab_pin.sym} 1140 10 0 1 {name=l31 lab=IN}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l32 lab=VSSA}
C {devices/capa.sym} 1240 40 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 1240 10 0 1 {name=l33 lab=VCSA}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l34 lab=VSSA}
C {devices/capa.sym} 1340 40 0 0 {name=C4 m=1 value=3f}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l35 lab=VSF}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 210 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l37 lab=VSF}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l38 lab=VSSA}
