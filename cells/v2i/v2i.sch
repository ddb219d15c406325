v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=iref}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ipump}
C {opin.sym} -400 -210 0 0 {name=p4 lab=itune}
C {opin.sym} -400 -180 0 0 {name=p5 lab=ilatch}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcore}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {reference} 0 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {diode sinks the 50 uA reference, l 1u for low flicker noise} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {copies 50 uA into the PMOS bias diode} 160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=vcore}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=vcore}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=ipump}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M5 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l17 lab=vcore}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=ilatch}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=vcore}
T {M3 to M5 equal: 50 uA each to the pump iref and the latch diode} 380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M6 l=1u w=2u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l21 lab=vcore}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1020 -270 0 0 {name=l23 lab=itune}
C {lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vcore}
T {fixed part of itune, 81 uA (26/16 of 50 uA)} 960 -250 0 0 0.2 0.2 {}
T {keeps the ring running at vctrl = 0} 960 -235 0 0 0.2 0.2 {}
T {transconductor} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=pgm}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=sdeg}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vss}
T {wide, so it stays in weak inversion and its source follows vctrl} -60 50 0 0 0.2 0.2 {}
T {gain 0.72 from 0.36 to 0.84 V, within 7 percent} -60 65 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l29 lab=sdeg}
C {lab_pin.sym} 0 150 0 0 {name=l30 lab=vss}
T {26 kohm: 28 uA/V, sets Kvco} 20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M8 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l31 lab=vcore}
C {lab_pin.sym} 180 0 0 0 {name=l32 lab=pgm}
C {lab_pin.sym} 220 30 0 0 {name=l33 lab=pgm}
C {lab_pin.sym} 220 0 0 0 {name=l34 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=vcore}
C {lab_pin.sym} 380 0 0 0 {name=l36 lab=pgm}
C {lab_pin.sym} 420 30 0 0 {name=l37 lab=itune}
C {lab_pin.sym} 420 0 0 0 {name=l38 lab=vcore}
T {M8, M9 wide: low Vsg leaves M7 in saturation at vctrl = 0.84 V} 160 50 0 0 0.2 0.2 {}
T {ring tail diodes} 600 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M10 l=0.5u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l39 lab=itune}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=itune}
C {lab_pin.sym} 620 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l43 lab=ilatch}
C {lab_pin.sym} 780 0 0 0 {name=l44 lab=ilatch}
C {lab_pin.sym} 820 30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l46 lab=vss}
T {unit w 4u l 0.5u, the same device as the ring tails} 560 50 0 0 0.2 0.2 {}
T {M10 is 2 units, M11 is 1 unit} 560 65 0 0 0.2 0.2 {}
T {itune and ilatch carry the gate of these NMOS diodes. The ring's tails are 32 units (input pair) and 14 units (latch) per stage,} -400 240 0 0 0.2 0.2 {}
T {so each stage sinks 16 x I(M10) and 14 x I(M11). itune is about 1.34 mA at vctrl = 0 and rises about 0.43 mA/V, ilatch is 0.69 mA.} -400 255 0 0 0.2 0.2 {}
T {Route both nets shielded and short, because the ring's mirror ratio multiplies any noise picked up on them.} -400 270 0 0 0.2 0.2 {}
