v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 7 -100 -90 -80 -90 {}
T {in0} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=in0 dir=in}
L 7 -100 -50 -80 -50 {}
T {in1} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=in1 dir=in}
L 7 -100 -10 -80 -10 {}
T {in2} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in2 dir=in}
L 7 -100 30 -80 30 {}
T {in3} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in3 dir=in}
L 7 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 -60 130 -60 150 {}
T {sel0} -55 112 0 0 0.2 0.2 {}
B 5 -62.5 147.5 -57.5 152.5 {name=sel0 dir=in}
L 7 -20 130 -20 150 {}
T {sel1} -15 112 0 0 0.2 0.2 {}
B 5 -22.5 147.5 -17.5 152.5 {name=sel1 dir=in}
L 7 20 130 20 150 {}
T {sel2} 25 112 0 0 0.2 0.2 {}
B 5 17.5 147.5 22.5 152.5 {name=sel2 dir=in}
L 7 60 130 60 150 {}
T {sel3} 65 112 0 0 0.2 0.2 {}
B 5 57.5 147.5 62.5 152.5 {name=sel3 dir=in}
L 7 0 -150 0 -130 {}
T {vdd} 5 -125 0 0 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 7 60 -150 60 -130 {}
T {vss} 65 -125 0 0 0.2 0.2 {}
B 5 57.5 -152.5 62.5 -147.5 {name=vss dir=inout}
T {@symname} -70 -170 0 0 0.3 0.3 {}
T {@name} 90 110 0 0 0.25 0.25 {}
T {4:1 analog mux} -50 50 0 0 0.2 0.2 {}
