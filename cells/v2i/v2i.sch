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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=4u w=16u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {diode sinks the 50 uA reference, long and wide for low flicker in the fixed part} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M2 l=4u w=15.27u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {copies 50 uA into the PMOS bias diode} 160 -250 0 0 0.2 0.2 {}
T {4.6% narrower than M1 because its higher drain voltage raises its current in weak inversion} 160 -235 0 0 0.2 0.2 {}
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
T {M3 to M5 equal: 50 uA each to the pump iref and the latch diode} 380 -200 0 0 0.2 0.2 {}
T {fixed part of itune} 0 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M12 l=4u w=16u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l21 lab=pfixd}
C {lab_pin.sym} -20 -600 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 20 -570 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l24 lab=vss}
T {same unit as M1, 75 uA into the fixed reference} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -660 0 0 {name=R13 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 -690 0 0 {name=l25 lab=vcore}
C {lab_pin.sym} 200 -630 0 0 {name=l26 lab=sfixd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -580 0 0 {name=M13 l=2u w=16u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -610 0 0 {name=l27 lab=sfixd}
C {lab_pin.sym} 180 -580 0 0 {name=l28 lab=pfixd}
C {lab_pin.sym} 220 -550 0 0 {name=l29 lab=pfixd}
C {lab_pin.sym} 220 -580 0 0 {name=l30 lab=vcore}
T {degenerated diode, 3 units against 42 in M6 and R6} 160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RF w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l31 lab=pfixd}
C {lab_pin.sym} 400 -570 0 0 {name=l32 lab=pfix}
C {sg13g2_pr/cap_cmim.sym} 550 -600 0 0 {name=CF model=cap_cmim w=50u l=50u m=6 spiceprefix=X}
C {lab_pin.sym} 550 -630 0 0 {name=l33 lab=pfix}
C {lab_pin.sym} 550 -570 0 0 {name=l34 lab=vcore}
T {510 kohm and 22.5 pF, corner 14 kHz, filters the reference chain off the fixed part} 380 -520 0 0 0.2 0.2 {}
T {slow start: itune settles to 1% within 85 us of vcore and iref} 380 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -660 0 0 {name=R6 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=42}
C {lab_pin.sym} 800 -690 0 0 {name=l35 lab=vcore}
C {lab_pin.sym} 800 -630 0 0 {name=l36 lab=sfix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -580 0 0 {name=M6 l=2u w=16u ng=1 m=42 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -610 0 0 {name=l37 lab=sfix}
C {lab_pin.sym} 780 -580 0 0 {name=l38 lab=pfix}
C {lab_pin.sym} 820 -550 0 0 {name=l39 lab=itune}
C {lab_pin.sym} 820 -580 0 0 {name=l40 lab=vcore}
T {14 x 75 uA, about 1.06 mA, keeps the ring running at vctrl = 0} 760 -520 0 0 0.2 0.2 {}
T {0.2 V across R6 cuts the gain from pfix to itune from 7 mS to 3 mS} 760 -505 0 0 0.2 0.2 {}
T {transconductor} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M7 l=1u w=10u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l41 lab=pgm}
C {lab_pin.sym} -20 0 0 0 {name=l42 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l43 lab=sdeg}
C {lab_pin.sym} 20 0 0 0 {name=l44 lab=vss}
T {wide, so it stays in weak inversion and its source follows vctrl} -60 50 0 0 0.2 0.2 {}
T {gain 0.72 from 0.36 to 0.84 V, within 7 percent} -60 65 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 0 90 0 0 {name=l45 lab=sdeg}
C {lab_pin.sym} 0 150 0 0 {name=l46 lab=vss}
T {26/6 kohm: 0.17 mA/V into M8} 20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M8 l=1u w=4u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l47 lab=vcore}
C {lab_pin.sym} 180 0 0 0 {name=l48 lab=pgm}
C {lab_pin.sym} 220 30 0 0 {name=l49 lab=pgm}
C {lab_pin.sym} 220 0 0 0 {name=l50 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=1u w=4u ng=1 m=48 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l51 lab=vcore}
C {lab_pin.sym} 380 0 0 0 {name=l52 lab=pgm}
C {lab_pin.sym} 420 30 0 0 {name=l53 lab=itune}
C {lab_pin.sym} 420 0 0 0 {name=l54 lab=vcore}
T {M8, M9 wide: low Vsg leaves M7 in saturation at vctrl = 0.84 V} 160 50 0 0 0.2 0.2 {}
T {M9 is twice M8, which halves the transconductor's current} 160 65 0 0 0.2 0.2 {}
T {ring tail diodes} 600 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M10 l=0.5u w=4u ng=2 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l55 lab=itune}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=itune}
C {lab_pin.sym} 620 30 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l59 lab=ilatch}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=ilatch}
C {lab_pin.sym} 820 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l62 lab=vss}
T {unit w 4u l 0.5u, the same device as the ring tails} 560 50 0 0 0.2 0.2 {}
T {M10 is 24 units, M11 is 1 unit} 560 65 0 0 0.2 0.2 {}
T {itune and ilatch carry the gate of these NMOS diodes. The ring's tails are 32 units (input pair) and 14 units (latch) per stage,} -400 240 0 0 0.2 0.2 {}
T {so each stage sinks 4/3 x I(M10) and 14 x I(M11). itune is about 1.34 mA at vctrl = 0 and rises about 0.43 mA/V, ilatch is 0.69 mA.} -400 255 0 0 0.2 0.2 {}
T {The low ratio on itune keeps the diode's own noise, and that of the sources feeding it, from being multiplied into the tails.} -400 270 0 0 0.2 0.2 {}
T {Route both nets shielded and short all the same.} -400 285 0 0 0.2 0.2 {}
