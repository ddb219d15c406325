v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zero near 0.72 MHz with C1} 60 -130 0 0 0.3 0.3 {}
T {4.7 kohm sets the 3 MHz crossover at the measured Kvco/N of 40 MHz/V} 60 -110 0 0 0.3 0.3 {}
T {C1 = 30 C2 for phase margin over 2 to 4.5 MHz} 60 -10 0 0 0.3 0.3 {}
T {C2 trims ripple of the reset pulse} 240 -110 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=88.5e-6 l=88.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C2 model=cap_cmim w=32.2e-6 l=32.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 200 -70 0 0 {name=l6 lab=vss}
