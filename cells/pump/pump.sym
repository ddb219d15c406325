v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=up dir=in}
L 4 -80 -80 -60 -80 {}
T {up} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=upb dir=in}
L 4 -80 -60 -60 -60 {}
T {upb} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dn dir=in}
L 4 -80 -40 -60 -40 {}
T {dn} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dnb dir=in}
L 4 -80 -20 -60 -20 {}
T {dnb} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=hold dir=in}
L 4 -80 0 -60 0 {}
T {hold} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=in}
L 4 -80 20 -60 20 {}
T {iref} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vctrl dir=inout}
L 4 -80 40 -60 40 {}
T {vctrl} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcore dir=inout}
L 4 -80 60 -60 60 {}
T {vcore} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.2 0.2 {}
T {@symname} -30 105 0 0 0.3 0.3 {}
T {@name} 25 -112 0 0 0.2 0.2 {}
