v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=iref}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vcore}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {nmos mirror at 2.5 uA/um, L=2u for output resistance} -20 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 50 uA of iref} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mdn l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ndn}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=vss}
T {100 uA down source} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mrepn l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=nrepn}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vss}
T {1/4 replica of Mdn} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Mfix l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1120 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1160 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=vss}
T {10 uA fixed share of the up bias} 1120 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mtaila l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=taila}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {5 uA, so the trim moves the up current by at most 20%} -20 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=Mtailb l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l21 lab=tailb}
C {lab_pin.sym} 360 260 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 400 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 400 260 0 0 {name=l24 lab=vss}
T {25 uA tail of the dump buffer} 360 305 0 0 0.15 0.15 {}
T {up source and replica, L=1u keeps Vdsat low at the top of the vctrl range at slow} 1580 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mup l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 lab=vcore}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1620 30 0 0 {name=l27 lab=pup}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=vcore}
T {100 uA up source} 1580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=Mrepp l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 lab=vcore}
C {lab_pin.sym} 1960 0 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 2000 30 0 0 {name=l31 lab=nrepp}
C {lab_pin.sym} 2000 0 0 0 {name=l32 lab=vcore}
T {1/4 replica of Mup} 1960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 0 0 0 {name=Mbias l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l33 lab=vcore}
C {lab_pin.sym} 2340 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 2380 30 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 2380 0 0 0 {name=l36 lab=vcore}
T {diode at the density of Mup} 2340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 0 0 0 {name=Mpa l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 0 {name=l37 lab=vcore}
C {lab_pin.sym} 2720 0 0 0 {name=l38 lab=pa}
C {lab_pin.sym} 2760 30 0 0 {name=l39 lab=pa}
C {lab_pin.sym} 2760 0 0 0 {name=l40 lab=vcore}
T {matches the drain of Ma1 to that of Ma2} 2720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=Mrsp l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=nrepp}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=rep}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vcore}
T {always-on copy of Msuo at 1/4 width, same fingers} 1580 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 260 0 0 {name=Mrsn l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 1960 260 0 0 {name=l46 lab=vcore}
C {lab_pin.sym} 2000 290 0 0 {name=l47 lab=nrepn}
C {lab_pin.sym} 2000 260 0 0 {name=l48 lab=vss}
T {always-on copy of Msdo at 1/4 width, same fingers} 1960 305 0 0 0.15 0.15 {}
T {trim loop holds rep at vctrl, so the replica currents match at the output voltage} 3180 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=Ma1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l49 lab=pa}
C {lab_pin.sym} 3180 0 0 0 {name=l50 lab=rep}
C {lab_pin.sym} 3220 30 0 0 {name=l51 lab=taila}
C {lab_pin.sym} 3220 0 0 0 {name=l52 lab=vss}
T {deep weak inversion, works down to 0.3 vcore} 3180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 0 0 0 {name=Ma2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 3560 0 0 0 {name=l54 lab=vctrl}
C {lab_pin.sym} 3600 30 0 0 {name=l55 lab=taila}
C {lab_pin.sym} 3600 0 0 0 {name=l56 lab=vss}
T {matched to Ma1} 3560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3960 0 0 0 {name=Crep model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3960 -30 0 0 {name=l57 lab=rep}
C {lab_pin.sym} 3960 30 0 0 {name=l58 lab=vss}
T {1.9 pF, dominant pole of the trim loop, about 150 ns} 3940 45 0 0 0.15 0.15 {}
T {unity-gain buffer holds dump at vctrl} 4780 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=Mb1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 4780 0 0 0 {name=l60 lab=vctrl}
C {lab_pin.sym} 4820 30 0 0 {name=l61 lab=tailb}
C {lab_pin.sym} 4820 0 0 0 {name=l62 lab=vss}
T {input pair} 4780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 0 0 0 {name=Mb2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l63 lab=dump}
C {lab_pin.sym} 5160 0 0 0 {name=l64 lab=dump}
C {lab_pin.sym} 5200 30 0 0 {name=l65 lab=tailb}
C {lab_pin.sym} 5200 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5560 0 0 0 {name=Mb3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 -30 0 0 {name=l67 lab=vcore}
C {lab_pin.sym} 5540 0 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 5580 30 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 5580 0 0 0 {name=l70 lab=vcore}
T {mirror load} 5540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5940 0 0 0 {name=Mb4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5960 -30 0 0 {name=l71 lab=vcore}
C {lab_pin.sym} 5920 0 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 5960 30 0 0 {name=l73 lab=dump}
C {lab_pin.sym} 5960 0 0 0 {name=l74 lab=vcore}
C {sg13g2_pr/cap_cmim.sym} 4800 260 0 0 {name=Cdump model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 230 0 0 {name=l75 lab=dump}
C {lab_pin.sym} 4800 290 0 0 {name=l76 lab=vss}
T {1.9 pF holds dump while one switch is on alone} 4780 305 0 0 0.15 0.15 {}
T {steering switches, 50 mV drop at the far end of the vctrl range} 6380 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=Msuo l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 0 {name=l77 lab=pup}
C {lab_pin.sym} 6380 0 0 0 {name=l78 lab=gupo}
C {lab_pin.sym} 6420 30 0 0 {name=l79 lab=vctrl}
C {lab_pin.sym} 6420 0 0 0 {name=l80 lab=vcore}
T {1 um fingers} 6380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 0 0 0 {name=Msud l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6800 -30 0 0 {name=l81 lab=pup}
C {lab_pin.sym} 6760 0 0 0 {name=l82 lab=gupd}
C {lab_pin.sym} 6800 30 0 0 {name=l83 lab=dump}
C {lab_pin.sym} 6800 0 0 0 {name=l84 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 7160 0 0 0 {name=Msdo l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 -30 0 0 {name=l85 lab=vctrl}
C {lab_pin.sym} 7140 0 0 0 {name=l86 lab=gdno}
C {lab_pin.sym} 7180 30 0 0 {name=l87 lab=ndn}
C {lab_pin.sym} 7180 0 0 0 {name=l88 lab=vss}
T {0.5 um fingers} 7140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 0 0 0 {name=Msdd l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 -30 0 0 {name=l89 lab=dump}
C {lab_pin.sym} 7520 0 0 0 {name=l90 lab=gdnd}
C {lab_pin.sym} 7560 30 0 0 {name=l91 lab=ndn}
C {lab_pin.sym} 7560 0 0 0 {name=l92 lab=vss}
T {one gate in every switch path, so up and dn see the same delay} 7980 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 0 0 0 {name=Mi1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 0 {name=l93 lab=vcore}
C {lab_pin.sym} 7980 0 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 8020 30 0 0 {name=l95 lab=holdb}
C {lab_pin.sym} 8020 0 0 0 {name=l96 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 8380 0 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8400 -30 0 0 {name=l97 lab=holdb}
C {lab_pin.sym} 8360 0 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 8400 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 8400 0 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8760 0 0 0 {name=Mg1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 -30 0 0 {name=l101 lab=vcore}
C {lab_pin.sym} 8740 0 0 0 {name=l102 lab=up}
C {lab_pin.sym} 8780 30 0 0 {name=l103 lab=gupo}
C {lab_pin.sym} 8780 0 0 0 {name=l104 lab=vcore}
T {gupo = nand(up, holdb)} 8740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9140 0 0 0 {name=Mg1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9160 -30 0 0 {name=l105 lab=vcore}
C {lab_pin.sym} 9120 0 0 0 {name=l106 lab=holdb}
C {lab_pin.sym} 9160 30 0 0 {name=l107 lab=gupo}
C {lab_pin.sym} 9160 0 0 0 {name=l108 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 260 0 0 {name=Mg1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 230 0 0 {name=l109 lab=gupo}
C {lab_pin.sym} 7980 260 0 0 {name=l110 lab=up}
C {lab_pin.sym} 8020 290 0 0 {name=l111 lab=g1}
C {lab_pin.sym} 8020 260 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8380 260 0 0 {name=Mg1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8400 230 0 0 {name=l113 lab=g1}
C {lab_pin.sym} 8360 260 0 0 {name=l114 lab=holdb}
C {lab_pin.sym} 8400 290 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 8400 260 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8760 260 0 0 {name=Mg2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 230 0 0 {name=l117 lab=vcore}
C {lab_pin.sym} 8740 260 0 0 {name=l118 lab=upb}
C {lab_pin.sym} 8780 290 0 0 {name=l119 lab=g2}
C {lab_pin.sym} 8780 260 0 0 {name=l120 lab=vcore}
T {gupd = nor(upb, hold)} 8740 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9140 260 0 0 {name=Mg2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9160 230 0 0 {name=l121 lab=g2}
C {lab_pin.sym} 9120 260 0 0 {name=l122 lab=hold}
C {lab_pin.sym} 9160 290 0 0 {name=l123 lab=gupd}
C {lab_pin.sym} 9160 260 0 0 {name=l124 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 520 0 0 {name=Mg2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 490 0 0 {name=l125 lab=gupd}
C {lab_pin.sym} 7980 520 0 0 {name=l126 lab=upb}
C {lab_pin.sym} 8020 550 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 8020 520 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8380 520 0 0 {name=Mg2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8400 490 0 0 {name=l129 lab=gupd}
C {lab_pin.sym} 8360 520 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 8400 550 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 8400 520 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8760 520 0 0 {name=Mg3a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 490 0 0 {name=l133 lab=vcore}
C {lab_pin.sym} 8740 520 0 0 {name=l134 lab=dnb}
C {lab_pin.sym} 8780 550 0 0 {name=l135 lab=g3}
C {lab_pin.sym} 8780 520 0 0 {name=l136 lab=vcore}
T {gdno = nor(dnb, hold)} 8740 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9140 520 0 0 {name=Mg3b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9160 490 0 0 {name=l137 lab=g3}
C {lab_pin.sym} 9120 520 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 9160 550 0 0 {name=l139 lab=gdno}
C {lab_pin.sym} 9160 520 0 0 {name=l140 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 780 0 0 {name=Mg3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 750 0 0 {name=l141 lab=gdno}
C {lab_pin.sym} 7980 780 0 0 {name=l142 lab=dnb}
C {lab_pin.sym} 8020 810 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 8020 780 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8380 780 0 0 {name=Mg3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8400 750 0 0 {name=l145 lab=gdno}
C {lab_pin.sym} 8360 780 0 0 {name=l146 lab=hold}
C {lab_pin.sym} 8400 810 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 8400 780 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8760 780 0 0 {name=Mg4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 750 0 0 {name=l149 lab=vcore}
C {lab_pin.sym} 8740 780 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 8780 810 0 0 {name=l151 lab=gdnd}
C {lab_pin.sym} 8780 780 0 0 {name=l152 lab=vcore}
T {gdnd = nand(dn, holdb)} 8740 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9140 780 0 0 {name=Mg4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9160 750 0 0 {name=l153 lab=vcore}
C {lab_pin.sym} 9120 780 0 0 {name=l154 lab=holdb}
C {lab_pin.sym} 9160 810 0 0 {name=l155 lab=gdnd}
C {lab_pin.sym} 9160 780 0 0 {name=l156 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1040 0 0 {name=Mg4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 1010 0 0 {name=l157 lab=gdnd}
C {lab_pin.sym} 7980 1040 0 0 {name=l158 lab=dn}
C {lab_pin.sym} 8020 1070 0 0 {name=l159 lab=g4}
C {lab_pin.sym} 8020 1040 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8380 1040 0 0 {name=Mg4d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8400 1010 0 0 {name=l161 lab=g4}
C {lab_pin.sym} 8360 1040 0 0 {name=l162 lab=holdb}
C {lab_pin.sym} 8400 1070 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 8400 1040 0 0 {name=l164 lab=vss}
T {hold: reference divider and a two-stage buffer that drives vctrl to vmid} 9580 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=Mdt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 -30 0 0 {name=l165 lab=vcore}
C {lab_pin.sym} 9580 0 0 0 {name=l166 lab=holdb}
C {lab_pin.sym} 9620 30 0 0 {name=l167 lab=dtop}
C {lab_pin.sym} 9620 0 0 0 {name=l168 lab=vcore}
T {cuts the divider when hold is low} 9580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 9980 0 0 0 {name=Rd1 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9980 -30 0 0 {name=l169 lab=dtop}
C {lab_pin.sym} 9980 30 0 0 {name=l170 lab=vmid}
T {40 kohm, 14 uA while hold is high} 9960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 10360 0 0 0 {name=Rd2 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10360 -30 0 0 {name=l171 lab=vmid}
C {lab_pin.sym} 10360 30 0 0 {name=l172 lab=dbot}
T {40 kohm} 10340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10740 0 0 0 {name=Mdb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10760 -30 0 0 {name=l173 lab=dbot}
C {lab_pin.sym} 10720 0 0 0 {name=l174 lab=hold}
C {lab_pin.sym} 10760 30 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 10760 0 0 0 {name=l176 lab=vss}
T {cuts the divider when hold is low} 10720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 260 0 0 {name=Mh1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 230 0 0 {name=l177 lab=hn0}
C {lab_pin.sym} 9580 260 0 0 {name=l178 lab=vctrl}
C {lab_pin.sym} 9620 290 0 0 {name=l179 lab=htail}
C {lab_pin.sym} 9620 260 0 0 {name=l180 lab=vss}
T {senses vctrl itself, so the gate drop is inside the loop} 9580 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9980 260 0 0 {name=Mh2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10000 230 0 0 {name=l181 lab=hn1}
C {lab_pin.sym} 9960 260 0 0 {name=l182 lab=vmid}
C {lab_pin.sym} 10000 290 0 0 {name=l183 lab=htail}
C {lab_pin.sym} 10000 260 0 0 {name=l184 lab=vss}
T {input pair in weak inversion, 1.2 mV offset} 9960 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10360 260 0 0 {name=Mh3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10380 230 0 0 {name=l185 lab=vcore}
C {lab_pin.sym} 10340 260 0 0 {name=l186 lab=hn0}
C {lab_pin.sym} 10380 290 0 0 {name=l187 lab=hn0}
C {lab_pin.sym} 10380 260 0 0 {name=l188 lab=vcore}
T {mirror load at the density of Mh5} 10340 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10740 260 0 0 {name=Mh4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10760 230 0 0 {name=l189 lab=vcore}
C {lab_pin.sym} 10720 260 0 0 {name=l190 lab=hn0}
C {lab_pin.sym} 10760 290 0 0 {name=l191 lab=hn1}
C {lab_pin.sym} 10760 260 0 0 {name=l192 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 520 0 0 {name=Mht l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 490 0 0 {name=l193 lab=htail}
C {lab_pin.sym} 9580 520 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 9620 550 0 0 {name=l195 lab=hts}
C {lab_pin.sym} 9620 520 0 0 {name=l196 lab=vss}
T {20 uA tail from the iref mirror} 9580 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9980 520 0 0 {name=Mhts l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10000 490 0 0 {name=l197 lab=hts}
C {lab_pin.sym} 9960 520 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 10000 550 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 10000 520 0 0 {name=l200 lab=vss}
T {turns the first stage off with hold low} 9960 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10360 520 0 0 {name=Mhoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10380 490 0 0 {name=l201 lab=vcore}
C {lab_pin.sym} 10340 520 0 0 {name=l202 lab=hold}
C {lab_pin.sym} 10380 550 0 0 {name=l203 lab=hn1}
C {lab_pin.sym} 10380 520 0 0 {name=l204 lab=vcore}
T {pulls hn1 to vcore, so Mh5 is off with hold low} 10340 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10740 520 0 0 {name=Mh5 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10760 490 0 0 {name=l205 lab=vcore}
C {lab_pin.sym} 10720 520 0 0 {name=l206 lab=hn1}
C {lab_pin.sym} 10760 550 0 0 {name=l207 lab=vhold}
C {lab_pin.sym} 10760 520 0 0 {name=l208 lab=vcore}
T {output, sources the C1 current of a cold start} 10720 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 780 0 0 {name=Mh6 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 750 0 0 {name=l209 lab=vhold}
C {lab_pin.sym} 9580 780 0 0 {name=l210 lab=iref}
C {lab_pin.sym} 9620 810 0 0 {name=l211 lab=hks}
C {lab_pin.sym} 9620 780 0 0 {name=l212 lab=vss}
T {100 uA sink for a start above vmid} 9580 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9980 780 0 0 {name=Mhks l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10000 750 0 0 {name=l213 lab=hks}
C {lab_pin.sym} 9960 780 0 0 {name=l214 lab=hold}
C {lab_pin.sym} 10000 810 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 10000 780 0 0 {name=l216 lab=vss}
T {turns the sink off with hold low} 9960 825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 10360 780 0 0 {name=Cc model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 10360 750 0 0 {name=l217 lab=hn1}
C {lab_pin.sym} 10360 810 0 0 {name=l218 lab=vhold}
T {1.9 pF Miller capacitor for the C2 load} 10340 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10740 780 0 0 {name=Mhn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10760 750 0 0 {name=l219 lab=vctrl}
C {lab_pin.sym} 10720 780 0 0 {name=l220 lab=hold}
C {lab_pin.sym} 10760 810 0 0 {name=l221 lab=vhold}
C {lab_pin.sym} 10760 780 0 0 {name=l222 lab=vss}
T {with hold low vhold floats, so the gate leakage has no return path} 10720 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 1040 0 0 {name=Mhp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 1010 0 0 {name=l223 lab=vhold}
C {lab_pin.sym} 9580 1040 0 0 {name=l224 lab=holdb}
C {lab_pin.sym} 9620 1070 0 0 {name=l225 lab=vctrl}
C {lab_pin.sym} 9620 1040 0 0 {name=l226 lab=vcore}
