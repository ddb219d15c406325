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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inn}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
T {several times the gate of M7 and M8} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=26e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=p1}
T {twin of C1} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {gate sets most of the ring load} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {trip point near vdd/2} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=p2}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vdd}
T {twin of M7} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=p2}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {twin of M8} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=n1}
T {20 kohm holds n1 at the trip point of M7 and M8} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=p1}
T {twin of R4} 1360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M11 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 1620 30 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=vdd}
T {drives the pair and the buffer at slow} 1560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 1820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l32 lab=vss}
T {trip point near vdd/2} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=p3}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {twin of M11} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=p3}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vss}
T {twin of M12} 160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=n3}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=p3}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vdd}
T {a seventh of M11, aligns n3 and p3 without latching} 360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=p3}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=n3}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vss}
T {same ratio as M21} 560 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=p3}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=n3}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vdd}
T {twin of M21} 760 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l53 lab=n3}
C {lab_pin.sym} 980 400 0 0 {name=l54 lab=p3}
C {lab_pin.sym} 1020 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vss}
T {twin of M22} 960 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M25 l=0.13u w=5.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=n3}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=b1}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vdd}
T {taper from n3 to the first trim stage} 1160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M26 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=b1}
C {lab_pin.sym} 1380 400 0 0 {name=l62 lab=n3}
C {lab_pin.sym} 1420 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=vss}
T {ratio to M25 sets the duty cycle at slow} 1360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M38 l=0.13u w=5.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=p3}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
T {dummy so p3 carries the load of n3} 1560 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M39 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=b2}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=p3}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
T {twin of M26} 1760 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M30 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=b1}
C {lab_pin.sym} 20 830 0 0 {name=l75 lab=d1}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=vdd}
T {with R10 sets the step of one unit} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M31 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l77 lab=d1}
C {lab_pin.sym} 180 800 0 0 {name=l78 lab=b1}
C {lab_pin.sym} 220 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l80 lab=vss}
T {ratio for equal rise and fall} 160 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R10 w=2e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 400 830 0 0 {name=l82 lab=t1}
T {series rppd, so the step follows the passives more than the MOS corner} 360 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M32 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l84 lab=t1}
C {lab_pin.sym} 620 830 0 0 {name=l85 lab=d2}
C {lab_pin.sym} 620 800 0 0 {name=l86 lab=vdd}
T {twin of M30} 560 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M33 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l87 lab=d2}
C {lab_pin.sym} 780 800 0 0 {name=l88 lab=t1}
C {lab_pin.sym} 820 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=vss}
T {ratio for equal rise and fall} 760 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R11 w=2e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l91 lab=d2}
C {lab_pin.sym} 1000 830 0 0 {name=l92 lab=t2}
T {shorter, so a unit on t2 weighs like one on t1 under the predriver load} 960 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M19 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l94 lab=t2}
C {lab_pin.sym} 1220 830 0 0 {name=l95 lab=pd}
C {lab_pin.sym} 1220 800 0 0 {name=l96 lab=vdd}
T {taper of about 3 to the driver} 1160 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M20 l=0.13u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l97 lab=pd}
C {lab_pin.sym} 1380 800 0 0 {name=l98 lab=t2}
C {lab_pin.sym} 1420 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l100 lab=vss}
T {predriver pull-down} 1360 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M27 l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 1620 830 0 0 {name=l103 lab=out}
C {lab_pin.sym} 1620 800 0 0 {name=l104 lab=vdd}
T {40 mV/ps into the sampler and 60 fF at slow} 1560 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M28 l=0.13u w=17u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1780 800 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1820 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l108 lab=vss}
T {driver pull-down} 1760 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l109 lab=trim5_n}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=trim5}
C {lab_pin.sym} 20 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=vss}
T {static sign inverter} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l113 lab=vcore}
C {lab_pin.sym} 180 1200 0 0 {name=l114 lab=trim5}
C {lab_pin.sym} 220 1230 0 0 {name=l115 lab=trim5_n}
C {lab_pin.sym} 220 1200 0 0 {name=l116 lab=vdd}
T {static sign inverter on vcore} 160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C11 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l117 lab=t1}
C {lab_pin.sym} 400 1230 0 0 {name=l118 lab=g11}
T {1 minimum unit of bit 1} 360 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MS11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l119 lab=g11}
C {lab_pin.sym} 580 1200 0 0 {name=l120 lab=trim1}
C {lab_pin.sym} 620 1230 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l122 lab=vss}
T {small switch keeps the off load low} 560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C12 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l123 lab=t1}
C {lab_pin.sym} 800 1230 0 0 {name=l124 lab=g12}
T {2 minimum units of bit 2} 760 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MS12 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l125 lab=g12}
C {lab_pin.sym} 980 1200 0 0 {name=l126 lab=trim2}
C {lab_pin.sym} 1020 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l128 lab=vss}
T {small switch keeps the off load low} 960 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C13 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l129 lab=t1}
C {lab_pin.sym} 1200 1230 0 0 {name=l130 lab=g13}
T {4 minimum units of bit 3} 1160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MS13 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l131 lab=g13}
C {lab_pin.sym} 1380 1200 0 0 {name=l132 lab=trim3}
C {lab_pin.sym} 1420 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l134 lab=vss}
T {small switch keeps the off load low} 1360 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C14 model=cap_cmim w=1.14e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l135 lab=t1}
C {lab_pin.sym} 1600 1230 0 0 {name=l136 lab=g14}
T {8 minimum units of bit 4} 1560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MS14 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 lab=g14}
C {lab_pin.sym} 1780 1200 0 0 {name=l138 lab=trim4}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 lab=vss}
T {small switch keeps the off load low} 1760 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C15 model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l141 lab=t1}
C {lab_pin.sym} 0 1630 0 0 {name=l142 lab=g15}
T {16 minimum units of bit 5, inverted} -40 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MS15 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l143 lab=g15}
C {lab_pin.sym} 180 1600 0 0 {name=l144 lab=trim5_n}
C {lab_pin.sym} 220 1630 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l146 lab=vss}
T {small switch keeps the off load low} 160 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=C20 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l147 lab=t2}
C {lab_pin.sym} 400 1630 0 0 {name=l148 lab=g20}
T {1 minimum unit of bit 0} 360 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MS20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l149 lab=g20}
C {lab_pin.sym} 580 1600 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 620 1630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l152 lab=vss}
T {small switch keeps the off load low} 560 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=C21 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l153 lab=t2}
C {lab_pin.sym} 800 1630 0 0 {name=l154 lab=g21}
T {1 minimum unit of bit 1} 760 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MS21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l155 lab=g21}
C {lab_pin.sym} 980 1600 0 0 {name=l156 lab=trim1}
C {lab_pin.sym} 1020 1630 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l158 lab=vss}
T {small switch keeps the off load low} 960 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C22 model=cap_cmim w=1.14e-6 l=1.14e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l159 lab=t2}
C {lab_pin.sym} 1200 1630 0 0 {name=l160 lab=g22}
T {2 minimum units of bit 2} 1160 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MS22 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l161 lab=g22}
C {lab_pin.sym} 1380 1600 0 0 {name=l162 lab=trim2}
C {lab_pin.sym} 1420 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l164 lab=vss}
T {small switch keeps the off load low} 1360 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=C23 model=cap_cmim w=1.14e-6 l=1.14e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l165 lab=t2}
C {lab_pin.sym} 1600 1630 0 0 {name=l166 lab=g23}
T {4 minimum units of bit 3} 1560 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MS23 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l167 lab=g23}
C {lab_pin.sym} 1780 1600 0 0 {name=l168 lab=trim3}
C {lab_pin.sym} 1820 1630 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l170 lab=vss}
T {small switch keeps the off load low} 1760 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C24 model=cap_cmim w=1.14e-6 l=1.14e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l171 lab=t2}
C {lab_pin.sym} 0 2030 0 0 {name=l172 lab=g24}
T {8 minimum units of bit 4} -40 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MS24 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l173 lab=g24}
C {lab_pin.sym} 180 2000 0 0 {name=l174 lab=trim4}
C {lab_pin.sym} 220 2030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l176 lab=vss}
T {small switch keeps the off load low} 160 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=C25 model=cap_cmim w=1.14e-6 l=1.14e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 400 1970 0 0 {name=l177 lab=t2}
C {lab_pin.sym} 400 2030 0 0 {name=l178 lab=g25}
T {16 minimum units of bit 5, inverted} 360 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MS25 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l179 lab=g25}
C {lab_pin.sym} 580 2000 0 0 {name=l180 lab=trim5_n}
C {lab_pin.sym} 620 2030 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l182 lab=vss}
T {small switch keeps the off load low} 560 2050 0 0 0.15 0.15 {}
