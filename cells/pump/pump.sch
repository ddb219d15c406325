v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=iref}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=vcore}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mdn l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=ndn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mrepn l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=nrepn}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mfix l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mtaila l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=taila}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mtailb l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=tailb}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=Mup l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -600 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 280 -630 0 1 {name=l26 lab=vcore}
C {lab_pin.sym} 280 -570 0 1 {name=l27 lab=pup}
C {lab_pin.sym} 280 -600 0 1 {name=l28 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=Mrepp l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -600 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 540 -630 0 1 {name=l30 lab=vcore}
C {lab_pin.sym} 540 -570 0 1 {name=l31 lab=nrepp}
C {lab_pin.sym} 540 -600 0 1 {name=l32 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=Mbias l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -600 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 800 -630 0 1 {name=l34 lab=vcore}
C {lab_pin.sym} 800 -570 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 800 -600 0 1 {name=l36 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=Mpa l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -600 0 0 {name=l37 lab=pa}
C {lab_pin.sym} 1060 -630 0 1 {name=l38 lab=vcore}
C {lab_pin.sym} 1060 -570 0 1 {name=l39 lab=pa}
C {lab_pin.sym} 1060 -600 0 1 {name=l40 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=Mrsp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -400 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 -430 0 1 {name=l42 lab=nrepp}
C {lab_pin.sym} 540 -370 0 1 {name=l43 lab=rep}
C {lab_pin.sym} 540 -400 0 1 {name=l44 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=Mrsn l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=l45 lab=vcore}
C {lab_pin.sym} 540 -230 0 1 {name=l46 lab=rep}
C {lab_pin.sym} 540 -170 0 1 {name=l47 lab=nrepn}
C {lab_pin.sym} 540 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=Ma1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l49 lab=rep}
C {lab_pin.sym} 1060 -230 0 1 {name=l50 lab=pa}
C {lab_pin.sym} 1060 -170 0 1 {name=l51 lab=taila}
C {lab_pin.sym} 1060 -200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -200 0 0 {name=Ma2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -200 0 0 {name=l53 lab=vctrl}
C {lab_pin.sym} 800 -230 0 1 {name=l54 lab=pbias}
C {lab_pin.sym} 800 -170 0 1 {name=l55 lab=taila}
C {lab_pin.sym} 800 -200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=Mb1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 1320 -230 0 1 {name=l58 lab=nb}
C {lab_pin.sym} 1320 -170 0 1 {name=l59 lab=tailb}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=Mb2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -200 0 0 {name=l61 lab=dump}
C {lab_pin.sym} 1580 -230 0 1 {name=l62 lab=dump}
C {lab_pin.sym} 1580 -170 0 1 {name=l63 lab=tailb}
C {lab_pin.sym} 1580 -200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=Mb3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -600 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1320 -630 0 1 {name=l66 lab=vcore}
C {lab_pin.sym} 1320 -570 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 1320 -600 0 1 {name=l68 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -600 0 0 {name=Mb4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -600 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 1580 -630 0 1 {name=l70 lab=vcore}
C {lab_pin.sym} 1580 -570 0 1 {name=l71 lab=dump}
C {lab_pin.sym} 1580 -600 0 1 {name=l72 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Msuo l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l73 lab=gupo}
C {lab_pin.sym} 20 -430 0 1 {name=l74 lab=pup}
C {lab_pin.sym} 20 -370 0 1 {name=l75 lab=vctrl}
C {lab_pin.sym} 20 -400 0 1 {name=l76 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -400 0 0 {name=Msud l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -400 0 0 {name=l77 lab=gupd}
C {lab_pin.sym} 280 -430 0 1 {name=l78 lab=pup}
C {lab_pin.sym} 280 -370 0 1 {name=l79 lab=dump}
C {lab_pin.sym} 280 -400 0 1 {name=l80 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Msdo l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l81 lab=gdno}
C {lab_pin.sym} 20 -230 0 1 {name=l82 lab=vctrl}
C {lab_pin.sym} 20 -170 0 1 {name=l83 lab=ndn}
C {lab_pin.sym} 20 -200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=Msdd l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l85 lab=gdnd}
C {lab_pin.sym} 280 -230 0 1 {name=l86 lab=dump}
C {lab_pin.sym} 280 -170 0 1 {name=l87 lab=ndn}
C {lab_pin.sym} 280 -200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mi1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l89 lab=hold}
C {lab_pin.sym} 20 370 0 1 {name=l90 lab=vcore}
C {lab_pin.sym} 20 430 0 1 {name=l91 lab=holdb}
C {lab_pin.sym} 20 400 0 1 {name=l92 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l93 lab=hold}
C {lab_pin.sym} 20 570 0 1 {name=l94 lab=holdb}
C {lab_pin.sym} 20 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=Mg1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l97 lab=up}
C {lab_pin.sym} 280 370 0 1 {name=l98 lab=vcore}
C {lab_pin.sym} 280 430 0 1 {name=l99 lab=gupo}
C {lab_pin.sym} 280 400 0 1 {name=l100 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=Mg1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l101 lab=holdb}
C {lab_pin.sym} 540 370 0 1 {name=l102 lab=vcore}
C {lab_pin.sym} 540 430 0 1 {name=l103 lab=gupo}
C {lab_pin.sym} 540 400 0 1 {name=l104 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=Mg1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l105 lab=up}
C {lab_pin.sym} 280 570 0 1 {name=l106 lab=gupo}
C {lab_pin.sym} 280 630 0 1 {name=l107 lab=g1}
C {lab_pin.sym} 280 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=Mg1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l109 lab=holdb}
C {lab_pin.sym} 540 570 0 1 {name=l110 lab=g1}
C {lab_pin.sym} 540 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=Mg2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l113 lab=upb}
C {lab_pin.sym} 800 370 0 1 {name=l114 lab=vcore}
C {lab_pin.sym} 800 430 0 1 {name=l115 lab=g2}
C {lab_pin.sym} 800 400 0 1 {name=l116 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=Mg2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l117 lab=hold}
C {lab_pin.sym} 1060 370 0 1 {name=l118 lab=g2}
C {lab_pin.sym} 1060 430 0 1 {name=l119 lab=gupd}
C {lab_pin.sym} 1060 400 0 1 {name=l120 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=Mg2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l121 lab=upb}
C {lab_pin.sym} 800 570 0 1 {name=l122 lab=gupd}
C {lab_pin.sym} 800 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=Mg2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l125 lab=hold}
C {lab_pin.sym} 1060 570 0 1 {name=l126 lab=gupd}
C {lab_pin.sym} 1060 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=Mg3a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l129 lab=dnb}
C {lab_pin.sym} 1320 370 0 1 {name=l130 lab=vcore}
C {lab_pin.sym} 1320 430 0 1 {name=l131 lab=g3}
C {lab_pin.sym} 1320 400 0 1 {name=l132 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=Mg3b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l133 lab=hold}
C {lab_pin.sym} 1580 370 0 1 {name=l134 lab=g3}
C {lab_pin.sym} 1580 430 0 1 {name=l135 lab=gdno}
C {lab_pin.sym} 1580 400 0 1 {name=l136 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mg3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l137 lab=dnb}
C {lab_pin.sym} 1320 570 0 1 {name=l138 lab=gdno}
C {lab_pin.sym} 1320 630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=Mg3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l141 lab=hold}
C {lab_pin.sym} 1580 570 0 1 {name=l142 lab=gdno}
C {lab_pin.sym} 1580 630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=Mg4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 400 0 0 {name=l145 lab=dn}
C {lab_pin.sym} 1840 370 0 1 {name=l146 lab=vcore}
C {lab_pin.sym} 1840 430 0 1 {name=l147 lab=gdnd}
C {lab_pin.sym} 1840 400 0 1 {name=l148 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 400 0 0 {name=Mg4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 400 0 0 {name=l149 lab=holdb}
C {lab_pin.sym} 2100 370 0 1 {name=l150 lab=vcore}
C {lab_pin.sym} 2100 430 0 1 {name=l151 lab=gdnd}
C {lab_pin.sym} 2100 400 0 1 {name=l152 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=Mg4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 1840 570 0 1 {name=l154 lab=gdnd}
C {lab_pin.sym} 1840 630 0 1 {name=l155 lab=g4}
C {lab_pin.sym} 1840 600 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=Mg4d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 600 0 0 {name=l157 lab=holdb}
C {lab_pin.sym} 2100 570 0 1 {name=l158 lab=g4}
C {lab_pin.sym} 2100 630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -600 0 0 {name=Mdt l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -600 0 0 {name=l161 lab=holdb}
C {lab_pin.sym} 2100 -630 0 1 {name=l162 lab=vcore}
C {lab_pin.sym} 2100 -570 0 1 {name=l163 lab=dtop}
C {lab_pin.sym} 2100 -600 0 1 {name=l164 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Mdb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l165 lab=hold}
C {lab_pin.sym} 2100 -30 0 1 {name=l166 lab=dbot}
C {lab_pin.sym} 2100 30 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -200 0 0 {name=Mhn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -200 0 0 {name=l169 lab=hold}
C {lab_pin.sym} 2360 -230 0 1 {name=l170 lab=vctrl}
C {lab_pin.sym} 2360 -170 0 1 {name=l171 lab=vmid}
C {lab_pin.sym} 2360 -200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -400 0 0 {name=Mhp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -400 0 0 {name=l173 lab=holdb}
C {lab_pin.sym} 2360 -430 0 1 {name=l174 lab=vmid}
C {lab_pin.sym} 2360 -370 0 1 {name=l175 lab=vctrl}
C {lab_pin.sym} 2360 -400 0 1 {name=l176 lab=vcore}
C {sg13g2_pr/rppd.sym} 2080 -400 0 0 {name=Rd1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -430 0 1 {name=l177 lab=dtop}
C {lab_pin.sym} 2080 -370 0 1 {name=l178 lab=vmid}
C {sg13g2_pr/rppd.sym} 2080 -200 0 0 {name=Rd2 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -230 0 1 {name=l179 lab=vmid}
C {lab_pin.sym} 2080 -170 0 1 {name=l180 lab=dbot}
C {sg13g2_pr/cap_cmim.sym} 1820 -200 0 0 {name=Crep model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l181 lab=rep}
C {lab_pin.sym} 1820 -170 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=Cdump model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l183 lab=dump}
C {lab_pin.sym} 1820 30 0 1 {name=l184 lab=vss}
T {Mref Mdn Mrepn Mfix Mtaila Mtailb one nmos mirror at 2.5 uA/um, L=2u for output resistance} -40 110 0 0 0.25 0.25 {}
T {Mdn 100 uA down source, Mrepn its 1/4 replica at 25 uA} -40 140 0 0 0.25 0.25 {}
T {Mfix 10 uA and Mtaila 5 uA share the up bias, so the trim amplifier moves the up current by at most 20%} -40 170 0 0 0.25 0.25 {}
T {Mup 100 uA up source, Mrepp its 1/4 replica, Mbias diode at the same density. L=1u keeps Vdsat low at the top of the vctrl range at slow} 220 -720 0 0 0.25 0.25 {}
T {Mpa diode matches the drain of Ma1 to that of Ma2} 220 -690 0 0 0.25 0.25 {}
T {Mrsp Mrsn always-on copies of the output switches at 1/4 width, same finger width} 480 -310 0 0 0.25 0.25 {}
T {Ma1 Ma2 deep weak inversion, about 0.25 V gate-source, so the pair still works at 0.3 vcore} 740 -110 0 0 0.25 0.25 {}
T {trim loop: rep is held at vctrl, so the replica up and down currents match at the output voltage} 740 -80 0 0 0.25 0.25 {}
T {Mb1-Mb4 unity-gain buffer, 25 uA tail, holds dump at vctrl} 1260 -110 0 0 0.25 0.25 {}
T {Crep 1.9 pF sets the dominant pole of the trim loop, about 150 ns settling} 1780 -310 0 0 0.25 0.25 {}
T {Cdump 1.9 pF holds dump while one switch is on alone (100 fC gives 50 mV)} 1780 110 0 0 0.25 0.25 {}
T {Msuo Msud Msdo Msdd steering switches, 1u and 0.5u fingers, 50 mV drop at the far end of the vctrl range. At the near end they saturate and cascode the sources} -40 -510 0 0 0.25 0.25 {}
T {gupo = nand(up, holdb), gupd = nor(upb, hold), gdno = nor(dnb, hold), gdnd = nand(dn, holdb). One gate in every path, so up and dn see the same delay} -40 710 0 0 0.25 0.25 {}
T {Rd1 Rd2 about 5 kOhm each, 120 uA only while hold is high. Mdt Mdb cut the divider when hold is low} 2040 -720 0 0 0.25 0.25 {}
T {Mhn Mhp tie vctrl to vmid. With hold low vmid floats, so their leakage has no return path} 2300 -510 0 0 0.25 0.25 {}
