v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim5}
C {opin.sym} -400 -280 0 0 {name=p9 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vcore}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=32.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bias}
T {50 uA into M1} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=bias}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=bias}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
T {mirror diode, same length as M2} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.26u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=bias}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
T {x10 of M1 for a 0.5 mA tail, long for output resistance} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
T {8u keeps the ring's load at its tuned value} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
T {twin of M3} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=1e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=xn}
T {about 900 ohm, 450 mV swing on 0.5 mA} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=1e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=xp}
T {twin of R2} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=xn}
T {about 45 fF, several times the gate it drives; top plate on the quiet side} 1360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=26e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l25 lab=p1}
C {lab_pin.sym} 1600 30 0 0 {name=l26 lab=xp}
T {twin of C1} 1560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 1820 30 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 1820 0 0 0 {name=l30 lab=vdd}
T {gain at 3.2 GHz at slow with little static current} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M8 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=n1}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l34 lab=vss}
T {trip point near vdd/2} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l36 lab=p1}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 220 400 0 0 {name=l38 lab=vdd}
T {twin of M7} 160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M10 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=p2}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=p1}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l42 lab=vss}
T {twin of M8} 360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=n1}
T {20 kohm holds n1 at the trip point of M7 and M8} 560 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=p2}
C {lab_pin.sym} 800 430 0 0 {name=l46 lab=p1}
T {twin of R4} 760 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M11 l=0.13u w=8.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=n2}
C {lab_pin.sym} 1020 430 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=vdd}
T {drives the pair and the buffer at slow} 960 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M12 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l51 lab=n3}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=n2}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l54 lab=vss}
T {trip point near vdd/2} 1160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M13 l=0.13u w=8.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l56 lab=p2}
C {lab_pin.sym} 1420 430 0 0 {name=l57 lab=p3}
C {lab_pin.sym} 1420 400 0 0 {name=l58 lab=vdd}
T {twin of M11} 1360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M14 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l59 lab=p3}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=p2}
C {lab_pin.sym} 1620 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l62 lab=vss}
T {twin of M12} 1560 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l64 lab=n3}
C {lab_pin.sym} 1820 430 0 0 {name=l65 lab=p3}
C {lab_pin.sym} 1820 400 0 0 {name=l66 lab=vdd}
T {a seventh of M11, aligns n3 and p3 without latching} 1760 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=p3}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=n3}
C {lab_pin.sym} 20 830 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=vss}
T {same ratio as M21} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l72 lab=p3}
C {lab_pin.sym} 220 830 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 220 800 0 0 {name=l74 lab=vdd}
T {twin of M21} 160 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l75 lab=n3}
C {lab_pin.sym} 380 800 0 0 {name=l76 lab=p3}
C {lab_pin.sym} 420 830 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l78 lab=vss}
T {twin of M22} 360 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M25 l=0.13u w=8.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l80 lab=n3c}
C {lab_pin.sym} 620 830 0 0 {name=l81 lab=b1}
C {lab_pin.sym} 620 800 0 0 {name=l82 lab=vdd}
T {taper from n3c to the second stage} 560 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M26 l=0.13u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 780 800 0 0 {name=l84 lab=n3c}
C {lab_pin.sym} 820 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l86 lab=vss}
T {ratio of M7 and M8, self-biased like them through R8} 760 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M38 l=0.13u w=8.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l88 lab=p3c}
C {lab_pin.sym} 1020 830 0 0 {name=l89 lab=b2}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=vdd}
T {dummy so p3 carries the load of n3} 960 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M39 l=0.13u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 1180 800 0 0 {name=l92 lab=p3c}
C {lab_pin.sym} 1220 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l94 lab=vss}
T {twin of M26} 1160 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M30 l=0.13u w=15.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l96 lab=b3}
C {lab_pin.sym} 1420 830 0 0 {name=l97 lab=d1}
C {lab_pin.sym} 1420 800 0 0 {name=l98 lab=vdd}
T {with R10 sets the step of one unit} 1360 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M31 l=0.13u w=6.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 1580 800 0 0 {name=l100 lab=b3}
C {lab_pin.sym} 1620 830 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l102 lab=vss}
T {ratio for equal rise and fall} 1560 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R10 w=2e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 1800 830 0 0 {name=l104 lab=t1}
T {series rppd, so the step follows the passives more than the MOS corner} 1760 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M32 l=0.13u w=15.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=t1}
C {lab_pin.sym} 20 1230 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 20 1200 0 0 {name=l108 lab=vdd}
T {equal trim stages} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M33 l=0.13u w=6.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l109 lab=d2}
C {lab_pin.sym} 180 1200 0 0 {name=l110 lab=t1}
C {lab_pin.sym} 220 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l112 lab=vss}
T {ratio for equal rise and fall} 160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R11 w=2e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l113 lab=d2}
C {lab_pin.sym} 400 1230 0 0 {name=l114 lab=t2}
T {series rppd, so the step follows the passives more than the MOS corner} 360 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M34 l=0.13u w=15.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l116 lab=t2}
C {lab_pin.sym} 620 1230 0 0 {name=l117 lab=d3}
C {lab_pin.sym} 620 1200 0 0 {name=l118 lab=vdd}
T {equal trim stages} 560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M35 l=0.13u w=6.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l119 lab=d3}
C {lab_pin.sym} 780 1200 0 0 {name=l120 lab=t2}
C {lab_pin.sym} 820 1230 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l122 lab=vss}
T {ratio for equal rise and fall} 760 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R12 w=2e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l123 lab=d3}
C {lab_pin.sym} 1000 1230 0 0 {name=l124 lab=t3}
T {series rppd, so the step follows the passives more than the MOS corner} 960 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M36 l=0.13u w=15.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l126 lab=t3}
C {lab_pin.sym} 1220 1230 0 0 {name=l127 lab=d4}
C {lab_pin.sym} 1220 1200 0 0 {name=l128 lab=vdd}
T {equal trim stages} 1160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M37 l=0.13u w=6.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l129 lab=d4}
C {lab_pin.sym} 1380 1200 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 1420 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l132 lab=vss}
T {ratio for equal rise and fall} 1360 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R13 w=2e-6 l=0.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l133 lab=d4}
C {lab_pin.sym} 1600 1230 0 0 {name=l134 lab=t4}
T {shorter, so a unit on t4 weighs like one on t1 to t3} 1560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M19 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l136 lab=t4}
C {lab_pin.sym} 1820 1230 0 0 {name=l137 lab=pd}
C {lab_pin.sym} 1820 1200 0 0 {name=l138 lab=vdd}
T {taper of about 3 to the driver} 1760 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M20 l=0.13u w=5.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l139 lab=pd}
C {lab_pin.sym} -20 1600 0 0 {name=l140 lab=t4}
C {lab_pin.sym} 20 1630 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l142 lab=vss}
T {predriver pull-down} -40 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=M27 l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l144 lab=pd}
C {lab_pin.sym} 220 1630 0 0 {name=l145 lab=out}
C {lab_pin.sym} 220 1600 0 0 {name=l146 lab=vdd}
T {40 mV/ps into the sampler and 60 fF at slow} 160 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M28 l=0.13u w=17u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l147 lab=out}
C {lab_pin.sym} 380 1600 0 0 {name=l148 lab=pd}
C {lab_pin.sym} 420 1630 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l150 lab=vss}
T {driver pull-down} 360 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l151 lab=trim5_n}
C {lab_pin.sym} 580 1600 0 0 {name=l152 lab=trim5}
C {lab_pin.sym} 620 1630 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l154 lab=vss}
T {static sign inverter} 560 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l155 lab=vcore}
C {lab_pin.sym} 780 1600 0 0 {name=l156 lab=trim5}
C {lab_pin.sym} 820 1630 0 0 {name=l157 lab=trim5_n}
C {lab_pin.sym} 820 1600 0 0 {name=l158 lab=vcore}
T {static sign inverter on vcore} 760 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=C11 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l159 lab=t1}
C {lab_pin.sym} 1000 1630 0 0 {name=l160 lab=g11}
T {1 minimum unit of bit 1} 960 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MS11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l161 lab=g11}
C {lab_pin.sym} 1180 1600 0 0 {name=l162 lab=trim1}
C {lab_pin.sym} 1220 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l164 lab=vss}
T {small switch keeps the off load low} 1160 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=C12 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l165 lab=t1}
C {lab_pin.sym} 1400 1630 0 0 {name=l166 lab=g12}
T {1 minimum unit of bit 2} 1360 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MS12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l167 lab=g12}
C {lab_pin.sym} 1580 1600 0 0 {name=l168 lab=trim2}
C {lab_pin.sym} 1620 1630 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l170 lab=vss}
T {small switch keeps the off load low} 1560 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=C13 model=cap_cmim w=1.3e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l171 lab=t1}
C {lab_pin.sym} 1800 1630 0 0 {name=l172 lab=g13}
T {2 minimum units of bit 3} 1760 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MS13 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l173 lab=g13}
C {lab_pin.sym} -20 2000 0 0 {name=l174 lab=trim3}
C {lab_pin.sym} 20 2030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l176 lab=vss}
T {small switch keeps the off load low} -40 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=C14 model=cap_cmim w=1.3e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l177 lab=t1}
C {lab_pin.sym} 200 2030 0 0 {name=l178 lab=g14}
T {4 minimum units of bit 4} 160 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MS14 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l179 lab=g14}
C {lab_pin.sym} 380 2000 0 0 {name=l180 lab=trim4}
C {lab_pin.sym} 420 2030 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l182 lab=vss}
T {small switch keeps the off load low} 360 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=C15 model=cap_cmim w=1.3e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l183 lab=t1}
C {lab_pin.sym} 600 2030 0 0 {name=l184 lab=g15}
T {8 minimum units of bit 5} 560 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MS15 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l185 lab=g15}
C {lab_pin.sym} 780 2000 0 0 {name=l186 lab=trim5_n}
C {lab_pin.sym} 820 2030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l188 lab=vss}
T {small switch keeps the off load low} 760 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=C20 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l189 lab=t2}
C {lab_pin.sym} 1000 2030 0 0 {name=l190 lab=g20}
T {1 minimum unit of bit 0} 960 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MS20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l191 lab=g20}
C {lab_pin.sym} 1180 2000 0 0 {name=l192 lab=trim0}
C {lab_pin.sym} 1220 2030 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l194 lab=vss}
T {small switch keeps the off load low} 1160 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=C22 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l195 lab=t2}
C {lab_pin.sym} 1400 2030 0 0 {name=l196 lab=g22}
T {1 minimum unit of bit 2} 1360 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MS22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l197 lab=g22}
C {lab_pin.sym} 1580 2000 0 0 {name=l198 lab=trim2}
C {lab_pin.sym} 1620 2030 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l200 lab=vss}
T {small switch keeps the off load low} 1560 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=C23 model=cap_cmim w=1.3e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l201 lab=t2}
C {lab_pin.sym} 1800 2030 0 0 {name=l202 lab=g23}
T {2 minimum units of bit 3} 1760 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MS23 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l203 lab=g23}
C {lab_pin.sym} -20 2400 0 0 {name=l204 lab=trim3}
C {lab_pin.sym} 20 2430 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l206 lab=vss}
T {small switch keeps the off load low} -40 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=C24 model=cap_cmim w=1.3e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l207 lab=t2}
C {lab_pin.sym} 200 2430 0 0 {name=l208 lab=g24}
T {4 minimum units of bit 4} 160 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MS24 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l209 lab=g24}
C {lab_pin.sym} 380 2400 0 0 {name=l210 lab=trim4}
C {lab_pin.sym} 420 2430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l212 lab=vss}
T {small switch keeps the off load low} 360 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=C25 model=cap_cmim w=1.3e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l213 lab=t2}
C {lab_pin.sym} 600 2430 0 0 {name=l214 lab=g25}
T {8 minimum units of bit 5} 560 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MS25 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l215 lab=g25}
C {lab_pin.sym} 780 2400 0 0 {name=l216 lab=trim5_n}
C {lab_pin.sym} 820 2430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l218 lab=vss}
T {small switch keeps the off load low} 760 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2400 0 0 {name=C31 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 0 {name=l219 lab=t3}
C {lab_pin.sym} 1000 2430 0 0 {name=l220 lab=g31}
T {1 minimum unit of bit 1} 960 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MS31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l221 lab=g31}
C {lab_pin.sym} 1180 2400 0 0 {name=l222 lab=trim1}
C {lab_pin.sym} 1220 2430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l224 lab=vss}
T {small switch keeps the off load low} 1160 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=C32 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l225 lab=t3}
C {lab_pin.sym} 1400 2430 0 0 {name=l226 lab=g32}
T {1 minimum unit of bit 2} 1360 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MS32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l227 lab=g32}
C {lab_pin.sym} 1580 2400 0 0 {name=l228 lab=trim2}
C {lab_pin.sym} 1620 2430 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l230 lab=vss}
T {small switch keeps the off load low} 1560 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2400 0 0 {name=C33 model=cap_cmim w=1.3e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l231 lab=t3}
C {lab_pin.sym} 1800 2430 0 0 {name=l232 lab=g33}
T {2 minimum units of bit 3} 1760 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MS33 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l233 lab=g33}
C {lab_pin.sym} -20 2800 0 0 {name=l234 lab=trim3}
C {lab_pin.sym} 20 2830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l236 lab=vss}
T {small switch keeps the off load low} -40 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 2800 0 0 {name=C34 model=cap_cmim w=1.3e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l237 lab=t3}
C {lab_pin.sym} 200 2830 0 0 {name=l238 lab=g34}
T {4 minimum units of bit 4} 160 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MS34 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l239 lab=g34}
C {lab_pin.sym} 380 2800 0 0 {name=l240 lab=trim4}
C {lab_pin.sym} 420 2830 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 420 2800 0 0 {name=l242 lab=vss}
T {small switch keeps the off load low} 360 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2800 0 0 {name=C35 model=cap_cmim w=1.3e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l243 lab=t3}
C {lab_pin.sym} 600 2830 0 0 {name=l244 lab=g35}
T {8 minimum units of bit 5} 560 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MS35 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l245 lab=g35}
C {lab_pin.sym} 780 2800 0 0 {name=l246 lab=trim5_n}
C {lab_pin.sym} 820 2830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 820 2800 0 0 {name=l248 lab=vss}
T {small switch keeps the off load low} 760 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2800 0 0 {name=C42 model=cap_cmim w=1.3e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2770 0 0 {name=l249 lab=t4}
C {lab_pin.sym} 1000 2830 0 0 {name=l250 lab=g42}
T {1 minimum unit of bit 2} 960 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MS42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l251 lab=g42}
C {lab_pin.sym} 1180 2800 0 0 {name=l252 lab=trim2}
C {lab_pin.sym} 1220 2830 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=l254 lab=vss}
T {small switch keeps the off load low} 1160 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2800 0 0 {name=C43 model=cap_cmim w=1.3e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 0 {name=l255 lab=t4}
C {lab_pin.sym} 1400 2830 0 0 {name=l256 lab=g43}
T {2 minimum units of bit 3} 1360 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MS43 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l257 lab=g43}
C {lab_pin.sym} 1580 2800 0 0 {name=l258 lab=trim3}
C {lab_pin.sym} 1620 2830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1620 2800 0 0 {name=l260 lab=vss}
T {small switch keeps the off load low} 1560 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2800 0 0 {name=C44 model=cap_cmim w=1.3e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 0 {name=l261 lab=t4}
C {lab_pin.sym} 1800 2830 0 0 {name=l262 lab=g44}
T {4 minimum units of bit 4} 1760 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MS44 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l263 lab=g44}
C {lab_pin.sym} -20 3200 0 0 {name=l264 lab=trim4}
C {lab_pin.sym} 20 3230 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l266 lab=vss}
T {small switch keeps the off load low} -40 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 3200 0 0 {name=C45 model=cap_cmim w=1.3e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 3170 0 0 {name=l267 lab=t4}
C {lab_pin.sym} 200 3230 0 0 {name=l268 lab=g45}
T {8 minimum units of bit 5} 160 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MS45 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l269 lab=g45}
C {lab_pin.sym} 380 3200 0 0 {name=l270 lab=trim5_n}
C {lab_pin.sym} 420 3230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l272 lab=vss}
T {small switch keeps the off load low} 360 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 3200 0 0 {name=C5 model=cap_cmim w=26e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3170 0 0 {name=l273 lab=n3c}
C {lab_pin.sym} 600 3230 0 0 {name=l274 lab=n3}
T {as C1, so that no offset before M25 reaches b1} 560 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 3200 0 0 {name=C6 model=cap_cmim w=26e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l275 lab=p3c}
C {lab_pin.sym} 800 3230 0 0 {name=l276 lab=p3}
T {twin of C5} 760 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 3200 0 0 {name=R8 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3170 0 0 {name=l277 lab=b1}
C {lab_pin.sym} 1000 3230 0 0 {name=l278 lab=n3c}
T {10 kohm holds n3c at the trip point of M25 and M26 and follows n3 within a few cycles of the start} 960 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3200 0 0 {name=R9 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3170 0 0 {name=l279 lab=b2}
C {lab_pin.sym} 1200 3230 0 0 {name=l280 lab=p3c}
T {twin of R8} 1160 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3200 0 0 {name=M40 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1380 3200 0 0 {name=l282 lab=b1}
C {lab_pin.sym} 1420 3230 0 0 {name=l283 lab=b3}
C {lab_pin.sym} 1420 3200 0 0 {name=l284 lab=vdd}
T {gain before the trim stages at slow (M3 takes inn for this inversion)} 1360 3250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=M41 l=0.13u w=4.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l285 lab=b3}
C {lab_pin.sym} 1580 3200 0 0 {name=l286 lab=b1}
C {lab_pin.sym} 1620 3230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1620 3200 0 0 {name=l288 lab=vss}
T {ratio of M25 and M26} 1560 3250 0 0 0.15 0.15 {}
