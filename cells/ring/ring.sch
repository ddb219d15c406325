v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=itune}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=ilatch}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=band0}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=band1}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=band2}
C {opin.sym} -500 -250 0 0 {name=p6 lab=ip}
C {opin.sym} -500 -220 0 0 {name=p7 lab=in}
C {opin.sym} -500 -190 0 0 {name=p8 lab=qp}
C {opin.sym} -500 -160 0 0 {name=p9 lab=qn}
C {iopin.sym} -500 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p11 lab=vcore}
C {iopin.sym} -500 -70 0 0 {name=p12 lab=vss}
T {loads} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=R1 w=4e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -430 0 0 {name=l2 lab=ip}
C {sg13g2_pr/rppd.sym} 100 -460 0 0 {name=R2 w=4e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -490 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 -430 0 0 {name=l4 lab=in}
C {sg13g2_pr/rppd.sym} 200 -460 0 0 {name=R3 w=4e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -490 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 200 -430 0 0 {name=l6 lab=qp}
C {sg13g2_pr/rppd.sym} 300 -460 0 0 {name=R4 w=4e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -490 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 -430 0 0 {name=l8 lab=qn}
T {about 400 ohm: 300 mV swing with the 0.7 mA latch tail} 0 -415 0 0 0.2 0.2 {}
T {stage a, inverting: ip follows qn} 0 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -290 0 0 {name=l9 lab=in}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=taila}
C {lab_pin.sym} 20 -260 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 -290 0 0 {name=l13 lab=ip}
C {lab_pin.sym} 80 -260 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 120 -230 0 0 {name=l15 lab=taila}
C {lab_pin.sym} 120 -260 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -290 0 0 {name=l17 lab=in}
C {lab_pin.sym} 180 -260 0 0 {name=l18 lab=ip}
C {lab_pin.sym} 220 -230 0 0 {name=l19 lab=latcha}
C {lab_pin.sym} 220 -260 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -290 0 0 {name=l21 lab=ip}
C {lab_pin.sym} 280 -260 0 0 {name=l22 lab=in}
C {lab_pin.sym} 320 -230 0 0 {name=l23 lab=latcha}
C {lab_pin.sym} 320 -260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 -290 0 0 {name=l25 lab=qn}
C {lab_pin.sym} 480 -260 0 0 {name=l26 lab=ip}
C {lab_pin.sym} 520 -230 0 0 {name=l27 lab=tailb}
C {lab_pin.sym} 520 -260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -290 0 0 {name=l29 lab=qp}
C {lab_pin.sym} 580 -260 0 0 {name=l30 lab=in}
C {lab_pin.sym} 620 -230 0 0 {name=l31 lab=tailb}
C {lab_pin.sym} 620 -260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -290 0 0 {name=l33 lab=qn}
C {lab_pin.sym} 680 -260 0 0 {name=l34 lab=qp}
C {lab_pin.sym} 720 -230 0 0 {name=l35 lab=latchb}
C {lab_pin.sym} 720 -260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 -290 0 0 {name=l37 lab=qp}
C {lab_pin.sym} 780 -260 0 0 {name=l38 lab=qn}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=latchb}
C {lab_pin.sym} 820 -260 0 0 {name=l40 lab=vss}
T {stage b: qp follows ip} 500 -360 0 0 0.25 0.25 {}
T {Q1, Q2 and Q5, Q6 input pairs, Q3, Q4 and Q7, Q8 latch pairs} 0 -200 0 0 0.2 0.2 {}
T {Nx=2 for up to 1.6 mA in one device} 0 -185 0 0 0.2 0.2 {}
T {tails, mirrors of the v2i diodes} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M1 l=0.5u w=4u ng=2 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l41 lab=taila}
C {lab_pin.sym} -20 -40 0 0 {name=l42 lab=itune}
C {lab_pin.sym} 20 -10 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 -40 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -40 0 0 {name=M2 l=0.5u w=4u ng=2 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -70 0 0 {name=l45 lab=latcha}
C {lab_pin.sym} 130 -40 0 0 {name=l46 lab=ilatch}
C {lab_pin.sym} 170 -10 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 170 -40 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M3 l=0.5u w=4u ng=2 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l49 lab=tailb}
C {lab_pin.sym} 280 -40 0 0 {name=l50 lab=itune}
C {lab_pin.sym} 320 -10 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 -40 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -40 0 0 {name=M4 l=0.5u w=4u ng=2 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -70 0 0 {name=l53 lab=latchb}
C {lab_pin.sym} 430 -40 0 0 {name=l54 lab=ilatch}
C {lab_pin.sym} 470 -10 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 470 -40 0 0 {name=l56 lab=vss}
T {m=32 of the v2i unit: 16 x its 2-unit itune diode} 0 10 0 0 0.2 0.2 {}
T {m=14: 14 x its 1-unit ilatch diode} 0 25 0 0 0.2 0.2 {}
T {l 0.5u for flicker noise, Vdsat about 0.1 V against 0.23 V at the lowest emitter level} 0 40 0 0 0.2 0.2 {}
T {band decode: en k is high, and unit k is in, while band is below k} 700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=lb1 lab=vcore}
C {lab_pin.sym} 680 -40 0 0 {name=lb2 lab=band2}
C {lab_pin.sym} 720 -10 0 0 {name=lb3 lab=d1a}
C {lab_pin.sym} 720 -40 0 0 {name=lb4 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=lb5 lab=d1a}
C {lab_pin.sym} 680 40 0 0 {name=lb6 lab=band1}
C {lab_pin.sym} 720 70 0 0 {name=lb7 lab=d1b}
C {lab_pin.sym} 720 40 0 0 {name=lb8 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=lb9 lab=d1b}
C {lab_pin.sym} 680 120 0 0 {name=lb10 lab=band0}
C {lab_pin.sym} 720 150 0 0 {name=lb11 lab=en1}
C {lab_pin.sym} 720 120 0 0 {name=lb12 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=lb13 lab=en1}
C {lab_pin.sym} 780 -40 0 0 {name=lb14 lab=band0}
C {lab_pin.sym} 820 -10 0 0 {name=lb15 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=lb16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=lb17 lab=en1}
C {lab_pin.sym} 780 40 0 0 {name=lb18 lab=band1}
C {lab_pin.sym} 820 70 0 0 {name=lb19 lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=lb20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=lb21 lab=en1}
C {lab_pin.sym} 780 120 0 0 {name=lb22 lab=band2}
C {lab_pin.sym} 820 150 0 0 {name=lb23 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=lb24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -40 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -70 0 0 {name=lb25 lab=vcore}
C {lab_pin.sym} 930 -40 0 0 {name=lb26 lab=band2}
C {lab_pin.sym} 970 -10 0 0 {name=lb27 lab=d2a}
C {lab_pin.sym} 970 -40 0 0 {name=lb28 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 40 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 10 0 0 {name=lb29 lab=d2a}
C {lab_pin.sym} 930 40 0 0 {name=lb30 lab=band1}
C {lab_pin.sym} 970 70 0 0 {name=lb31 lab=en2}
C {lab_pin.sym} 970 40 0 0 {name=lb32 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -40 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -70 0 0 {name=lb33 lab=en2}
C {lab_pin.sym} 1030 -40 0 0 {name=lb34 lab=band1}
C {lab_pin.sym} 1070 -10 0 0 {name=lb35 lab=vss}
C {lab_pin.sym} 1070 -40 0 0 {name=lb36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 40 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 10 0 0 {name=lb37 lab=en2}
C {lab_pin.sym} 1030 40 0 0 {name=lb38 lab=band2}
C {lab_pin.sym} 1070 70 0 0 {name=lb39 lab=vss}
C {lab_pin.sym} 1070 40 0 0 {name=lb40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -40 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=lb41 lab=vcore}
C {lab_pin.sym} 1180 -40 0 0 {name=lb42 lab=band2}
C {lab_pin.sym} 1220 -10 0 0 {name=lb43 lab=d3a}
C {lab_pin.sym} 1220 -40 0 0 {name=lb44 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=lb45 lab=d3a}
C {lab_pin.sym} 1180 40 0 0 {name=lb46 lab=band1}
C {lab_pin.sym} 1220 70 0 0 {name=lb47 lab=en3}
C {lab_pin.sym} 1220 40 0 0 {name=lb48 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=lb49 lab=d3a}
C {lab_pin.sym} 1180 120 0 0 {name=lb50 lab=band0}
C {lab_pin.sym} 1220 150 0 0 {name=lb51 lab=en3}
C {lab_pin.sym} 1220 120 0 0 {name=lb52 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=lb53 lab=en3}
C {lab_pin.sym} 1280 -40 0 0 {name=lb54 lab=band2}
C {lab_pin.sym} 1320 -10 0 0 {name=lb55 lab=vss}
C {lab_pin.sym} 1320 -40 0 0 {name=lb56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 0 {name=lb57 lab=en3}
C {lab_pin.sym} 1280 40 0 0 {name=lb58 lab=band1}
C {lab_pin.sym} 1320 70 0 0 {name=lb59 lab=d3b}
C {lab_pin.sym} 1320 40 0 0 {name=lb60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=lb61 lab=d3b}
C {lab_pin.sym} 1280 120 0 0 {name=lb62 lab=band0}
C {lab_pin.sym} 1320 150 0 0 {name=lb63 lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=lb64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -40 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -70 0 0 {name=lb65 lab=vcore}
C {lab_pin.sym} 1430 -40 0 0 {name=lb66 lab=band2}
C {lab_pin.sym} 1470 -10 0 0 {name=lb67 lab=en4}
C {lab_pin.sym} 1470 -40 0 0 {name=lb68 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -40 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -70 0 0 {name=lb69 lab=en4}
C {lab_pin.sym} 1530 -40 0 0 {name=lb70 lab=band2}
C {lab_pin.sym} 1570 -10 0 0 {name=lb71 lab=vss}
C {lab_pin.sym} 1570 -40 0 0 {name=lb72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -40 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=lb73 lab=vcore}
C {lab_pin.sym} 1680 -40 0 0 {name=lb74 lab=band2}
C {lab_pin.sym} 1720 -10 0 0 {name=lb75 lab=en5}
C {lab_pin.sym} 1720 -40 0 0 {name=lb76 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 40 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=lb77 lab=vcore}
C {lab_pin.sym} 1680 40 0 0 {name=lb78 lab=band1}
C {lab_pin.sym} 1720 70 0 0 {name=lb79 lab=d5a}
C {lab_pin.sym} 1720 40 0 0 {name=lb80 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=lb81 lab=d5a}
C {lab_pin.sym} 1680 120 0 0 {name=lb82 lab=band0}
C {lab_pin.sym} 1720 150 0 0 {name=lb83 lab=en5}
C {lab_pin.sym} 1720 120 0 0 {name=lb84 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -40 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=lb85 lab=en5}
C {lab_pin.sym} 1780 -40 0 0 {name=lb86 lab=band2}
C {lab_pin.sym} 1820 -10 0 0 {name=lb87 lab=d5b}
C {lab_pin.sym} 1820 -40 0 0 {name=lb88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=lb89 lab=d5b}
C {lab_pin.sym} 1780 40 0 0 {name=lb90 lab=band1}
C {lab_pin.sym} 1820 70 0 0 {name=lb91 lab=vss}
C {lab_pin.sym} 1820 40 0 0 {name=lb92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=lb93 lab=d5b}
C {lab_pin.sym} 1780 120 0 0 {name=lb94 lab=band0}
C {lab_pin.sym} 1820 150 0 0 {name=lb95 lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=lb96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -40 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -70 0 0 {name=lb97 lab=vcore}
C {lab_pin.sym} 1930 -40 0 0 {name=lb98 lab=band2}
C {lab_pin.sym} 1970 -10 0 0 {name=lb99 lab=en6}
C {lab_pin.sym} 1970 -40 0 0 {name=lb100 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 40 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 10 0 0 {name=lb101 lab=vcore}
C {lab_pin.sym} 1930 40 0 0 {name=lb102 lab=band1}
C {lab_pin.sym} 1970 70 0 0 {name=lb103 lab=en6}
C {lab_pin.sym} 1970 40 0 0 {name=lb104 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -40 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -70 0 0 {name=lb105 lab=en6}
C {lab_pin.sym} 2030 -40 0 0 {name=lb106 lab=band2}
C {lab_pin.sym} 2070 -10 0 0 {name=lb107 lab=d6a}
C {lab_pin.sym} 2070 -40 0 0 {name=lb108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 40 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 10 0 0 {name=lb109 lab=d6a}
C {lab_pin.sym} 2030 40 0 0 {name=lb110 lab=band1}
C {lab_pin.sym} 2070 70 0 0 {name=lb111 lab=vss}
C {lab_pin.sym} 2070 40 0 0 {name=lb112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -40 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 0 {name=lb113 lab=vcore}
C {lab_pin.sym} 2180 -40 0 0 {name=lb114 lab=band2}
C {lab_pin.sym} 2220 -10 0 0 {name=lb115 lab=en7}
C {lab_pin.sym} 2220 -40 0 0 {name=lb116 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 40 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 0 {name=lb117 lab=vcore}
C {lab_pin.sym} 2180 40 0 0 {name=lb118 lab=band1}
C {lab_pin.sym} 2220 70 0 0 {name=lb119 lab=en7}
C {lab_pin.sym} 2220 40 0 0 {name=lb120 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 120 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=lb121 lab=vcore}
C {lab_pin.sym} 2180 120 0 0 {name=lb122 lab=band0}
C {lab_pin.sym} 2220 150 0 0 {name=lb123 lab=en7}
C {lab_pin.sym} 2220 120 0 0 {name=lb124 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -40 0 0 {name=M36 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 0 {name=lb125 lab=en7}
C {lab_pin.sym} 2280 -40 0 0 {name=lb126 lab=band2}
C {lab_pin.sym} 2320 -10 0 0 {name=lb127 lab=d7a}
C {lab_pin.sym} 2320 -40 0 0 {name=lb128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 40 0 0 {name=M37 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 10 0 0 {name=lb129 lab=d7a}
C {lab_pin.sym} 2280 40 0 0 {name=lb130 lab=band1}
C {lab_pin.sym} 2320 70 0 0 {name=lb131 lab=d7b}
C {lab_pin.sym} 2320 40 0 0 {name=lb132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 120 0 0 {name=M38 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 90 0 0 {name=lb133 lab=d7b}
C {lab_pin.sym} 2280 120 0 0 {name=lb134 lab=band0}
C {lab_pin.sym} 2320 150 0 0 {name=lb135 lab=vss}
C {lab_pin.sym} 2320 120 0 0 {name=lb136 lab=vss}
T {static gates on vcore, w 1u and 2u, stacked devices wider in proportion: each en line carries four switch gates} 700 170 0 0 0.2 0.2 {}
T {band capacitors, the same on every output} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 380 0 0 {name=C1 model=cap_cmim w=9.45e-6 l=9.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=lb137 lab=ip}
C {lab_pin.sym} 0 410 0 0 {name=lb138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 340 0 0 {name=C2 model=cap_cmim w=5.67e-6 l=5.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 310 0 0 {name=lb139 lab=ip}
C {lab_pin.sym} 150 370 0 0 {name=lb140 lab=u1ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 420 0 0 {name=M39 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 390 0 0 {name=lb141 lab=u1ip}
C {lab_pin.sym} 190 420 0 0 {name=lb142 lab=en1}
C {lab_pin.sym} 230 450 0 0 {name=lb143 lab=vss}
C {lab_pin.sym} 230 420 0 0 {name=lb144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 340 0 0 {name=C3 model=cap_cmim w=5.43e-6 l=5.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 310 0 0 {name=lb145 lab=ip}
C {lab_pin.sym} 350 370 0 0 {name=lb146 lab=u2ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 420 0 0 {name=M40 l=0.13u w=4.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 390 0 0 {name=lb147 lab=u2ip}
C {lab_pin.sym} 390 420 0 0 {name=lb148 lab=en2}
C {lab_pin.sym} 430 450 0 0 {name=lb149 lab=vss}
C {lab_pin.sym} 430 420 0 0 {name=lb150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 340 0 0 {name=C4 model=cap_cmim w=5.20e-6 l=5.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 310 0 0 {name=lb151 lab=ip}
C {lab_pin.sym} 550 370 0 0 {name=lb152 lab=u3ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 420 0 0 {name=M41 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 390 0 0 {name=lb153 lab=u3ip}
C {lab_pin.sym} 590 420 0 0 {name=lb154 lab=en3}
C {lab_pin.sym} 630 450 0 0 {name=lb155 lab=vss}
C {lab_pin.sym} 630 420 0 0 {name=lb156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 340 0 0 {name=C5 model=cap_cmim w=4.96e-6 l=4.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 310 0 0 {name=lb157 lab=ip}
C {lab_pin.sym} 750 370 0 0 {name=lb158 lab=u4ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 420 0 0 {name=M42 l=0.13u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 390 0 0 {name=lb159 lab=u4ip}
C {lab_pin.sym} 790 420 0 0 {name=lb160 lab=en4}
C {lab_pin.sym} 830 450 0 0 {name=lb161 lab=vss}
C {lab_pin.sym} 830 420 0 0 {name=lb162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 340 0 0 {name=C6 model=cap_cmim w=4.72e-6 l=4.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 310 0 0 {name=lb163 lab=ip}
C {lab_pin.sym} 950 370 0 0 {name=lb164 lab=u5ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 420 0 0 {name=M43 l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 390 0 0 {name=lb165 lab=u5ip}
C {lab_pin.sym} 990 420 0 0 {name=lb166 lab=en5}
C {lab_pin.sym} 1030 450 0 0 {name=lb167 lab=vss}
C {lab_pin.sym} 1030 420 0 0 {name=lb168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 340 0 0 {name=C7 model=cap_cmim w=4.49e-6 l=4.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 310 0 0 {name=lb169 lab=ip}
C {lab_pin.sym} 1150 370 0 0 {name=lb170 lab=u6ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 420 0 0 {name=M44 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 390 0 0 {name=lb171 lab=u6ip}
C {lab_pin.sym} 1190 420 0 0 {name=lb172 lab=en6}
C {lab_pin.sym} 1230 450 0 0 {name=lb173 lab=vss}
C {lab_pin.sym} 1230 420 0 0 {name=lb174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 340 0 0 {name=C8 model=cap_cmim w=4.28e-6 l=4.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 310 0 0 {name=lb175 lab=ip}
C {lab_pin.sym} 1350 370 0 0 {name=lb176 lab=u7ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 420 0 0 {name=M45 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 390 0 0 {name=lb177 lab=u7ip}
C {lab_pin.sym} 1390 420 0 0 {name=lb178 lab=en7}
C {lab_pin.sym} 1430 450 0 0 {name=lb179 lab=vss}
C {lab_pin.sym} 1430 420 0 0 {name=lb180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C9 model=cap_cmim w=9.45e-6 l=9.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lb181 lab=in}
C {lab_pin.sym} 0 630 0 0 {name=lb182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 560 0 0 {name=C10 model=cap_cmim w=5.67e-6 l=5.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 530 0 0 {name=lb183 lab=in}
C {lab_pin.sym} 150 590 0 0 {name=lb184 lab=u1in}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 640 0 0 {name=M46 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 610 0 0 {name=lb185 lab=u1in}
C {lab_pin.sym} 190 640 0 0 {name=lb186 lab=en1}
C {lab_pin.sym} 230 670 0 0 {name=lb187 lab=vss}
C {lab_pin.sym} 230 640 0 0 {name=lb188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 560 0 0 {name=C11 model=cap_cmim w=5.43e-6 l=5.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 530 0 0 {name=lb189 lab=in}
C {lab_pin.sym} 350 590 0 0 {name=lb190 lab=u2in}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 640 0 0 {name=M47 l=0.13u w=4.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 610 0 0 {name=lb191 lab=u2in}
C {lab_pin.sym} 390 640 0 0 {name=lb192 lab=en2}
C {lab_pin.sym} 430 670 0 0 {name=lb193 lab=vss}
C {lab_pin.sym} 430 640 0 0 {name=lb194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 560 0 0 {name=C12 model=cap_cmim w=5.20e-6 l=5.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 530 0 0 {name=lb195 lab=in}
C {lab_pin.sym} 550 590 0 0 {name=lb196 lab=u3in}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 640 0 0 {name=M48 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 610 0 0 {name=lb197 lab=u3in}
C {lab_pin.sym} 590 640 0 0 {name=lb198 lab=en3}
C {lab_pin.sym} 630 670 0 0 {name=lb199 lab=vss}
C {lab_pin.sym} 630 640 0 0 {name=lb200 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 560 0 0 {name=C13 model=cap_cmim w=4.96e-6 l=4.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 530 0 0 {name=lb201 lab=in}
C {lab_pin.sym} 750 590 0 0 {name=lb202 lab=u4in}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 640 0 0 {name=M49 l=0.13u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 610 0 0 {name=lb203 lab=u4in}
C {lab_pin.sym} 790 640 0 0 {name=lb204 lab=en4}
C {lab_pin.sym} 830 670 0 0 {name=lb205 lab=vss}
C {lab_pin.sym} 830 640 0 0 {name=lb206 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 560 0 0 {name=C14 model=cap_cmim w=4.72e-6 l=4.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 530 0 0 {name=lb207 lab=in}
C {lab_pin.sym} 950 590 0 0 {name=lb208 lab=u5in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 640 0 0 {name=M50 l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 610 0 0 {name=lb209 lab=u5in}
C {lab_pin.sym} 990 640 0 0 {name=lb210 lab=en5}
C {lab_pin.sym} 1030 670 0 0 {name=lb211 lab=vss}
C {lab_pin.sym} 1030 640 0 0 {name=lb212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 560 0 0 {name=C15 model=cap_cmim w=4.49e-6 l=4.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 530 0 0 {name=lb213 lab=in}
C {lab_pin.sym} 1150 590 0 0 {name=lb214 lab=u6in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 640 0 0 {name=M51 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 610 0 0 {name=lb215 lab=u6in}
C {lab_pin.sym} 1190 640 0 0 {name=lb216 lab=en6}
C {lab_pin.sym} 1230 670 0 0 {name=lb217 lab=vss}
C {lab_pin.sym} 1230 640 0 0 {name=lb218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 560 0 0 {name=C16 model=cap_cmim w=4.28e-6 l=4.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 530 0 0 {name=lb219 lab=in}
C {lab_pin.sym} 1350 590 0 0 {name=lb220 lab=u7in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 640 0 0 {name=M52 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 610 0 0 {name=lb221 lab=u7in}
C {lab_pin.sym} 1390 640 0 0 {name=lb222 lab=en7}
C {lab_pin.sym} 1430 670 0 0 {name=lb223 lab=vss}
C {lab_pin.sym} 1430 640 0 0 {name=lb224 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 820 0 0 {name=C17 model=cap_cmim w=9.45e-6 l=9.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 790 0 0 {name=lb225 lab=qp}
C {lab_pin.sym} 0 850 0 0 {name=lb226 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 780 0 0 {name=C18 model=cap_cmim w=5.67e-6 l=5.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 750 0 0 {name=lb227 lab=qp}
C {lab_pin.sym} 150 810 0 0 {name=lb228 lab=u1qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 860 0 0 {name=M53 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 830 0 0 {name=lb229 lab=u1qp}
C {lab_pin.sym} 190 860 0 0 {name=lb230 lab=en1}
C {lab_pin.sym} 230 890 0 0 {name=lb231 lab=vss}
C {lab_pin.sym} 230 860 0 0 {name=lb232 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 780 0 0 {name=C19 model=cap_cmim w=5.43e-6 l=5.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 750 0 0 {name=lb233 lab=qp}
C {lab_pin.sym} 350 810 0 0 {name=lb234 lab=u2qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 860 0 0 {name=M54 l=0.13u w=4.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 830 0 0 {name=lb235 lab=u2qp}
C {lab_pin.sym} 390 860 0 0 {name=lb236 lab=en2}
C {lab_pin.sym} 430 890 0 0 {name=lb237 lab=vss}
C {lab_pin.sym} 430 860 0 0 {name=lb238 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 780 0 0 {name=C20 model=cap_cmim w=5.20e-6 l=5.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 750 0 0 {name=lb239 lab=qp}
C {lab_pin.sym} 550 810 0 0 {name=lb240 lab=u3qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 860 0 0 {name=M55 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 830 0 0 {name=lb241 lab=u3qp}
C {lab_pin.sym} 590 860 0 0 {name=lb242 lab=en3}
C {lab_pin.sym} 630 890 0 0 {name=lb243 lab=vss}
C {lab_pin.sym} 630 860 0 0 {name=lb244 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 780 0 0 {name=C21 model=cap_cmim w=4.96e-6 l=4.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 750 0 0 {name=lb245 lab=qp}
C {lab_pin.sym} 750 810 0 0 {name=lb246 lab=u4qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 860 0 0 {name=M56 l=0.13u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 830 0 0 {name=lb247 lab=u4qp}
C {lab_pin.sym} 790 860 0 0 {name=lb248 lab=en4}
C {lab_pin.sym} 830 890 0 0 {name=lb249 lab=vss}
C {lab_pin.sym} 830 860 0 0 {name=lb250 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 780 0 0 {name=C22 model=cap_cmim w=4.72e-6 l=4.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 750 0 0 {name=lb251 lab=qp}
C {lab_pin.sym} 950 810 0 0 {name=lb252 lab=u5qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 860 0 0 {name=M57 l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 830 0 0 {name=lb253 lab=u5qp}
C {lab_pin.sym} 990 860 0 0 {name=lb254 lab=en5}
C {lab_pin.sym} 1030 890 0 0 {name=lb255 lab=vss}
C {lab_pin.sym} 1030 860 0 0 {name=lb256 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 780 0 0 {name=C23 model=cap_cmim w=4.49e-6 l=4.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 750 0 0 {name=lb257 lab=qp}
C {lab_pin.sym} 1150 810 0 0 {name=lb258 lab=u6qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 860 0 0 {name=M58 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 830 0 0 {name=lb259 lab=u6qp}
C {lab_pin.sym} 1190 860 0 0 {name=lb260 lab=en6}
C {lab_pin.sym} 1230 890 0 0 {name=lb261 lab=vss}
C {lab_pin.sym} 1230 860 0 0 {name=lb262 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 780 0 0 {name=C24 model=cap_cmim w=4.28e-6 l=4.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 750 0 0 {name=lb263 lab=qp}
C {lab_pin.sym} 1350 810 0 0 {name=lb264 lab=u7qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 860 0 0 {name=M59 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 830 0 0 {name=lb265 lab=u7qp}
C {lab_pin.sym} 1390 860 0 0 {name=lb266 lab=en7}
C {lab_pin.sym} 1430 890 0 0 {name=lb267 lab=vss}
C {lab_pin.sym} 1430 860 0 0 {name=lb268 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C25 model=cap_cmim w=9.45e-6 l=9.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=lb269 lab=qn}
C {lab_pin.sym} 0 1070 0 0 {name=lb270 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 1000 0 0 {name=C26 model=cap_cmim w=5.67e-6 l=5.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 970 0 0 {name=lb271 lab=qn}
C {lab_pin.sym} 150 1030 0 0 {name=lb272 lab=u1qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 1080 0 0 {name=M60 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1050 0 0 {name=lb273 lab=u1qn}
C {lab_pin.sym} 190 1080 0 0 {name=lb274 lab=en1}
C {lab_pin.sym} 230 1110 0 0 {name=lb275 lab=vss}
C {lab_pin.sym} 230 1080 0 0 {name=lb276 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 1000 0 0 {name=C27 model=cap_cmim w=5.43e-6 l=5.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 970 0 0 {name=lb277 lab=qn}
C {lab_pin.sym} 350 1030 0 0 {name=lb278 lab=u2qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 1080 0 0 {name=M61 l=0.13u w=4.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1050 0 0 {name=lb279 lab=u2qn}
C {lab_pin.sym} 390 1080 0 0 {name=lb280 lab=en2}
C {lab_pin.sym} 430 1110 0 0 {name=lb281 lab=vss}
C {lab_pin.sym} 430 1080 0 0 {name=lb282 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 1000 0 0 {name=C28 model=cap_cmim w=5.20e-6 l=5.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 970 0 0 {name=lb283 lab=qn}
C {lab_pin.sym} 550 1030 0 0 {name=lb284 lab=u3qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 1080 0 0 {name=M62 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 1050 0 0 {name=lb285 lab=u3qn}
C {lab_pin.sym} 590 1080 0 0 {name=lb286 lab=en3}
C {lab_pin.sym} 630 1110 0 0 {name=lb287 lab=vss}
C {lab_pin.sym} 630 1080 0 0 {name=lb288 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 1000 0 0 {name=C29 model=cap_cmim w=4.96e-6 l=4.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 970 0 0 {name=lb289 lab=qn}
C {lab_pin.sym} 750 1030 0 0 {name=lb290 lab=u4qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 1080 0 0 {name=M63 l=0.13u w=4.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 1050 0 0 {name=lb291 lab=u4qn}
C {lab_pin.sym} 790 1080 0 0 {name=lb292 lab=en4}
C {lab_pin.sym} 830 1110 0 0 {name=lb293 lab=vss}
C {lab_pin.sym} 830 1080 0 0 {name=lb294 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 1000 0 0 {name=C30 model=cap_cmim w=4.72e-6 l=4.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 970 0 0 {name=lb295 lab=qn}
C {lab_pin.sym} 950 1030 0 0 {name=lb296 lab=u5qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 1080 0 0 {name=M64 l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 1050 0 0 {name=lb297 lab=u5qn}
C {lab_pin.sym} 990 1080 0 0 {name=lb298 lab=en5}
C {lab_pin.sym} 1030 1110 0 0 {name=lb299 lab=vss}
C {lab_pin.sym} 1030 1080 0 0 {name=lb300 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 1000 0 0 {name=C31 model=cap_cmim w=4.49e-6 l=4.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 970 0 0 {name=lb301 lab=qn}
C {lab_pin.sym} 1150 1030 0 0 {name=lb302 lab=u6qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 1080 0 0 {name=M65 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1050 0 0 {name=lb303 lab=u6qn}
C {lab_pin.sym} 1190 1080 0 0 {name=lb304 lab=en6}
C {lab_pin.sym} 1230 1110 0 0 {name=lb305 lab=vss}
C {lab_pin.sym} 1230 1080 0 0 {name=lb306 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 1000 0 0 {name=C32 model=cap_cmim w=4.28e-6 l=4.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 970 0 0 {name=lb307 lab=qn}
C {lab_pin.sym} 1350 1030 0 0 {name=lb308 lab=u7qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 1080 0 0 {name=M66 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 1050 0 0 {name=lb309 lab=u7qn}
C {lab_pin.sym} 1390 1080 0 0 {name=lb310 lab=en7}
C {lab_pin.sym} 1430 1110 0 0 {name=lb311 lab=vss}
C {lab_pin.sym} 1430 1080 0 0 {name=lb312 lab=vss}
T {fixed 9.45u x 9.45u with the real loads sets the top of band 7, 3.8 GHz at slow} 0 1260 0 0 0.2 0.2 {}
T {unit k is switched in below band k, and each unit is about 8.5 percent smaller than the one below it,} 0 1275 0 0 0.2 0.2 {}
T {so the band steps are equal in ratio and adjacent bands overlap equally} 0 1290 0 0 0.2 0.2 {}
T {switch w in proportion to its unit, 150 ohm for 37 fF: about 5 ps, and 0.75 fF off per um} 0 1305 0 0 0.2 0.2 {}
