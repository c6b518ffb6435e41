v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -202 0 0 0.2 0.2 {}
P 4 5 130 -190 -130 -190 -130 190 130 190 130 -190 {}
B 5 147.5 -182.5 152.5 -177.5 {name=VDDA dir=inout}
L 7 130 -180 150 -180 {}
T {VDDA} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=VSSA dir=inout}
L 7 130 -160 150 -160 {}
T {VSSA} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=IREF dir=inout}
L 7 130 -140 150 -140 {}
T {IREF} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=OUT1 dir=out}
L 4 130 -120 150 -120 {}
T {OUT1} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=OUT2 dir=out}
L 4 130 -100 150 -100 {}
T {OUT2} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=OUT3 dir=out}
L 4 130 -80 150 -80 {}
T {OUT3} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=OUT4 dir=out}
L 4 130 -60 150 -60 {}
T {OUT4} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=OUT5 dir=out}
L 4 130 -40 150 -40 {}
T {OUT5} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=OUT6 dir=out}
L 4 130 -20 150 -20 {}
T {OUT6} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=OUT7 dir=out}
L 4 130 0 150 0 {}
T {OUT7} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=OUT8 dir=out}
L 4 130 20 150 20 {}
T {OUT8} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=OUT9 dir=out}
L 4 130 40 150 40 {}
T {OUT9} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=OUT10 dir=out}
L 4 130 60 150 60 {}
T {OUT10} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=OUT11 dir=out}
L 4 130 80 150 80 {}
T {OUT11} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=OUT12 dir=out}
L 4 130 100 150 100 {}
T {OUT12} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=OUT13 dir=out}
L 4 130 120 150 120 {}
T {OUT13} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=OUT14 dir=out}
L 4 130 140 150 140 {}
T {OUT14} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=OUT15 dir=out}
L 4 130 160 150 160 {}
T {OUT15} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=OUT16 dir=out}
L 4 130 180 150 180 {}
T {OUT16} 125 176 0 1 0.2 0.2 {}
