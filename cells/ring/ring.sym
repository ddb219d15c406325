v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 0 60 0 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=itune dir=in}
T {itune} -56 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ilatch dir=in}
T {ilatch} -56 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=band0 dir=in}
T {band0} -56 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=band1 dir=in}
T {band1} -56 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=band2 dir=in}
T {band2} -56 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ip dir=out}
T {ip} -56 -26 0 0 0.2 0.2 {}
L 4 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=in dir=out}
T {in} 56 -126 0 1 0.2 0.2 {}
L 4 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=qp dir=out}
T {qp} 56 -106 0 1 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=qn dir=out}
T {qn} 56 -86 0 1 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vdd dir=inout}
T {vdd} 56 -66 0 1 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vcore dir=inout}
T {vcore} 56 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
T {vss} 56 -26 0 1 0.2 0.2 {}
L 4 -60 -140 -60 0 {}
L 4 60 -140 60 0 {}
T {@symname} -30 5 0 0 0.3 0.3 {}
T {@name} -30 -160 0 0 0.2 0.2 {}
T {itune: gate of the input-pair tails, from the v2i itune diode} -60 30 0 0 0.15 0.15 {}
T {ilatch: gate of the latch tails, from the v2i ilatch diode} -60 42 0 0 0.15 0.15 {}
T {band0: vcore CMOS, code 7 is the highest band} -60 54 0 0 0.15 0.15 {}
T {ip: 0 degrees} -60 66 0 0 0.15 0.15 {}
T {in: 180 degrees} -60 78 0 0 0.15 0.15 {}
T {qp: 90 degrees} -60 90 0 0 0.15 0.15 {}
T {qn: 270 degrees} -60 102 0 0 0.15 0.15 {}
T {vcore: band decode only} -60 114 0 0 0.15 0.15 {}
