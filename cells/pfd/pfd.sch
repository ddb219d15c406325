v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=fb}
C {opin.sym} -200 -520 0 0 {name=p3 lab=up}
C {opin.sym} -200 -480 0 0 {name=p4 lab=upb}
C {opin.sym} -200 -440 0 0 {name=p5 lab=dn}
C {opin.sym} -200 -400 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=vcore}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=vss}
T {edge logic for up} 140 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 220 -470 0 1 {name=l2 sig_type=std_logic lab=pre_up}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l5 sig_type=std_logic lab=pre_up}
C {lab_pin.sym} 220 -350 0 1 {name=l6 sig_type=std_logic lab=arm_up}
C {lab_pin.sym} 180 -380 0 0 {name=l7 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 -380 0 1 {name=l8 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l9 sig_type=std_logic lab=arm_up}
C {lab_pin.sym} 220 -230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -260 0 0 {name=l11 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 -260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {arm precharges while the input is low
and falls on reset, NMOS w sets
a 27 ps fall} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -500 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -530 0 1 {name=l13 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 640 -470 0 1 {name=l14 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 600 -500 0 0 {name=l15 sig_type=std_logic lab=arm_up}
C {lab_pin.sym} 640 -500 0 1 {name=l16 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -380 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -410 0 1 {name=l17 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 640 -350 0 1 {name=l18 sig_type=std_logic lab=foot_up}
C {lab_pin.sym} 600 -380 0 0 {name=l19 sig_type=std_logic lab=ref}
C {lab_pin.sym} 640 -380 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -260 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -290 0 1 {name=l21 sig_type=std_logic lab=foot_up}
C {lab_pin.sym} 640 -230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -260 0 0 {name=l23 sig_type=std_logic lab=arm_up}
C {lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {stack w sets 65 ps from input edge
to state, PMOS w sets a 37 ps
reset edge} 560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -500 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -530 0 1 {name=l25 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1060 -470 0 1 {name=l26 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 1020 -500 0 0 {name=l27 sig_type=std_logic lab=up}
C {lab_pin.sym} 1060 -500 0 1 {name=l28 sig_type=std_logic lab=vcore}
T {weak keeper clamps state at vcore
between edges, long l keeps the
fight with the stack small} 980 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -500 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -530 0 1 {name=l29 sig_type=std_logic lab=pass_up}
C {lab_pin.sym} 1480 -470 0 1 {name=l30 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 1440 -500 0 0 {name=l31 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 -500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -380 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -410 0 1 {name=l33 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 1480 -350 0 1 {name=l34 sig_type=std_logic lab=pass_up}
C {lab_pin.sym} 1440 -380 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -380 0 1 {name=l36 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -290 0 1 {name=l37 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 -230 0 1 {name=l38 sig_type=std_logic lab=up}
C {lab_pin.sym} 1440 -260 0 0 {name=l39 sig_type=std_logic lab=pass_up}
C {lab_pin.sym} 1480 -260 0 1 {name=l40 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -140 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 1 {name=l41 sig_type=std_logic lab=up}
C {lab_pin.sym} 1480 -110 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -140 0 0 {name=l43 sig_type=std_logic lab=pass_up}
C {lab_pin.sym} 1480 -140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pass gate stands in for one inverter
delay so the pair crosses together,
driver w gives 50 ps edges into 10 fF} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -500 0 0 {name=M12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 1 {name=l45 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1900 -470 0 1 {name=l46 sig_type=std_logic lab=buffer_up}
C {lab_pin.sym} 1860 -500 0 0 {name=l47 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 1900 -500 0 1 {name=l48 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -380 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -410 0 1 {name=l49 sig_type=std_logic lab=buffer_up}
C {lab_pin.sym} 1900 -350 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -380 0 0 {name=l51 sig_type=std_logic lab=state_up}
C {lab_pin.sym} 1900 -380 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -260 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -290 0 1 {name=l53 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1900 -230 0 1 {name=l54 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1860 -260 0 0 {name=l55 sig_type=std_logic lab=buffer_up}
C {lab_pin.sym} 1900 -260 0 1 {name=l56 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -140 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 1 {name=l57 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1900 -110 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -140 0 0 {name=l59 sig_type=std_logic lab=buffer_up}
C {lab_pin.sym} 1900 -140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {buffer w sets the complement edge
within 6 ps of the true output} 1820 -60 0 0 0.2 0.2 {}
T {edge logic for dn} 140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l61 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 220 330 0 1 {name=l62 sig_type=std_logic lab=pre_dn}
C {lab_pin.sym} 180 300 0 0 {name=l63 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 300 0 1 {name=l64 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l65 sig_type=std_logic lab=pre_dn}
C {lab_pin.sym} 220 450 0 1 {name=l66 sig_type=std_logic lab=arm_dn}
C {lab_pin.sym} 180 420 0 0 {name=l67 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 420 0 1 {name=l68 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=M18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l69 sig_type=std_logic lab=arm_dn}
C {lab_pin.sym} 220 570 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 540 0 0 {name=l71 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 540 0 1 {name=l72 sig_type=std_logic lab=vss}
T {arm precharges while the input is low
and falls on reset, NMOS w sets
a 27 ps fall} 140 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=M19 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l73 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 640 330 0 1 {name=l74 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 600 300 0 0 {name=l75 sig_type=std_logic lab=arm_dn}
C {lab_pin.sym} 640 300 0 1 {name=l76 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l77 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 640 450 0 1 {name=l78 sig_type=std_logic lab=foot_dn}
C {lab_pin.sym} 600 420 0 0 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 420 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l81 sig_type=std_logic lab=foot_dn}
C {lab_pin.sym} 640 570 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 540 0 0 {name=l83 sig_type=std_logic lab=arm_dn}
C {lab_pin.sym} 640 540 0 1 {name=l84 sig_type=std_logic lab=vss}
T {stack w sets 65 ps from input edge
to state, PMOS w sets a 37 ps
reset edge} 560 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M22 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l85 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1060 330 0 1 {name=l86 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 1020 300 0 0 {name=l87 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 300 0 1 {name=l88 sig_type=std_logic lab=vcore}
T {weak keeper clamps state at vcore
between edges, long l keeps the
fight with the stack small} 980 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l89 sig_type=std_logic lab=pass_dn}
C {lab_pin.sym} 1480 330 0 1 {name=l90 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 1440 300 0 0 {name=l91 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=M24 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=l93 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 1480 450 0 1 {name=l94 sig_type=std_logic lab=pass_dn}
C {lab_pin.sym} 1440 420 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 420 0 1 {name=l96 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 540 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l97 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 570 0 1 {name=l98 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 540 0 0 {name=l99 sig_type=std_logic lab=pass_dn}
C {lab_pin.sym} 1480 540 0 1 {name=l100 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l101 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 690 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 660 0 0 {name=l103 sig_type=std_logic lab=pass_dn}
C {lab_pin.sym} 1480 660 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pass gate stands in for one inverter
delay so the pair crosses together,
driver w gives 50 ps edges into 10 fF} 1400 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 300 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l105 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1900 330 0 1 {name=l106 sig_type=std_logic lab=buffer_dn}
C {lab_pin.sym} 1860 300 0 0 {name=l107 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 1900 300 0 1 {name=l108 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 420 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 390 0 1 {name=l109 sig_type=std_logic lab=buffer_dn}
C {lab_pin.sym} 1900 450 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 420 0 0 {name=l111 sig_type=std_logic lab=state_dn}
C {lab_pin.sym} 1900 420 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 540 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 510 0 1 {name=l113 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1900 570 0 1 {name=l114 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1860 540 0 0 {name=l115 sig_type=std_logic lab=buffer_dn}
C {lab_pin.sym} 1900 540 0 1 {name=l116 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 660 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 1 {name=l117 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1900 690 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 660 0 0 {name=l119 sig_type=std_logic lab=buffer_dn}
C {lab_pin.sym} 1900 660 0 1 {name=l120 sig_type=std_logic lab=vss}
T {buffer w sets the complement edge
within 6 ps of the true output} 1820 740 0 0 0.2 0.2 {}
T {reset} 140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l121 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 220 1230 0 1 {name=l122 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 180 1200 0 0 {name=l123 sig_type=std_logic lab=up}
C {lab_pin.sym} 220 1200 0 1 {name=l124 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l125 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 220 1350 0 1 {name=l126 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 180 1320 0 0 {name=l127 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 1320 0 1 {name=l128 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l129 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 640 1230 0 1 {name=l130 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 600 1200 0 0 {name=l131 sig_type=std_logic lab=up}
C {lab_pin.sym} 640 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1320 0 0 {name=M34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1290 0 1 {name=l133 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 640 1350 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1320 0 0 {name=l135 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1320 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l137 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1060 1230 0 1 {name=l138 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 1020 1200 0 0 {name=l139 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l141 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 1060 1350 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1320 0 0 {name=l143 sig_type=std_logic lab=up}
C {lab_pin.sym} 1060 1320 0 1 {name=l144 sig_type=std_logic lab=vss}
T {nand of the outputs, not of an inner node,
so the late side has settled before reset
arrives, the two NMOS stacks swap their
inputs so up and dn see equal delay} 140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1200 0 0 {name=M37 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l145 sig_type=std_logic lab=vcore}
C {lab_pin.sym} 1480 1230 0 1 {name=l146 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1440 1200 0 0 {name=l147 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1480 1200 0 1 {name=l148 sig_type=std_logic lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1320 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1290 0 1 {name=l149 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1480 1350 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1320 0 0 {name=l151 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1480 1320 0 1 {name=l152 sig_type=std_logic lab=vss}
T {skewed for a fast rising reset, which
sets the 200 ps overlap of up and dn,
the slow fall only has to end before
the next input edge} 1400 1400 0 0 0.2 0.2 {}
