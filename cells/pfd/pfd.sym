v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ref dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=up dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=upb dir=out}
B 5 97.5 17.5 102.5 22.5 {name=dn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vcore dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {ref} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {fb} -75 -26 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {up} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {upb} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {dn} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {dnb} 75 54 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vcore} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
T {@symname} -30 -95 0 0 0.25 0.25 {}
T {@name} -30 80 0 0 0.25 0.25 {}
