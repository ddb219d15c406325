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
L 4 -60 0 60 0 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vctrl dir=in}
T {vctrl} -56 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=iref dir=inout}
T {iref} -56 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ipump dir=out}
T {ipump} -56 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=itune dir=out}
T {itune} -56 -26 0 0 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ilatch dir=out}
T {ilatch} 56 -86 0 1 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vcore dir=inout}
T {vcore} 56 -66 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
T {vss} 56 -46 0 1 0.2 0.2 {}
L 4 -60 -100 -60 0 {}
L 4 60 -100 60 0 {}
T {@symname} -30 5 0 0 0.3 0.3 {}
T {@name} -30 -120 0 0 0.2 0.2 {}
T {vctrl: loop filter node, gate of M7 only} -60 30 0 0 0.15 0.15 {}
T {iref: sinks 50 uA into an NMOS diode} -60 42 0 0 0.15 0.15 {}
T {ipump: sources 50 uA to the pump iref diode} -60 54 0 0 0.15 0.15 {}
T {itune: NMOS diode gate, 1/16 of a stage input-pair tail} -60 66 0 0 0.15 0.15 {}
T {ilatch: NMOS diode gate, 1/14 of a stage latch tail} -60 78 0 0 0.15 0.15 {}
