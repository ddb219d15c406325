v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ndiv0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=ndiv1}
C {opin.sym} -400 -40 0 0 {name=p5 lab=fb}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vcore}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {input inverters on vdd: at ss and -40 C a vcore inverter at its trip point carries about 4 uA, on vdd about 29 uA} -420 140 0 0 0.25 0.25 {}
T {clock drivers and counter stay on vcore, their gates take the vdd swing} -420 165 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gate_p}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 1 {name=l3 lab=amp_p}
C {lab_pin.sym} 140 30 0 1 {name=l4 lab=gate_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=amp_p}
C {lab_pin.sym} 280 -60 0 0 {name=l7 lab=gate_p}
C {lab_pin.sym} 320 -60 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=amp_p}
C {lab_pin.sym} 320 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} 320 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=square_p}
C {lab_pin.sym} 480 -60 0 0 {name=l15 lab=amp_p}
C {lab_pin.sym} 520 -60 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=square_p}
C {lab_pin.sym} 520 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l19 lab=amp_p}
C {lab_pin.sym} 520 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -30 0 1 {name=l22 lab=square_n}
C {lab_pin.sym} 680 -60 0 0 {name=l23 lab=square_p}
C {lab_pin.sym} 720 -60 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l25 lab=square_n}
C {lab_pin.sym} 720 90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 680 60 0 0 {name=l27 lab=square_p}
C {lab_pin.sym} 720 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l29 lab=vcore}
C {lab_pin.sym} 920 -30 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} 880 -60 0 0 {name=l31 lab=square_p}
C {lab_pin.sym} 920 -60 0 1 {name=l32 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=clkb}
C {lab_pin.sym} 920 90 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l35 lab=square_p}
C {lab_pin.sym} 920 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 0 450 0 1 {name=l38 lab=gate_n}
C {sg13g2_pr/rppd.sym} 140 420 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 390 0 1 {name=l39 lab=amp_n}
C {lab_pin.sym} 140 450 0 1 {name=l40 lab=gate_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 390 0 1 {name=l42 lab=amp_n}
C {lab_pin.sym} 280 360 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 320 360 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l45 lab=amp_n}
C {lab_pin.sym} 320 510 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} 320 480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 360 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 390 0 1 {name=l50 lab=square_n}
C {lab_pin.sym} 480 360 0 0 {name=l51 lab=amp_n}
C {lab_pin.sym} 520 360 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l53 lab=square_n}
C {lab_pin.sym} 520 510 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 480 480 0 0 {name=l55 lab=amp_n}
C {lab_pin.sym} 520 480 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 720 390 0 1 {name=l58 lab=square_p}
C {lab_pin.sym} 680 360 0 0 {name=l59 lab=square_n}
C {lab_pin.sym} 720 360 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l61 lab=square_p}
C {lab_pin.sym} 720 510 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 680 480 0 0 {name=l63 lab=square_n}
C {lab_pin.sym} 720 480 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 360 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l65 lab=vcore}
C {lab_pin.sym} 920 390 0 1 {name=l66 lab=clk}
C {lab_pin.sym} 880 360 0 0 {name=l67 lab=square_n}
C {lab_pin.sym} 920 360 0 1 {name=l68 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l69 lab=clk}
C {lab_pin.sym} 920 510 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 880 480 0 0 {name=l71 lab=square_n}
C {lab_pin.sym} 920 480 0 1 {name=l72 lab=vss}
T {C1 C2 150 fF: over 15x the gate load, so the 300 mV swing arrives nearly whole} -60 -200 0 0 0.25 0.25 {}
T {R1 R2 52k: bias each first inverter at its own trip point, input corner far below 0.46 GHz} 100 -170 0 0 0.25 0.25 {}
T {first inverters 1u/2u: 0.5u/1u left the clock short of ground at 2 GHz} 260 -140 0 0 0.25 0.25 {}
T {second inverters 1u/2u: square up the first stage swing} 460 -110 0 0 0.25 0.25 {}
T {cross-coupled 0.2u/0.3u: 5x weaker than the second inverters, only keeps the halves complementary} 660 -200 0 0 0.25 0.25 {}
T {clock drivers 1u/2u: each phase drives eight flip-flop clock gates} 860 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -180 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 1 {name=l73 lab=vcore}
C {lab_pin.sym} 1580 -150 0 1 {name=l74 lab=master1_up}
C {lab_pin.sym} 1540 -180 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 1580 -180 0 1 {name=l76 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l77 lab=master1_up}
C {lab_pin.sym} 1420 -30 0 1 {name=l78 lab=master1}
C {lab_pin.sym} 1380 -60 0 0 {name=l79 lab=feed_a}
C {lab_pin.sym} 1420 -60 0 1 {name=l80 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -60 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -90 0 1 {name=l81 lab=master1_up}
C {lab_pin.sym} 1580 -30 0 1 {name=l82 lab=master1}
C {lab_pin.sym} 1540 -60 0 0 {name=l83 lab=feed_b}
C {lab_pin.sym} 1580 -60 0 1 {name=l84 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l85 lab=master1}
C {lab_pin.sym} 1580 90 0 1 {name=l86 lab=master1_down}
C {lab_pin.sym} 1540 60 0 0 {name=l87 lab=clkb}
C {lab_pin.sym} 1580 60 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l89 lab=master1_down}
C {lab_pin.sym} 1580 210 0 1 {name=l90 lab=master1_down2}
C {lab_pin.sym} 1540 180 0 0 {name=l91 lab=feed_a}
C {lab_pin.sym} 1580 180 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l93 lab=master1_down2}
C {lab_pin.sym} 1580 330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1540 300 0 0 {name=l95 lab=feed_b}
C {lab_pin.sym} 1580 300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -180 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -210 0 1 {name=l97 lab=vcore}
C {lab_pin.sym} 1780 -150 0 1 {name=l98 lab=slave1_up}
C {lab_pin.sym} 1740 -180 0 0 {name=l99 lab=master1}
C {lab_pin.sym} 1780 -180 0 1 {name=l100 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -60 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -90 0 1 {name=l101 lab=slave1_up}
C {lab_pin.sym} 1780 -30 0 1 {name=l102 lab=slave1}
C {lab_pin.sym} 1740 -60 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 1780 -60 0 1 {name=l104 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l105 lab=slave1}
C {lab_pin.sym} 1780 90 0 1 {name=l106 lab=slave1_down}
C {lab_pin.sym} 1740 60 0 0 {name=l107 lab=clk}
C {lab_pin.sym} 1780 60 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 180 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l109 lab=slave1_down}
C {lab_pin.sym} 1780 210 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1740 180 0 0 {name=l111 lab=master1}
C {lab_pin.sym} 1780 180 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -60 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -90 0 1 {name=l113 lab=vcore}
C {lab_pin.sym} 1980 -30 0 1 {name=l114 lab=q1n}
C {lab_pin.sym} 1940 -60 0 0 {name=l115 lab=slave1}
C {lab_pin.sym} 1980 -60 0 1 {name=l116 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 60 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 30 0 1 {name=l117 lab=q1n}
C {lab_pin.sym} 1980 90 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1940 60 0 0 {name=l119 lab=slave1}
C {lab_pin.sym} 1980 60 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -180 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -210 0 1 {name=l121 lab=vcore}
C {lab_pin.sym} 2280 -150 0 1 {name=l122 lab=master2_up}
C {lab_pin.sym} 2240 -180 0 0 {name=l123 lab=q1n}
C {lab_pin.sym} 2280 -180 0 1 {name=l124 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -60 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -90 0 1 {name=l125 lab=master2_up}
C {lab_pin.sym} 2280 -30 0 1 {name=l126 lab=master2}
C {lab_pin.sym} 2240 -60 0 0 {name=l127 lab=clk}
C {lab_pin.sym} 2280 -60 0 1 {name=l128 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 60 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 30 0 1 {name=l129 lab=master2}
C {lab_pin.sym} 2280 90 0 1 {name=l130 lab=master2_down}
C {lab_pin.sym} 2240 60 0 0 {name=l131 lab=clkb}
C {lab_pin.sym} 2280 60 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 180 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 150 0 1 {name=l133 lab=master2_down}
C {lab_pin.sym} 2280 210 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2240 180 0 0 {name=l135 lab=q1n}
C {lab_pin.sym} 2280 180 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -180 0 0 {name=M33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -210 0 1 {name=l137 lab=vcore}
C {lab_pin.sym} 2480 -150 0 1 {name=l138 lab=slave2_up}
C {lab_pin.sym} 2440 -180 0 0 {name=l139 lab=master2}
C {lab_pin.sym} 2480 -180 0 1 {name=l140 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -60 0 0 {name=M34 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -90 0 1 {name=l141 lab=slave2_up}
C {lab_pin.sym} 2480 -30 0 1 {name=l142 lab=slave2}
C {lab_pin.sym} 2440 -60 0 0 {name=l143 lab=clkb}
C {lab_pin.sym} 2480 -60 0 1 {name=l144 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 60 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 30 0 1 {name=l145 lab=slave2}
C {lab_pin.sym} 2480 90 0 1 {name=l146 lab=slave2_down}
C {lab_pin.sym} 2440 60 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 2480 60 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 180 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 150 0 1 {name=l149 lab=slave2_down}
C {lab_pin.sym} 2480 210 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2440 180 0 0 {name=l151 lab=master2}
C {lab_pin.sym} 2480 180 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -60 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -90 0 1 {name=l153 lab=vcore}
C {lab_pin.sym} 2680 -30 0 1 {name=l154 lab=q2}
C {lab_pin.sym} 2640 -60 0 0 {name=l155 lab=slave2}
C {lab_pin.sym} 2680 -60 0 1 {name=l156 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 60 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 30 0 1 {name=l157 lab=q2}
C {lab_pin.sym} 2680 90 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2640 60 0 0 {name=l159 lab=slave2}
C {lab_pin.sym} 2680 60 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=M39 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -210 0 1 {name=l161 lab=vcore}
C {lab_pin.sym} 2820 -150 0 1 {name=l162 lab=master3_up}
C {lab_pin.sym} 2780 -180 0 0 {name=l163 lab=q2}
C {lab_pin.sym} 2820 -180 0 1 {name=l164 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -60 0 0 {name=M40 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -90 0 1 {name=l165 lab=master3_up}
C {lab_pin.sym} 2820 -30 0 1 {name=l166 lab=master3}
C {lab_pin.sym} 2780 -60 0 0 {name=l167 lab=clk}
C {lab_pin.sym} 2820 -60 0 1 {name=l168 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l169 lab=master3}
C {lab_pin.sym} 2820 90 0 1 {name=l170 lab=master3_down}
C {lab_pin.sym} 2780 60 0 0 {name=l171 lab=clkb}
C {lab_pin.sym} 2820 60 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 180 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 150 0 1 {name=l173 lab=master3_down}
C {lab_pin.sym} 2820 210 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2780 180 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 2820 180 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -180 0 0 {name=M43 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -210 0 1 {name=l177 lab=vcore}
C {lab_pin.sym} 3020 -150 0 1 {name=l178 lab=slave3_up}
C {lab_pin.sym} 2980 -180 0 0 {name=l179 lab=master3}
C {lab_pin.sym} 3020 -180 0 1 {name=l180 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -60 0 0 {name=M44 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -90 0 1 {name=l181 lab=slave3_up}
C {lab_pin.sym} 3020 -30 0 1 {name=l182 lab=slave3}
C {lab_pin.sym} 2980 -60 0 0 {name=l183 lab=clkb}
C {lab_pin.sym} 3020 -60 0 1 {name=l184 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l185 lab=slave3}
C {lab_pin.sym} 3020 90 0 1 {name=l186 lab=slave3_down}
C {lab_pin.sym} 2980 60 0 0 {name=l187 lab=clk}
C {lab_pin.sym} 3020 60 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 180 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 150 0 1 {name=l189 lab=slave3_down}
C {lab_pin.sym} 3020 210 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2980 180 0 0 {name=l191 lab=master3}
C {lab_pin.sym} 3020 180 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -60 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -90 0 1 {name=l193 lab=vcore}
C {lab_pin.sym} 3220 -30 0 1 {name=l194 lab=q3n}
C {lab_pin.sym} 3180 -60 0 0 {name=l195 lab=slave3}
C {lab_pin.sym} 3220 -60 0 1 {name=l196 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 60 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l197 lab=q3n}
C {lab_pin.sym} 3220 90 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 3180 60 0 0 {name=l199 lab=slave3}
C {lab_pin.sym} 3220 60 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -180 0 0 {name=M49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -210 0 1 {name=l201 lab=vcore}
C {lab_pin.sym} 3360 -150 0 1 {name=l202 lab=master4_up}
C {lab_pin.sym} 3320 -180 0 0 {name=l203 lab=q3n}
C {lab_pin.sym} 3360 -180 0 1 {name=l204 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -60 0 0 {name=M50 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -90 0 1 {name=l205 lab=master4_up}
C {lab_pin.sym} 3360 -30 0 1 {name=l206 lab=master4}
C {lab_pin.sym} 3320 -60 0 0 {name=l207 lab=clk}
C {lab_pin.sym} 3360 -60 0 1 {name=l208 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 60 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 30 0 1 {name=l209 lab=master4}
C {lab_pin.sym} 3360 90 0 1 {name=l210 lab=master4_down}
C {lab_pin.sym} 3320 60 0 0 {name=l211 lab=clkb}
C {lab_pin.sym} 3360 60 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 180 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 150 0 1 {name=l213 lab=master4_down}
C {lab_pin.sym} 3360 210 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 3320 180 0 0 {name=l215 lab=q3n}
C {lab_pin.sym} 3360 180 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -180 0 0 {name=M53 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 -210 0 1 {name=l217 lab=vcore}
C {lab_pin.sym} 3560 -150 0 1 {name=l218 lab=slave4_up}
C {lab_pin.sym} 3520 -180 0 0 {name=l219 lab=master4}
C {lab_pin.sym} 3560 -180 0 1 {name=l220 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -60 0 0 {name=M54 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 -90 0 1 {name=l221 lab=slave4_up}
C {lab_pin.sym} 3560 -30 0 1 {name=l222 lab=slave4}
C {lab_pin.sym} 3520 -60 0 0 {name=l223 lab=clkb}
C {lab_pin.sym} 3560 -60 0 1 {name=l224 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 60 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3560 30 0 1 {name=l225 lab=slave4}
C {lab_pin.sym} 3560 90 0 1 {name=l226 lab=slave4_down}
C {lab_pin.sym} 3520 60 0 0 {name=l227 lab=clk}
C {lab_pin.sym} 3560 60 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 180 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3560 150 0 1 {name=l229 lab=slave4_down}
C {lab_pin.sym} 3560 210 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 3520 180 0 0 {name=l231 lab=master4}
C {lab_pin.sym} 3560 180 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -60 0 0 {name=M57 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 -90 0 1 {name=l233 lab=vcore}
C {lab_pin.sym} 3760 -30 0 1 {name=l234 lab=q4}
C {lab_pin.sym} 3720 -60 0 0 {name=l235 lab=slave4}
C {lab_pin.sym} 3760 -60 0 1 {name=l236 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 60 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 30 0 1 {name=l237 lab=q4}
C {lab_pin.sym} 3760 90 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 3720 60 0 0 {name=l239 lab=slave4}
C {lab_pin.sym} 3760 60 0 1 {name=l240 lab=vss}
T {C2MOS flip-flops 0.5u/0.8u on clk and clkb: the counter still divides at 3.5 GHz at tt} 1400 -320 0 0 0.25 0.25 {}
T {flip-flop 1 merges a NAND into its master, so it loads feed_a AND feed_b} 1400 -290 0 0 0.25 0.25 {}
T {nodes master and slave are dynamic: the slowest input, 0.46 GHz, holds them for 1.1 ns} 1400 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=M59 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l241 lab=vcore}
C {lab_pin.sym} 2820 530 0 1 {name=l242 lab=q3}
C {lab_pin.sym} 2780 500 0 0 {name=l243 lab=q3n}
C {lab_pin.sym} 2820 500 0 1 {name=l244 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 620 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 590 0 1 {name=l245 lab=q3}
C {lab_pin.sym} 2820 650 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2780 620 0 0 {name=l247 lab=q3n}
C {lab_pin.sym} 2820 620 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 500 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 470 0 1 {name=l249 lab=vcore}
C {lab_pin.sym} 3360 530 0 1 {name=l250 lab=fb}
C {lab_pin.sym} 3320 500 0 0 {name=l251 lab=q4}
C {lab_pin.sym} 3360 500 0 1 {name=l252 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 620 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 590 0 1 {name=l253 lab=fb}
C {lab_pin.sym} 3360 650 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 3320 620 0 0 {name=l255 lab=q4}
C {lab_pin.sym} 3360 620 0 1 {name=l256 lab=vss}
T {fb driver 1u/2u for the 10 fF detector input, kept off the q4 feedback node} 3300 700 0 0 0.25 0.25 {}
T {q3 inverter 0.5u/0.8u: flip-flop 3 gives q3n, the feedback needs q3} 2700 760 0 0 0.25 0.25 {}
T {kit nor2_1 and o21ai_1: one gate in the feedback path, the period at 3.5 GHz still covers it} 1400 460 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 560 0 0 {name=x1 VDD=vcore VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 540 0 0 {name=l257 lab=ndiv1}
C {lab_pin.sym} 1440 580 0 0 {name=l258 lab=ndiv0}
C {lab_pin.sym} 1560 560 0 1 {name=l259 lab=div6}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1800 560 0 0 {name=x2 VDD=vcore VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1720 520 0 0 {name=l260 lab=q2}
C {lab_pin.sym} 1720 560 0 0 {name=l261 lab=ndiv1}
C {lab_pin.sym} 1720 600 0 0 {name=l262 lab=q4}
C {lab_pin.sym} 1880 560 0 1 {name=l263 lab=feed_a}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2200 560 0 0 {name=x3 VDD=vcore VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2120 520 0 0 {name=l264 lab=q1n}
C {lab_pin.sym} 2120 560 0 0 {name=l265 lab=div6}
C {lab_pin.sym} 2120 600 0 0 {name=l266 lab=q3}
C {lab_pin.sym} 2280 560 0 1 {name=l267 lab=feed_b}
T {next Q1 = feed_a AND feed_b: a four-stage Johnson ring whose feedback picks 6, 7 or 8 and} 1400 680 0 0 0.25 0.25 {}
T {sends every other state into the main cycle, so no reset is needed. ndiv 11 divides by 8.} 1400 705 0 0 0.25 0.25 {}
