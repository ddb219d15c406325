v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sclk dir=in}
L 4 -80 -20 -60 -20 {}
T {sclk} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=clk dir=out}
L 4 60 -20 80 -20 {}
T {clk} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcore dir=inout}
L 4 60 0 80 0 {}
T {vcore} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
