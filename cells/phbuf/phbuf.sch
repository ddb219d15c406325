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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=bias}
C {lab_pin.sym} 80 100 0 0 {name=l4 lab=bias}
C {lab_pin.sym} 120 130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l6 lab=vss}
T {R1 and M1 set 50 uA, mirrored x16 into the tail} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=bias}
C {lab_pin.sym} 320 130 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l10 lab=vss}
T {tail 0.8 mA, 2x length for output resistance} 260 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 230 -100 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 270 -70 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 270 -100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 430 -100 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 470 -70 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 470 -100 0 0 {name=l18 lab=vss}
T {pair switches fully on 150 mV of input} 250 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 -250 0 0 {name=R2 w=1e-6 l=1.385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 -280 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 270 -220 0 0 {name=l20 lab=xn}
C {sg13g2_pr/rppd.sym} 470 -250 0 0 {name=R3 w=1e-6 l=1.385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 470 -280 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 470 -220 0 0 {name=l22 lab=xp}
T {loads about 430 ohm, rppd so the trim step tracks only rppd and MIM} 250 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=Cn0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 700 -220 0 0 {name=l24 lab=gn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -160 0 0 {name=MSn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l25 lab=gn0}
C {lab_pin.sym} 660 -160 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 700 -130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 700 -160 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 -250 0 0 {name=Cn1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 860 -280 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 860 -220 0 0 {name=l30 lab=gn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=MSn1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -190 0 0 {name=l31 lab=gn1}
C {lab_pin.sym} 820 -160 0 0 {name=l32 lab=trim1}
C {lab_pin.sym} 860 -130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 860 -160 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 -250 0 0 {name=Cn2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 1020 -220 0 0 {name=l36 lab=gn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MSn2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l37 lab=gn2}
C {lab_pin.sym} 980 -160 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 1020 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -160 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 -250 0 0 {name=Cn3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 1180 -220 0 0 {name=l42 lab=gn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -160 0 0 {name=MSn3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -190 0 0 {name=l43 lab=gn3}
C {lab_pin.sym} 1140 -160 0 0 {name=l44 lab=trim3}
C {lab_pin.sym} 1180 -130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1180 -160 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -250 0 0 {name=Cn4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 0 {name=l47 lab=xn}
C {lab_pin.sym} 1340 -220 0 0 {name=l48 lab=gn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -160 0 0 {name=MSn4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -190 0 0 {name=l49 lab=gn4}
C {lab_pin.sym} 1300 -160 0 0 {name=l50 lab=trim4}
C {lab_pin.sym} 1340 -130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1340 -160 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=Cn5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 0 {name=l53 lab=xn}
C {lab_pin.sym} 1500 -220 0 0 {name=l54 lab=gn5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -160 0 0 {name=MSn5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -190 0 0 {name=l55 lab=gn5}
C {lab_pin.sym} 1460 -160 0 0 {name=l56 lab=trim5_n}
C {lab_pin.sym} 1500 -130 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1500 -160 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 50 0 0 {name=Cp0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 20 0 0 {name=l59 lab=xp}
C {lab_pin.sym} 700 80 0 0 {name=l60 lab=gp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 140 0 0 {name=MSp0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 110 0 0 {name=l61 lab=gp0}
C {lab_pin.sym} 660 140 0 0 {name=l62 lab=trim0}
C {lab_pin.sym} 700 170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 700 140 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 50 0 0 {name=Cp1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 860 20 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 860 80 0 0 {name=l66 lab=gp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=MSp1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 0 {name=l67 lab=gp1}
C {lab_pin.sym} 820 140 0 0 {name=l68 lab=trim1}
C {lab_pin.sym} 860 170 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 860 140 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 50 0 0 {name=Cp2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1020 20 0 0 {name=l71 lab=xp}
C {lab_pin.sym} 1020 80 0 0 {name=l72 lab=gp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 0 {name=MSp2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 0 {name=l73 lab=gp2}
C {lab_pin.sym} 980 140 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 1020 170 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 140 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 50 0 0 {name=Cp3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1180 20 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 1180 80 0 0 {name=l78 lab=gp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 140 0 0 {name=MSp3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 110 0 0 {name=l79 lab=gp3}
C {lab_pin.sym} 1140 140 0 0 {name=l80 lab=trim3}
C {lab_pin.sym} 1180 170 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1180 140 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 50 0 0 {name=Cp4 model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1340 20 0 0 {name=l83 lab=xp}
C {lab_pin.sym} 1340 80 0 0 {name=l84 lab=gp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 140 0 0 {name=MSp4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 0 {name=l85 lab=gp4}
C {lab_pin.sym} 1300 140 0 0 {name=l86 lab=trim4}
C {lab_pin.sym} 1340 170 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1340 140 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 50 0 0 {name=Cp5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1500 20 0 0 {name=l89 lab=xp}
C {lab_pin.sym} 1500 80 0 0 {name=l90 lab=gp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 140 0 0 {name=MSp5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 110 0 0 {name=l91 lab=gp5}
C {lab_pin.sym} 1460 140 0 0 {name=l92 lab=trim5_n}
C {lab_pin.sym} 1500 170 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1500 140 0 0 {name=l94 lab=vss}
T {binary banks, 2^k units on bit k, bit 5 inverted so the load is code+32 units} 700 -350 0 0 0.2 0.2 {}
T {switch w=0.3u keeps its off capacitance small against the 2 fF unit} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l95 lab=trim5_n}
C {lab_pin.sym} 1780 300 0 0 {name=l96 lab=trim5}
C {lab_pin.sym} 1820 330 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l99 lab=vcore}
C {lab_pin.sym} 1780 200 0 0 {name=l100 lab=trim5}
C {lab_pin.sym} 1820 230 0 0 {name=l101 lab=trim5_n}
C {lab_pin.sym} 1820 200 0 0 {name=l102 lab=vcore}
T {sign bit inverter on vcore} 1860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C1 model=cap_cmim w=30e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l103 lab=xn}
C {lab_pin.sym} 200 530 0 0 {name=l104 lab=a1}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=C2 model=cap_cmim w=30e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l105 lab=xp}
C {lab_pin.sym} 700 530 0 0 {name=l106 lab=b1}
T {51 fF, ten times the inverter gate} 150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l108 lab=a1}
C {lab_pin.sym} 320 630 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 320 600 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l111 lab=a2}
C {lab_pin.sym} 280 700 0 0 {name=l112 lab=a1}
C {lab_pin.sym} 320 730 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 150 650 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 620 0 0 {name=l115 lab=a1}
C {lab_pin.sym} 150 680 0 0 {name=l116 lab=a2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M9 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l118 lab=b1}
C {lab_pin.sym} 820 630 0 0 {name=l119 lab=b2}
C {lab_pin.sym} 820 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l121 lab=b2}
C {lab_pin.sym} 780 700 0 0 {name=l122 lab=b1}
C {lab_pin.sym} 820 730 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 650 650 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 620 0 0 {name=l125 lab=b1}
C {lab_pin.sym} 650 680 0 0 {name=l126 lab=b2}
T {20 kohm rppd feedback biases each inverter at its trip point. A linear resistor keeps the mean of a2 equal to the mean of a1, which holds the duty cycle} 100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l128 lab=a2}
C {lab_pin.sym} 520 930 0 0 {name=l129 lab=a3}
C {lab_pin.sym} 520 900 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l131 lab=a3}
C {lab_pin.sym} 480 1000 0 0 {name=l132 lab=a2}
C {lab_pin.sym} 520 1030 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l136 lab=b2}
C {lab_pin.sym} 1020 930 0 0 {name=l137 lab=b3}
C {lab_pin.sym} 1020 900 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l139 lab=b3}
C {lab_pin.sym} 980 1000 0 0 {name=l140 lab=b2}
C {lab_pin.sym} 1020 1030 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l142 lab=vss}
T {twin of M11 and M12 so b2 and a2 see the same load} 960 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M15 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 680 900 0 0 {name=l144 lab=a3}
C {lab_pin.sym} 720 930 0 0 {name=l145 lab=a4}
C {lab_pin.sym} 720 900 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l147 lab=a4}
C {lab_pin.sym} 680 1000 0 0 {name=l148 lab=a3}
C {lab_pin.sym} 720 1030 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 720 1000 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1280 900 0 0 {name=l152 lab=a4}
C {lab_pin.sym} 1320 930 0 0 {name=l153 lab=a5}
C {lab_pin.sym} 1320 900 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M18 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l155 lab=a5}
C {lab_pin.sym} 1280 1000 0 0 {name=l156 lab=a4}
C {lab_pin.sym} 1320 1030 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M19 l=0.13u w=30u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l160 lab=a5}
C {lab_pin.sym} 1620 930 0 0 {name=l161 lab=out}
C {lab_pin.sym} 1620 900 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M20 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l163 lab=out}
C {lab_pin.sym} 1580 1000 0 0 {name=l164 lab=a5}
C {lab_pin.sym} 1620 1030 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l166 lab=vss}
T {taper of about 2 per stage. P widths set the output duty cycle to 50% at tt} 460 1120 0 0 0.2 0.2 {}
T {driver sized for 40 mV/ps into 65 fF at the slow corner} 1560 1060 0 0 0.2 0.2 {}
