v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the sampling instant is the rising clk edge at the gates of MSD and MSR, with no delay chain inside the cell} 0 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vcore}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {track and hold, opened by the rising clk edge itself} -20 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSD l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=hd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcore}
T {track switch, wide for a track time constant of a few ps on hd} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MSR l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=hr}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=vcore}
T {equal switch on ref, so feedthrough and kickback are common mode} 360 45 0 0 0.15 0.15 {}
T {sense amplifier on the held levels} 1580 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=foot}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
T {clocked tail, starts just after the switches open} 1580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MN1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=xd}
C {lab_pin.sym} 1960 0 0 0 {name=l14 lab=hd}
C {lab_pin.sym} 2000 30 0 0 {name=l15 lab=foot}
C {lab_pin.sym} 2000 0 0 0 {name=l16 lab=vss}
T {input pair, 1 um2 each for about 4 mV of offset} 1960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MN2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l17 lab=xr}
C {lab_pin.sym} 2340 0 0 0 {name=l18 lab=hr}
C {lab_pin.sym} 2380 30 0 0 {name=l19 lab=foot}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=vss}
T {matched to MN1} 2340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 0 {name=l21 lab=setb}
C {lab_pin.sym} 2720 0 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 2760 30 0 0 {name=l23 lab=xd}
C {lab_pin.sym} 2760 0 0 0 {name=l24 lab=vss}
T {cross-coupled pair, small for fast regeneration} 2720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 1580 260 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 1620 290 0 0 {name=l27 lab=xr}
C {lab_pin.sym} 1620 260 0 0 {name=l28 lab=vss}
T {matched to MN3} 1580 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 260 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l29 lab=vcore}
C {lab_pin.sym} 1960 260 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 2000 290 0 0 {name=l31 lab=setb}
C {lab_pin.sym} 2000 260 0 0 {name=l32 lab=vcore}
T {cross-coupled load} 1960 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 260 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 230 0 0 {name=l33 lab=vcore}
C {lab_pin.sym} 2340 260 0 0 {name=l34 lab=setb}
C {lab_pin.sym} 2380 290 0 0 {name=l35 lab=rstb}
C {lab_pin.sym} 2380 260 0 0 {name=l36 lab=vcore}
T {matched to MP1} 2340 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 260 0 0 {name=MP3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 230 0 0 {name=l37 lab=vcore}
C {lab_pin.sym} 2720 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 2760 290 0 0 {name=l39 lab=setb}
C {lab_pin.sym} 2760 260 0 0 {name=l40 lab=vcore}
T {precharge within the low half of clk} 2720 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MP4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l41 lab=vcore}
C {lab_pin.sym} 1580 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1620 550 0 0 {name=l43 lab=rstb}
C {lab_pin.sym} 1620 520 0 0 {name=l44 lab=vcore}
T {precharge} 1580 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 520 0 0 {name=MP5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l45 lab=vcore}
C {lab_pin.sym} 1960 520 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2000 550 0 0 {name=l47 lab=xd}
C {lab_pin.sym} 2000 520 0 0 {name=l48 lab=vcore}
T {precharge} 1960 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 520 0 0 {name=MP6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 490 0 0 {name=l49 lab=vcore}
C {lab_pin.sym} 2340 520 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 2380 550 0 0 {name=l51 lab=xr}
C {lab_pin.sym} 2380 520 0 0 {name=l52 lab=vcore}
T {precharge} 2340 565 0 0 0.15 0.15 {}
T {threshold at 0.625 vcore, half of the vdd swing on d} 3180 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R1 w=0.5e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l53 lab=vcore}
C {lab_pin.sym} 3200 30 0 0 {name=l54 lab=ref}
T {30 kohm, 15 uA with R2} 3180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3580 0 0 0 {name=R2 w=0.5e-6 l=96.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 -30 0 0 {name=l55 lab=ref}
C {lab_pin.sym} 3580 30 0 0 {name=l56 lab=vss}
T {50 kohm} 3560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3960 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3960 -30 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 3960 30 0 0 {name=l58 lab=vss}
T {150 fF holds ref while MSR charges hr} 3940 45 0 0 0.15 0.15 {}
T {set-reset latch, holds the decision while clk is low} 4780 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l59 lab=vcore}
C {lab_pin.sym} 4780 0 0 0 {name=l60 lab=setb}
C {lab_pin.sym} 4820 30 0 0 {name=l61 lab=qm}
C {lab_pin.sym} 4820 0 0 0 {name=l62 lab=vcore}
T {minimum nand, equal on both sides} 4780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 0 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l63 lab=vcore}
C {lab_pin.sym} 5160 0 0 0 {name=l64 lab=qmb}
C {lab_pin.sym} 5200 30 0 0 {name=l65 lab=qm}
C {lab_pin.sym} 5200 0 0 0 {name=l66 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 0 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -30 0 0 {name=l67 lab=qm}
C {lab_pin.sym} 5540 0 0 0 {name=l68 lab=setb}
C {lab_pin.sym} 5580 30 0 0 {name=l69 lab=srn1}
C {lab_pin.sym} 5580 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5940 0 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5960 -30 0 0 {name=l71 lab=srn1}
C {lab_pin.sym} 5920 0 0 0 {name=l72 lab=qmb}
C {lab_pin.sym} 5960 30 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 5960 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 260 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 0 {name=l75 lab=vcore}
C {lab_pin.sym} 4780 260 0 0 {name=l76 lab=rstb}
C {lab_pin.sym} 4820 290 0 0 {name=l77 lab=qmb}
C {lab_pin.sym} 4820 260 0 0 {name=l78 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 260 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5200 230 0 0 {name=l79 lab=vcore}
C {lab_pin.sym} 5160 260 0 0 {name=l80 lab=qm}
C {lab_pin.sym} 5200 290 0 0 {name=l81 lab=qmb}
C {lab_pin.sym} 5200 260 0 0 {name=l82 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 5560 260 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 230 0 0 {name=l83 lab=qmb}
C {lab_pin.sym} 5540 260 0 0 {name=l84 lab=rstb}
C {lab_pin.sym} 5580 290 0 0 {name=l85 lab=srn2}
C {lab_pin.sym} 5580 260 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5940 260 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5960 230 0 0 {name=l87 lab=srn2}
C {lab_pin.sym} 5920 260 0 0 {name=l88 lab=qm}
C {lab_pin.sym} 5960 290 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 5960 260 0 0 {name=l90 lab=vss}
T {retiming flip-flop, q follows on the falling edge of clk} 6380 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 0 {name=l91 lab=vcore}
C {lab_pin.sym} 6380 0 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 6420 30 0 0 {name=l93 lab=ckb}
C {lab_pin.sym} 6420 0 0 0 {name=l94 lab=vcore}
T {local clocks, minimum so clk sees one small gate} 6380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6780 0 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6800 -30 0 0 {name=l95 lab=ckb}
C {lab_pin.sym} 6760 0 0 0 {name=l96 lab=clk}
C {lab_pin.sym} 6800 30 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 6800 0 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7160 0 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 -30 0 0 {name=l99 lab=vcore}
C {lab_pin.sym} 7140 0 0 0 {name=l100 lab=ckb}
C {lab_pin.sym} 7180 30 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 7180 0 0 0 {name=l102 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 0 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 -30 0 0 {name=l103 lab=ck}
C {lab_pin.sym} 7520 0 0 0 {name=l104 lab=ckb}
C {lab_pin.sym} 7560 30 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 7560 0 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 260 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 230 0 0 {name=l107 lab=m1}
C {lab_pin.sym} 6380 260 0 0 {name=l108 lab=ck}
C {lab_pin.sym} 6420 290 0 0 {name=l109 lab=qm}
C {lab_pin.sym} 6420 260 0 0 {name=l110 lab=vss}
T {master and slave, minimum logic} 6380 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 260 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6800 230 0 0 {name=l111 lab=m1}
C {lab_pin.sym} 6760 260 0 0 {name=l112 lab=ckb}
C {lab_pin.sym} 6800 290 0 0 {name=l113 lab=qm}
C {lab_pin.sym} 6800 260 0 0 {name=l114 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 7160 260 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 230 0 0 {name=l115 lab=vcore}
C {lab_pin.sym} 7140 260 0 0 {name=l116 lab=m1}
C {lab_pin.sym} 7180 290 0 0 {name=l117 lab=m2}
C {lab_pin.sym} 7180 260 0 0 {name=l118 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 260 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 230 0 0 {name=l119 lab=m2}
C {lab_pin.sym} 7520 260 0 0 {name=l120 lab=m1}
C {lab_pin.sym} 7560 290 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 7560 260 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 520 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 490 0 0 {name=l123 lab=vcore}
C {lab_pin.sym} 6380 520 0 0 {name=l124 lab=m2}
C {lab_pin.sym} 6420 550 0 0 {name=l125 lab=mf1}
C {lab_pin.sym} 6420 520 0 0 {name=l126 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 520 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6800 490 0 0 {name=l127 lab=mf1}
C {lab_pin.sym} 6760 520 0 0 {name=l128 lab=ck}
C {lab_pin.sym} 6800 550 0 0 {name=l129 lab=m1}
C {lab_pin.sym} 6800 520 0 0 {name=l130 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 7160 520 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 490 0 0 {name=l131 lab=m1}
C {lab_pin.sym} 7140 520 0 0 {name=l132 lab=ckb}
C {lab_pin.sym} 7180 550 0 0 {name=l133 lab=mf2}
C {lab_pin.sym} 7180 520 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 520 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 490 0 0 {name=l135 lab=mf2}
C {lab_pin.sym} 7520 520 0 0 {name=l136 lab=m2}
C {lab_pin.sym} 7560 550 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 7560 520 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 780 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 750 0 0 {name=l139 lab=s1}
C {lab_pin.sym} 6380 780 0 0 {name=l140 lab=ckb}
C {lab_pin.sym} 6420 810 0 0 {name=l141 lab=m2}
C {lab_pin.sym} 6420 780 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 780 0 0 {name=MP17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6800 750 0 0 {name=l143 lab=s1}
C {lab_pin.sym} 6760 780 0 0 {name=l144 lab=ck}
C {lab_pin.sym} 6800 810 0 0 {name=l145 lab=m2}
C {lab_pin.sym} 6800 780 0 0 {name=l146 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 7160 780 0 0 {name=MP18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 750 0 0 {name=l147 lab=vcore}
C {lab_pin.sym} 7140 780 0 0 {name=l148 lab=s1}
C {lab_pin.sym} 7180 810 0 0 {name=l149 lab=s2}
C {lab_pin.sym} 7180 780 0 0 {name=l150 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 780 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 750 0 0 {name=l151 lab=s2}
C {lab_pin.sym} 7520 780 0 0 {name=l152 lab=s1}
C {lab_pin.sym} 7560 810 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 7560 780 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1040 0 0 {name=MP19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 1010 0 0 {name=l155 lab=vcore}
C {lab_pin.sym} 6380 1040 0 0 {name=l156 lab=s2}
C {lab_pin.sym} 6420 1070 0 0 {name=l157 lab=sf1}
C {lab_pin.sym} 6420 1040 0 0 {name=l158 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 1040 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6800 1010 0 0 {name=l159 lab=sf1}
C {lab_pin.sym} 6760 1040 0 0 {name=l160 lab=ckb}
C {lab_pin.sym} 6800 1070 0 0 {name=l161 lab=s1}
C {lab_pin.sym} 6800 1040 0 0 {name=l162 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 7160 1040 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 1010 0 0 {name=l163 lab=s1}
C {lab_pin.sym} 7140 1040 0 0 {name=l164 lab=ck}
C {lab_pin.sym} 7180 1070 0 0 {name=l165 lab=sf2}
C {lab_pin.sym} 7180 1040 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 1040 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 1010 0 0 {name=l167 lab=sf2}
C {lab_pin.sym} 7520 1040 0 0 {name=l168 lab=s2}
C {lab_pin.sym} 7560 1070 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 7560 1040 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1300 0 0 {name=MP21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 1270 0 0 {name=l171 lab=vcore}
C {lab_pin.sym} 6380 1300 0 0 {name=l172 lab=s1}
C {lab_pin.sym} 6420 1330 0 0 {name=l173 lab=q}
C {lab_pin.sym} 6420 1300 0 0 {name=l174 lab=vcore}
T {output inverter for a standard-cell load} 6380 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6780 1300 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6800 1270 0 0 {name=l175 lab=q}
C {lab_pin.sym} 6760 1300 0 0 {name=l176 lab=s1}
C {lab_pin.sym} 6800 1330 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 6800 1300 0 0 {name=l178 lab=vss}
