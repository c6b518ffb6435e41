v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VDDA dir=inout}
L 7 130 -50 150 -50 {}
T {VDDA} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSSA dir=inout}
L 7 130 -30 150 -30 {}
T {VSSA} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VDDD dir=inout}
L 7 130 -10 150 -10 {}
T {VDDD} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VSSD dir=inout}
L 7 130 10 150 10 {}
T {VSSD} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VBD dir=in}
L 4 -150 -50 -130 -50 {}
T {VBD} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=CODE4 dir=in}
L 4 -150 -30 -130 -30 {}
T {CODE4} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=CODE3 dir=in}
L 4 -150 -10 -130 -10 {}
T {CODE3} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=CODE2 dir=in}
L 4 -150 10 -130 10 {}
T {CODE2} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=CODE1 dir=in}
L 4 -150 30 -130 30 {}
T {CODE1} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=CODE0 dir=in}
L 4 -150 50 -130 50 {}
T {CODE0} -125 46 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=OUTA dir=inout}
L 7 130 30 150 30 {}
T {OUTA} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=OUTB dir=inout}
L 7 130 50 150 50 {}
T {OUTB} 125 46 0 1 0.2 0.2 {}
