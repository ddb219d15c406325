v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 7 -140 -60 -100 -60 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -100 -20 {}
T {inn} -95 -26 0 0 0.2 0.2 {}
L 7 -140 20 -100 20 {}
T {ndiv0} -95 14 0 0 0.2 0.2 {}
L 7 -140 60 -100 60 {}
T {ndiv1} -95 54 0 0 0.2 0.2 {}
L 7 100 0 140 0 {}
T {fb} 75 -6 0 0 0.2 0.2 {}
L 7 -40 -160 -40 -120 {}
T {vdd} -45 -115 0 0 0.2 0.2 {}
L 7 40 -160 40 -120 {}
T {vcore} 35 -115 0 0 0.2 0.2 {}
L 7 0 120 0 160 {}
T {vss} -10 100 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ndiv0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=ndiv1 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=fb dir=out}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vdd dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=vcore dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
