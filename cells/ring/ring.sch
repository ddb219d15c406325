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
T {band decode, a set bit removes its capacitors} 700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l57 lab=vcore}
C {lab_pin.sym} 680 -60 0 0 {name=l58 lab=band0}
C {lab_pin.sym} 720 -30 0 0 {name=l59 lab=bandb0}
C {lab_pin.sym} 720 -60 0 0 {name=l60 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 0 {name=l61 lab=bandb0}
C {lab_pin.sym} 680 20 0 0 {name=l62 lab=band0}
C {lab_pin.sym} 720 50 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 20 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -90 0 0 {name=l65 lab=vcore}
C {lab_pin.sym} 830 -60 0 0 {name=l66 lab=band1}
C {lab_pin.sym} 870 -30 0 0 {name=l67 lab=bandb1}
C {lab_pin.sym} 870 -60 0 0 {name=l68 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 20 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -10 0 0 {name=l69 lab=bandb1}
C {lab_pin.sym} 830 20 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 870 50 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 870 20 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l73 lab=vcore}
C {lab_pin.sym} 980 -60 0 0 {name=l74 lab=band2}
C {lab_pin.sym} 1020 -30 0 0 {name=l75 lab=bandb2}
C {lab_pin.sym} 1020 -60 0 0 {name=l76 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l77 lab=bandb2}
C {lab_pin.sym} 980 20 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 1020 50 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 20 0 0 {name=l80 lab=vss}
T {static, minimum inverters} 700 70 0 0 0.2 0.2 {}
T {band capacitors, the same on every output} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l81 lab=ip}
C {lab_pin.sym} 0 290 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 220 0 0 {name=C2 model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 190 0 0 {name=l83 lab=ip}
C {lab_pin.sym} 150 250 0 0 {name=l84 lab=sw0ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 300 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 270 0 0 {name=l85 lab=sw0ip}
C {lab_pin.sym} 190 300 0 0 {name=l86 lab=bandb0}
C {lab_pin.sym} 230 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 230 300 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 220 0 0 {name=C3 model=cap_cmim w=4.9e-6 l=4.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 350 190 0 0 {name=l89 lab=ip}
C {lab_pin.sym} 350 250 0 0 {name=l90 lab=sw1ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 300 0 0 {name=M12 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 270 0 0 {name=l91 lab=sw1ip}
C {lab_pin.sym} 390 300 0 0 {name=l92 lab=bandb1}
C {lab_pin.sym} 430 330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 430 300 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 220 0 0 {name=C4 model=cap_cmim w=4.9e-6 l=4.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 550 190 0 0 {name=l95 lab=ip}
C {lab_pin.sym} 550 250 0 0 {name=l96 lab=sw2ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 300 0 0 {name=M13 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 270 0 0 {name=l97 lab=sw2ip}
C {lab_pin.sym} 590 300 0 0 {name=l98 lab=bandb2}
C {lab_pin.sym} 630 330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 630 300 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C5 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l101 lab=in}
C {lab_pin.sym} 0 510 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 440 0 0 {name=C6 model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 410 0 0 {name=l103 lab=in}
C {lab_pin.sym} 150 470 0 0 {name=l104 lab=sw0in}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 520 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 490 0 0 {name=l105 lab=sw0in}
C {lab_pin.sym} 190 520 0 0 {name=l106 lab=bandb0}
C {lab_pin.sym} 230 550 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 230 520 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 440 0 0 {name=C7 model=cap_cmim w=4.9e-6 l=4.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 350 410 0 0 {name=l109 lab=in}
C {lab_pin.sym} 350 470 0 0 {name=l110 lab=sw1in}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 520 0 0 {name=M15 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 490 0 0 {name=l111 lab=sw1in}
C {lab_pin.sym} 390 520 0 0 {name=l112 lab=bandb1}
C {lab_pin.sym} 430 550 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 430 520 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 440 0 0 {name=C8 model=cap_cmim w=4.9e-6 l=4.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 550 410 0 0 {name=l115 lab=in}
C {lab_pin.sym} 550 470 0 0 {name=l116 lab=sw2in}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 520 0 0 {name=M16 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 490 0 0 {name=l117 lab=sw2in}
C {lab_pin.sym} 590 520 0 0 {name=l118 lab=bandb2}
C {lab_pin.sym} 630 550 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 630 520 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C9 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l121 lab=qp}
C {lab_pin.sym} 0 730 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 660 0 0 {name=C10 model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 630 0 0 {name=l123 lab=qp}
C {lab_pin.sym} 150 690 0 0 {name=l124 lab=sw0qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 740 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 710 0 0 {name=l125 lab=sw0qp}
C {lab_pin.sym} 190 740 0 0 {name=l126 lab=bandb0}
C {lab_pin.sym} 230 770 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 230 740 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 660 0 0 {name=C11 model=cap_cmim w=4.9e-6 l=4.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 350 630 0 0 {name=l129 lab=qp}
C {lab_pin.sym} 350 690 0 0 {name=l130 lab=sw1qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 740 0 0 {name=M18 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 710 0 0 {name=l131 lab=sw1qp}
C {lab_pin.sym} 390 740 0 0 {name=l132 lab=bandb1}
C {lab_pin.sym} 430 770 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 430 740 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 660 0 0 {name=C12 model=cap_cmim w=4.9e-6 l=4.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 550 630 0 0 {name=l135 lab=qp}
C {lab_pin.sym} 550 690 0 0 {name=l136 lab=sw2qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 740 0 0 {name=M19 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 710 0 0 {name=l137 lab=sw2qp}
C {lab_pin.sym} 590 740 0 0 {name=l138 lab=bandb2}
C {lab_pin.sym} 630 770 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 630 740 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 920 0 0 {name=C13 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l141 lab=qn}
C {lab_pin.sym} 0 950 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 880 0 0 {name=C14 model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 850 0 0 {name=l143 lab=qn}
C {lab_pin.sym} 150 910 0 0 {name=l144 lab=sw0qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 960 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 930 0 0 {name=l145 lab=sw0qn}
C {lab_pin.sym} 190 960 0 0 {name=l146 lab=bandb0}
C {lab_pin.sym} 230 990 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 230 960 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 880 0 0 {name=C15 model=cap_cmim w=4.9e-6 l=4.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 350 850 0 0 {name=l149 lab=qn}
C {lab_pin.sym} 350 910 0 0 {name=l150 lab=sw1qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 960 0 0 {name=M21 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 930 0 0 {name=l151 lab=sw1qn}
C {lab_pin.sym} 390 960 0 0 {name=l152 lab=bandb1}
C {lab_pin.sym} 430 990 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 430 960 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 880 0 0 {name=C16 model=cap_cmim w=4.9e-6 l=4.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 550 850 0 0 {name=l155 lab=qn}
C {lab_pin.sym} 550 910 0 0 {name=l156 lab=sw2qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 960 0 0 {name=M22 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 930 0 0 {name=l157 lab=sw2qn}
C {lab_pin.sym} 590 960 0 0 {name=l158 lab=bandb2}
C {lab_pin.sym} 630 990 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 630 960 0 0 {name=l160 lab=vss}
T {fixed 10.6u x 10.6u sets the top band with the 45 fF load} 0 1140 0 0 0.2 0.2 {}
T {unit 4.9u x 4.9u in m=1, 2, 4: steps of 9 to 13 percent} 0 1155 0 0 0.2 0.2 {}
T {switch unit w 4u: 150 ohm on, 5 ps with the unit cap, 3 fF off} 0 1170 0 0 0.2 0.2 {}
