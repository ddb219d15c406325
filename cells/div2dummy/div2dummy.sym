v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clkp dir=in}
L 4 -80 -20 -60 -20 {}
T {clkp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clkn dir=in}
L 4 -80 20 -60 20 {}
T {clkn} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
