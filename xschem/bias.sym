v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VDDA dir=inout}
L 7 130 -70 150 -70 {}
T {VDDA} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VSSA dir=inout}
L 7 130 -50 150 -50 {}
T {VSSA} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=IREF dir=inout}
L 7 130 -30 150 -30 {}
T {IREF} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VBP dir=out}
L 4 130 -10 150 -10 {}
T {VBP} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VCP dir=out}
L 4 130 10 150 10 {}
T {VCP} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VCN dir=out}
L 4 130 30 150 30 {}
T {VCN} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VBK dir=out}
L 4 130 50 150 50 {}
T {VBK} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=VBD dir=out}
L 4 130 70 150 70 {}
T {VBD} 125 66 0 1 0.2 0.2 {}
