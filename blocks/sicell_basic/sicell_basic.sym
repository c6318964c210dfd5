v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 7 -100 -60 -80 -60 {}
T {iin} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iin dir=in}
L 7 80 0 100 0 {}
T {iout} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=iout dir=out}
L 7 -100 -20 -80 -20 {}
T {ibias} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
L 7 -100 20 -80 20 {}
T {phi1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=phi1 dir=in}
L 7 0 -110 0 -90 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 7 0 90 0 110 {}
T {vss} 5 72 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -70 -130 0 0 0.3 0.3 {}
T {@name} -70 100 0 0 0.25 0.25 {}
T {basic memory} -70 -20 0 0 0.2 0.2 {}
