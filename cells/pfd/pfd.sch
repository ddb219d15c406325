v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p3 lab=up}
C {opin.sym} -400 -280 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vcore}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {ref side: arm, state and the output pair} -20 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcore}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pre_up}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcore}
T {precharge of arm, off while the input is high} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=pre_up}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=arm_up}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=arm_up}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vss}
T {discharges arm while reset is high} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=vcore}
C {lab_pin.sym} 1120 0 0 0 {name=l14 lab=arm_up}
C {lab_pin.sym} 1160 30 0 0 {name=l15 lab=state_up}
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=vcore}
T {holds state high once arm is low} 1120 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=state_up}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=foot_up}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {rising input pulls state low} -20 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l21 lab=foot_up}
C {lab_pin.sym} 360 260 0 0 {name=l22 lab=arm_up}
C {lab_pin.sym} 400 290 0 0 {name=l23 lab=toe_up}
C {lab_pin.sym} 400 260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 260 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l25 lab=toe_up}
C {lab_pin.sym} 740 260 0 0 {name=l26 lab=delayed}
C {lab_pin.sym} 780 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l28 lab=vss}
T {cuts the pull-down as soon as the delayed reset falls} 740 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 260 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 0 {name=l29 lab=vcore}
C {lab_pin.sym} 1120 260 0 0 {name=l30 lab=delayed}
C {lab_pin.sym} 1160 290 0 0 {name=l31 lab=state_up}
C {lab_pin.sym} 1160 260 0 0 {name=l32 lab=vcore}
T {delayed reset returns state high in one stage} 1120 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=vcore}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=up}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=state_up}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vcore}
T {weak keeper, holds state at vcore between edges} -20 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 520 0 0 {name=M10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l37 lab=pass_up}
C {lab_pin.sym} 360 520 0 0 {name=l38 lab=vcore}
C {lab_pin.sym} 400 550 0 0 {name=l39 lab=state_up}
C {lab_pin.sym} 400 520 0 0 {name=l40 lab=vss}
T {pass gate in place of an inverter, so the pair crosses near mid-rail} 360 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 520 0 0 {name=M11 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l41 lab=state_up}
C {lab_pin.sym} 740 520 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 780 550 0 0 {name=l43 lab=pass_up}
C {lab_pin.sym} 780 520 0 0 {name=l44 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 520 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 490 0 0 {name=l45 lab=vcore}
C {lab_pin.sym} 1120 520 0 0 {name=l46 lab=pass_up}
C {lab_pin.sym} 1160 550 0 0 {name=l47 lab=up}
C {lab_pin.sym} 1160 520 0 0 {name=l48 lab=vcore}
T {output driver for the pump gates and the reset nand} 1120 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=up}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=pass_up}
C {lab_pin.sym} 20 810 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 780 0 0 {name=M14 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l53 lab=vcore}
C {lab_pin.sym} 360 780 0 0 {name=l54 lab=state_up}
C {lab_pin.sym} 400 810 0 0 {name=l55 lab=buffer_up}
C {lab_pin.sym} 400 780 0 0 {name=l56 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 780 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l57 lab=buffer_up}
C {lab_pin.sym} 740 780 0 0 {name=l58 lab=state_up}
C {lab_pin.sym} 780 810 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 780 780 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 780 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 750 0 0 {name=l61 lab=vcore}
C {lab_pin.sym} 1120 780 0 0 {name=l62 lab=buffer_up}
C {lab_pin.sym} 1160 810 0 0 {name=l63 lab=upb}
C {lab_pin.sym} 1160 780 0 0 {name=l64 lab=vcore}
T {complement driver, equal to the output driver} 1120 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=upb}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=buffer_up}
C {lab_pin.sym} 20 1070 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l68 lab=vss}
T {fb side, an exact copy} 1580 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=vcore}
C {lab_pin.sym} 1580 0 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 1620 30 0 0 {name=l71 lab=pre_dn}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=vcore}
T {precharge of arm, off while the input is high} 1580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l73 lab=pre_dn}
C {lab_pin.sym} 1960 0 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 2000 30 0 0 {name=l75 lab=arm_dn}
C {lab_pin.sym} 2000 0 0 0 {name=l76 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=M20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l77 lab=arm_dn}
C {lab_pin.sym} 2340 0 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 2380 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l80 lab=vss}
T {discharges arm while reset is high} 2340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 0 0 0 {name=M21 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 0 {name=l81 lab=vcore}
C {lab_pin.sym} 2720 0 0 0 {name=l82 lab=arm_dn}
C {lab_pin.sym} 2760 30 0 0 {name=l83 lab=state_dn}
C {lab_pin.sym} 2760 0 0 0 {name=l84 lab=vcore}
T {holds state high once arm is low} 2720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l85 lab=state_dn}
C {lab_pin.sym} 1580 260 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 1620 290 0 0 {name=l87 lab=foot_dn}
C {lab_pin.sym} 1620 260 0 0 {name=l88 lab=vss}
T {rising input pulls state low} 1580 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 260 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l89 lab=foot_dn}
C {lab_pin.sym} 1960 260 0 0 {name=l90 lab=arm_dn}
C {lab_pin.sym} 2000 290 0 0 {name=l91 lab=toe_dn}
C {lab_pin.sym} 2000 260 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 260 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 230 0 0 {name=l93 lab=toe_dn}
C {lab_pin.sym} 2340 260 0 0 {name=l94 lab=delayed}
C {lab_pin.sym} 2380 290 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2380 260 0 0 {name=l96 lab=vss}
T {cuts the pull-down as soon as the delayed reset falls} 2340 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 260 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 230 0 0 {name=l97 lab=vcore}
C {lab_pin.sym} 2720 260 0 0 {name=l98 lab=delayed}
C {lab_pin.sym} 2760 290 0 0 {name=l99 lab=state_dn}
C {lab_pin.sym} 2760 260 0 0 {name=l100 lab=vcore}
T {delayed reset returns state high in one stage} 2720 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M26 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l101 lab=vcore}
C {lab_pin.sym} 1580 520 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 1620 550 0 0 {name=l103 lab=state_dn}
C {lab_pin.sym} 1620 520 0 0 {name=l104 lab=vcore}
T {weak keeper, holds state at vcore between edges} 1580 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 520 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l105 lab=pass_dn}
C {lab_pin.sym} 1960 520 0 0 {name=l106 lab=vcore}
C {lab_pin.sym} 2000 550 0 0 {name=l107 lab=state_dn}
C {lab_pin.sym} 2000 520 0 0 {name=l108 lab=vss}
T {pass gate in place of an inverter, so the pair crosses near mid-rail} 1960 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 520 0 0 {name=M28 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 490 0 0 {name=l109 lab=state_dn}
C {lab_pin.sym} 2340 520 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2380 550 0 0 {name=l111 lab=pass_dn}
C {lab_pin.sym} 2380 520 0 0 {name=l112 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 520 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 490 0 0 {name=l113 lab=vcore}
C {lab_pin.sym} 2720 520 0 0 {name=l114 lab=pass_dn}
C {lab_pin.sym} 2760 550 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 2760 520 0 0 {name=l116 lab=vcore}
T {output driver for the pump gates and the reset nand} 2720 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1580 780 0 0 {name=l118 lab=pass_dn}
C {lab_pin.sym} 1620 810 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 780 0 0 {name=M31 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l121 lab=vcore}
C {lab_pin.sym} 1960 780 0 0 {name=l122 lab=state_dn}
C {lab_pin.sym} 2000 810 0 0 {name=l123 lab=buffer_dn}
C {lab_pin.sym} 2000 780 0 0 {name=l124 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 780 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 750 0 0 {name=l125 lab=buffer_dn}
C {lab_pin.sym} 2340 780 0 0 {name=l126 lab=state_dn}
C {lab_pin.sym} 2380 810 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2380 780 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 780 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 750 0 0 {name=l129 lab=vcore}
C {lab_pin.sym} 2720 780 0 0 {name=l130 lab=buffer_dn}
C {lab_pin.sym} 2760 810 0 0 {name=l131 lab=dnb}
C {lab_pin.sym} 2760 780 0 0 {name=l132 lab=vcore}
T {complement driver, equal to the output driver} 2720 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l133 lab=dnb}
C {lab_pin.sym} 1580 1040 0 0 {name=l134 lab=buffer_dn}
C {lab_pin.sym} 1620 1070 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l136 lab=vss}
T {reset: nand of the outputs, rppd and gate capacitance, skewed inverter} 3180 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l137 lab=vcore}
C {lab_pin.sym} 3180 0 0 0 {name=l138 lab=up}
C {lab_pin.sym} 3220 30 0 0 {name=l139 lab=both_b}
C {lab_pin.sym} 3220 0 0 0 {name=l140 lab=vcore}
T {nand of up and dn, stacks in opposite order for equal loads} 3180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 0 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l141 lab=vcore}
C {lab_pin.sym} 3560 0 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 3600 30 0 0 {name=l143 lab=both_b}
C {lab_pin.sym} 3600 0 0 0 {name=l144 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 0 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 0 {name=l145 lab=both_b}
C {lab_pin.sym} 3940 0 0 0 {name=l146 lab=up}
C {lab_pin.sym} 3980 30 0 0 {name=l147 lab=stack_a}
C {lab_pin.sym} 3980 0 0 0 {name=l148 lab=vss}
T {wide, so the gate part of the overlap stays small} 3940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 0 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 -30 0 0 {name=l149 lab=stack_a}
C {lab_pin.sym} 4320 0 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 4360 30 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 4360 0 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 260 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 0 {name=l153 lab=both_b}
C {lab_pin.sym} 3180 260 0 0 {name=l154 lab=dn}
C {lab_pin.sym} 3220 290 0 0 {name=l155 lab=stack_b}
C {lab_pin.sym} 3220 260 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 260 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 230 0 0 {name=l157 lab=stack_b}
C {lab_pin.sym} 3560 260 0 0 {name=l158 lab=up}
C {lab_pin.sym} 3600 290 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3600 260 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 3960 260 0 0 {name=R1 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 230 0 0 {name=l161 lab=both_b}
C {lab_pin.sym} 3960 290 0 0 {name=l162 lab=delayed}
T {1.6 kohm into the gates on delayed, a delay that moves less over the corners than gate delay} 3940 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 260 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 230 0 0 {name=l163 lab=vcore}
C {lab_pin.sym} 4320 260 0 0 {name=l164 lab=delayed}
C {lab_pin.sym} 4360 290 0 0 {name=l165 lab=reset}
C {lab_pin.sym} 4360 260 0 0 {name=l166 lab=vcore}
T {skewed toward the rising edge that discharges arm} 4320 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 490 0 0 {name=l167 lab=reset}
C {lab_pin.sym} 3180 520 0 0 {name=l168 lab=delayed}
C {lab_pin.sym} 3220 550 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 3220 520 0 0 {name=l170 lab=vss}
