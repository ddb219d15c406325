v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 60 0 0 {name=p1 lab=d}
C {ipin.sym} -400 120 0 0 {name=p2 lab=clk}
C {opin.sym} -400 180 0 0 {name=p3 lab=q}
C {iopin.sym} -400 240 0 0 {name=p4 lab=vcore}
C {iopin.sym} -400 300 0 0 {name=p5 lab=vss}
T {track and hold, opened by the rising clk edge at the pin} -20 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSP l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=hd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcore}
T {the sampling instant: its gate is the shared clk pin, with no delay inside the cell} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MRP l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=hr}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=vcore}
T {equal switch on ref, so feedthrough and kickback are common mode} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MSN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=hd}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=d}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vss}
T {pulls hd to ground while d is low; nearly off at the d crossing} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MRN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=hr}
C {lab_pin.sym} 1120 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1160 30 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=vss}
T {sense amplifier on the held levels} -20 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=foot}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=vss}
T {tail on the local ck: hd and hr are already held when it starts} -20 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 460 0 0 {name=MN1 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 430 0 0 {name=l21 lab=xd}
C {lab_pin.sym} 360 460 0 0 {name=l22 lab=hd}
C {lab_pin.sym} 400 490 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 400 460 0 0 {name=l24 lab=vss}
T {input pair, long for matching} 360 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 460 0 0 {name=MN2 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 430 0 0 {name=l25 lab=xr}
C {lab_pin.sym} 740 460 0 0 {name=l26 lab=hr}
C {lab_pin.sym} 780 490 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 780 460 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 460 0 0 {name=MN3 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 430 0 0 {name=l29 lab=setb}
C {lab_pin.sym} 1120 460 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1160 490 0 0 {name=l31 lab=xd}
C {lab_pin.sym} 1160 460 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 460 0 0 {name=MN4 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 430 0 0 {name=l33 lab=rstb}
C {lab_pin.sym} 1500 460 0 0 {name=l34 lab=setb}
C {lab_pin.sym} 1540 490 0 0 {name=l35 lab=xr}
C {lab_pin.sym} 1540 460 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 460 0 0 {name=MP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 430 0 0 {name=l37 lab=vcore}
C {lab_pin.sym} 1880 460 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 1920 490 0 0 {name=l39 lab=setb}
C {lab_pin.sym} 1920 460 0 0 {name=l40 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 460 0 0 {name=MP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 430 0 0 {name=l41 lab=vcore}
C {lab_pin.sym} 2260 460 0 0 {name=l42 lab=setb}
C {lab_pin.sym} 2300 490 0 0 {name=l43 lab=rstb}
C {lab_pin.sym} 2300 460 0 0 {name=l44 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 460 0 0 {name=MP3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 430 0 0 {name=l45 lab=vcore}
C {lab_pin.sym} 2640 460 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2680 490 0 0 {name=l47 lab=setb}
C {lab_pin.sym} 2680 460 0 0 {name=l48 lab=vcore}
T {precharge ends on the clk pin, before the tail starts} 2640 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=vcore}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=rstb}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 720 0 0 {name=MP5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l53 lab=vcore}
C {lab_pin.sym} 360 720 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 400 750 0 0 {name=l55 lab=xd}
C {lab_pin.sym} 400 720 0 0 {name=l56 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 720 0 0 {name=MP6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l57 lab=vcore}
C {lab_pin.sym} 740 720 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 780 750 0 0 {name=l59 lab=xr}
C {lab_pin.sym} 780 720 0 0 {name=l60 lab=vcore}
T {threshold at 0.625 vcore, half of the vdd swing on d} -20 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1180 0 0 {name=R1 w=0.5e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1150 0 0 {name=l61 lab=vcore}
C {lab_pin.sym} 0 1210 0 0 {name=l62 lab=ref}
C {sg13g2_pr/rppd.sym} 380 1180 0 0 {name=R2 w=0.5e-6 l=96.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1150 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 380 1210 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 1180 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1150 0 0 {name=l65 lab=ref}
C {lab_pin.sym} 760 1210 0 0 {name=l66 lab=vss}
T {set-reset latch, holds the decision while clk is low} -20 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l67 lab=vcore}
C {lab_pin.sym} -20 1640 0 0 {name=l68 lab=setb}
C {lab_pin.sym} 20 1670 0 0 {name=l69 lab=qm}
C {lab_pin.sym} 20 1640 0 0 {name=l70 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1640 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1610 0 0 {name=l71 lab=vcore}
C {lab_pin.sym} 360 1640 0 0 {name=l72 lab=qmb}
C {lab_pin.sym} 400 1670 0 0 {name=l73 lab=qm}
C {lab_pin.sym} 400 1640 0 0 {name=l74 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1640 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1610 0 0 {name=l75 lab=qm}
C {lab_pin.sym} 740 1640 0 0 {name=l76 lab=setb}
C {lab_pin.sym} 780 1670 0 0 {name=l77 lab=srn1}
C {lab_pin.sym} 780 1640 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1640 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1610 0 0 {name=l79 lab=srn1}
C {lab_pin.sym} 1120 1640 0 0 {name=l80 lab=qmb}
C {lab_pin.sym} 1160 1670 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1160 1640 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1640 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1610 0 0 {name=l83 lab=vcore}
C {lab_pin.sym} 1500 1640 0 0 {name=l84 lab=rstb}
C {lab_pin.sym} 1540 1670 0 0 {name=l85 lab=qmb}
C {lab_pin.sym} 1540 1640 0 0 {name=l86 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1640 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1610 0 0 {name=l87 lab=vcore}
C {lab_pin.sym} 1880 1640 0 0 {name=l88 lab=qm}
C {lab_pin.sym} 1920 1670 0 0 {name=l89 lab=qmb}
C {lab_pin.sym} 1920 1640 0 0 {name=l90 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1640 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1610 0 0 {name=l91 lab=qmb}
C {lab_pin.sym} 2260 1640 0 0 {name=l92 lab=rstb}
C {lab_pin.sym} 2300 1670 0 0 {name=l93 lab=srn2}
C {lab_pin.sym} 2300 1640 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1640 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1610 0 0 {name=l95 lab=srn2}
C {lab_pin.sym} 2640 1640 0 0 {name=l96 lab=qm}
C {lab_pin.sym} 2680 1670 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2680 1640 0 0 {name=l98 lab=vss}
T {local clocks} -20 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l99 lab=vcore}
C {lab_pin.sym} -20 2100 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 20 2130 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 20 2100 0 0 {name=l102 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2100 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l103 lab=ckb}
C {lab_pin.sym} 360 2100 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 400 2130 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 400 2100 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2100 0 0 {name=MP12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2070 0 0 {name=l107 lab=vcore}
C {lab_pin.sym} 740 2100 0 0 {name=l108 lab=ckb}
C {lab_pin.sym} 780 2130 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 780 2100 0 0 {name=l110 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2100 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 0 {name=l111 lab=ck}
C {lab_pin.sym} 1120 2100 0 0 {name=l112 lab=ckb}
C {lab_pin.sym} 1160 2130 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1160 2100 0 0 {name=l114 lab=vss}
T {retiming flip-flop, q follows on the falling edge of clk} -20 2420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l115 lab=m1}
C {lab_pin.sym} -20 2560 0 0 {name=l116 lab=ck}
C {lab_pin.sym} 20 2590 0 0 {name=l117 lab=qm}
C {lab_pin.sym} 20 2560 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2560 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2530 0 0 {name=l119 lab=m1}
C {lab_pin.sym} 360 2560 0 0 {name=l120 lab=ckb}
C {lab_pin.sym} 400 2590 0 0 {name=l121 lab=qm}
C {lab_pin.sym} 400 2560 0 0 {name=l122 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2560 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2530 0 0 {name=l123 lab=vcore}
C {lab_pin.sym} 740 2560 0 0 {name=l124 lab=m1}
C {lab_pin.sym} 780 2590 0 0 {name=l125 lab=m2}
C {lab_pin.sym} 780 2560 0 0 {name=l126 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2560 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2530 0 0 {name=l127 lab=m2}
C {lab_pin.sym} 1120 2560 0 0 {name=l128 lab=m1}
C {lab_pin.sym} 1160 2590 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1160 2560 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2560 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2530 0 0 {name=l131 lab=vcore}
C {lab_pin.sym} 1500 2560 0 0 {name=l132 lab=m2}
C {lab_pin.sym} 1540 2590 0 0 {name=l133 lab=mf1}
C {lab_pin.sym} 1540 2560 0 0 {name=l134 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2560 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2530 0 0 {name=l135 lab=mf1}
C {lab_pin.sym} 1880 2560 0 0 {name=l136 lab=ck}
C {lab_pin.sym} 1920 2590 0 0 {name=l137 lab=m1}
C {lab_pin.sym} 1920 2560 0 0 {name=l138 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2560 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2530 0 0 {name=l139 lab=m1}
C {lab_pin.sym} 2260 2560 0 0 {name=l140 lab=ckb}
C {lab_pin.sym} 2300 2590 0 0 {name=l141 lab=mf2}
C {lab_pin.sym} 2300 2560 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2560 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2530 0 0 {name=l143 lab=mf2}
C {lab_pin.sym} 2640 2560 0 0 {name=l144 lab=m2}
C {lab_pin.sym} 2680 2590 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2680 2560 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2820 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2790 0 0 {name=l147 lab=s1}
C {lab_pin.sym} -20 2820 0 0 {name=l148 lab=ckb}
C {lab_pin.sym} 20 2850 0 0 {name=l149 lab=m2}
C {lab_pin.sym} 20 2820 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2820 0 0 {name=MP17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2790 0 0 {name=l151 lab=s1}
C {lab_pin.sym} 360 2820 0 0 {name=l152 lab=ck}
C {lab_pin.sym} 400 2850 0 0 {name=l153 lab=m2}
C {lab_pin.sym} 400 2820 0 0 {name=l154 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2820 0 0 {name=MP18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2790 0 0 {name=l155 lab=vcore}
C {lab_pin.sym} 740 2820 0 0 {name=l156 lab=s1}
C {lab_pin.sym} 780 2850 0 0 {name=l157 lab=s2}
C {lab_pin.sym} 780 2820 0 0 {name=l158 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2820 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2790 0 0 {name=l159 lab=s2}
C {lab_pin.sym} 1120 2820 0 0 {name=l160 lab=s1}
C {lab_pin.sym} 1160 2850 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1160 2820 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2820 0 0 {name=MP19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2790 0 0 {name=l163 lab=vcore}
C {lab_pin.sym} 1500 2820 0 0 {name=l164 lab=s2}
C {lab_pin.sym} 1540 2850 0 0 {name=l165 lab=sf1}
C {lab_pin.sym} 1540 2820 0 0 {name=l166 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2820 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2790 0 0 {name=l167 lab=sf1}
C {lab_pin.sym} 1880 2820 0 0 {name=l168 lab=ckb}
C {lab_pin.sym} 1920 2850 0 0 {name=l169 lab=s1}
C {lab_pin.sym} 1920 2820 0 0 {name=l170 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2820 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2790 0 0 {name=l171 lab=s1}
C {lab_pin.sym} 2260 2820 0 0 {name=l172 lab=ck}
C {lab_pin.sym} 2300 2850 0 0 {name=l173 lab=sf2}
C {lab_pin.sym} 2300 2820 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2820 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2790 0 0 {name=l175 lab=sf2}
C {lab_pin.sym} 2640 2820 0 0 {name=l176 lab=s2}
C {lab_pin.sym} 2680 2850 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2680 2820 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=MP21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l179 lab=vcore}
C {lab_pin.sym} -20 3080 0 0 {name=l180 lab=s1}
C {lab_pin.sym} 20 3110 0 0 {name=l181 lab=q}
C {lab_pin.sym} 20 3080 0 0 {name=l182 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3080 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3050 0 0 {name=l183 lab=q}
C {lab_pin.sym} 360 3080 0 0 {name=l184 lab=s1}
C {lab_pin.sym} 400 3110 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 400 3080 0 0 {name=l186 lab=vss}
