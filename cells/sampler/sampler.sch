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
T {sense amplifier, takes d only during a short window after the clk edge} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MT l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l1 lab=foot}
C {lab_pin.sym} 280 900 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 320 930 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l4 lab=vss}
T {clocked tail: wide for a fast start, its Vth mismatch over the clk slew adds to the aperture} 280 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l5 lab=yd}
C {lab_pin.sym} 180 700 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 730 0 0 {name=l7 lab=foot}
C {lab_pin.sym} 220 700 0 0 {name=l8 lab=vss}
T {input pair: minimum length for speed, 2 um for current into the small output nodes} 180 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l9 lab=yr}
C {lab_pin.sym} 480 700 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 520 730 0 0 {name=l11 lab=foot}
C {lab_pin.sym} 520 700 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MS1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l13 lab=xd}
C {lab_pin.sym} 180 500 0 0 {name=l14 lab=ckdb}
C {lab_pin.sym} 220 530 0 0 {name=l15 lab=yd}
C {lab_pin.sym} 220 500 0 0 {name=l16 lab=vss}
T {input window: on at the clk edge, off about 60 ps later, so that no later d edge reaches the amplifier} 180 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l17 lab=xr}
C {lab_pin.sym} 480 500 0 0 {name=l18 lab=ckdb}
C {lab_pin.sym} 520 530 0 0 {name=l19 lab=yr}
C {lab_pin.sym} 520 500 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=xd}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=cke}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
T {hold path: after the window the cross-coupled pair regenerates from the tail without the input pair} -20 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l25 lab=xr}
C {lab_pin.sym} 680 500 0 0 {name=l26 lab=cke}
C {lab_pin.sym} 720 530 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 720 500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=setb}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=xd}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
T {cross-coupled pairs: small, for a short regeneration time constant} 180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l33 lab=rstb}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=setb}
C {lab_pin.sym} 520 330 0 0 {name=l35 lab=xr}
C {lab_pin.sym} 520 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l37 lab=vcore}
C {lab_pin.sym} 180 100 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 220 130 0 0 {name=l39 lab=setb}
C {lab_pin.sym} 220 100 0 0 {name=l40 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l41 lab=vcore}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=setb}
C {lab_pin.sym} 520 130 0 0 {name=l43 lab=rstb}
C {lab_pin.sym} 520 100 0 0 {name=l44 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l45 lab=vcore}
C {lab_pin.sym} -20 100 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l47 lab=setb}
C {lab_pin.sym} 20 100 0 0 {name=l48 lab=vcore}
T {precharge: full reset within the low half of clk} -20 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MP4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l49 lab=vcore}
C {lab_pin.sym} 680 100 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 720 130 0 0 {name=l51 lab=rstb}
C {lab_pin.sym} 720 100 0 0 {name=l52 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l53 lab=vcore}
C {lab_pin.sym} -20 300 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l55 lab=xd}
C {lab_pin.sym} 20 300 0 0 {name=l56 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MP6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l57 lab=vcore}
C {lab_pin.sym} 680 300 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 720 330 0 0 {name=l59 lab=xr}
C {lab_pin.sym} 720 300 0 0 {name=l60 lab=vcore}
T {threshold at 0.625 vcore, near vdd/2 of the phase swing} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R1 w=0.5e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l61 lab=vcore}
C {lab_pin.sym} 1000 130 0 0 {name=l62 lab=ref}
T {30 k, 15 uA with R2} 1030 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R2 w=0.5e-6 l=96.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 1000 330 0 0 {name=l64 lab=vss}
T {50 k} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l65 lab=ref}
C {lab_pin.sym} 1200 230 0 0 {name=l66 lab=vss}
T {150 fF holds ref against kickback of MN2} 1230 190 0 0 0.2 0.2 {}
T {set-reset latch, holds the decision while clk is low} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l67 lab=vcore}
C {lab_pin.sym} 1480 100 0 0 {name=l68 lab=setb}
C {lab_pin.sym} 1520 130 0 0 {name=l69 lab=qm}
C {lab_pin.sym} 1520 100 0 0 {name=l70 lab=vcore}
T {both sides equal, so the sense amplifier sees equal loads} 1480 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l71 lab=vcore}
C {lab_pin.sym} 1680 100 0 0 {name=l72 lab=qmb}
C {lab_pin.sym} 1720 130 0 0 {name=l73 lab=qm}
C {lab_pin.sym} 1720 100 0 0 {name=l74 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l75 lab=qm}
C {lab_pin.sym} 1580 300 0 0 {name=l76 lab=setb}
C {lab_pin.sym} 1620 330 0 0 {name=l77 lab=srn1}
C {lab_pin.sym} 1620 300 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l79 lab=srn1}
C {lab_pin.sym} 1580 500 0 0 {name=l80 lab=qmb}
C {lab_pin.sym} 1620 530 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l83 lab=vcore}
C {lab_pin.sym} 1880 100 0 0 {name=l84 lab=rstb}
C {lab_pin.sym} 1920 130 0 0 {name=l85 lab=qmb}
C {lab_pin.sym} 1920 100 0 0 {name=l86 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l87 lab=vcore}
C {lab_pin.sym} 2080 100 0 0 {name=l88 lab=qm}
C {lab_pin.sym} 2120 130 0 0 {name=l89 lab=qmb}
C {lab_pin.sym} 2120 100 0 0 {name=l90 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l91 lab=qmb}
C {lab_pin.sym} 1980 300 0 0 {name=l92 lab=rstb}
C {lab_pin.sym} 2020 330 0 0 {name=l93 lab=srn2}
C {lab_pin.sym} 2020 300 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l95 lab=srn2}
C {lab_pin.sym} 1980 500 0 0 {name=l96 lab=qm}
C {lab_pin.sym} 2020 530 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l98 lab=vss}
T {retiming flip-flop, q follows on the falling edge of clk} 2400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l99 lab=vcore}
C {lab_pin.sym} 2380 100 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 2420 130 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 2420 100 0 0 {name=l102 lab=vcore}
T {local clocks: minimum, so clk sees one small gate} 2380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l103 lab=ckb}
C {lab_pin.sym} 2380 300 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 2420 330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l107 lab=vcore}
C {lab_pin.sym} 2580 100 0 0 {name=l108 lab=ckb}
C {lab_pin.sym} 2620 130 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 2620 100 0 0 {name=l110 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l111 lab=ck}
C {lab_pin.sym} 2580 300 0 0 {name=l112 lab=ckb}
C {lab_pin.sym} 2620 330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2620 300 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MP26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l115 lab=vcore}
C {lab_pin.sym} 2380 600 0 0 {name=l116 lab=clk}
C {lab_pin.sym} 2420 630 0 0 {name=l117 lab=ckw1}
C {lab_pin.sym} 2420 600 0 0 {name=l118 lab=vcore}
T {window delay: four inverters from clk, each skewed toward the edge that closes the window} 2380 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l119 lab=ckw1}
C {lab_pin.sym} 2380 800 0 0 {name=l120 lab=clk}
C {lab_pin.sym} 2420 830 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MP27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l123 lab=vcore}
C {lab_pin.sym} 2580 600 0 0 {name=l124 lab=ckw1}
C {lab_pin.sym} 2620 630 0 0 {name=l125 lab=ckw2}
C {lab_pin.sym} 2620 600 0 0 {name=l126 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l127 lab=ckw2}
C {lab_pin.sym} 2580 800 0 0 {name=l128 lab=ckw1}
C {lab_pin.sym} 2620 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2620 800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l131 lab=vcore}
C {lab_pin.sym} 2780 600 0 0 {name=l132 lab=ckw2}
C {lab_pin.sym} 2820 630 0 0 {name=l133 lab=ckdb}
C {lab_pin.sym} 2820 600 0 0 {name=l134 lab=vcore}
T {drives the gates of MS1 and MS2} 2780 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MN23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l135 lab=ckdb}
C {lab_pin.sym} 2780 800 0 0 {name=l136 lab=ckw2}
C {lab_pin.sym} 2820 830 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MP22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l139 lab=vcore}
C {lab_pin.sym} 2980 600 0 0 {name=l140 lab=ckdb}
C {lab_pin.sym} 3020 630 0 0 {name=l141 lab=cke}
C {lab_pin.sym} 3020 600 0 0 {name=l142 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l143 lab=cke}
C {lab_pin.sym} 2980 800 0 0 {name=l144 lab=ckdb}
C {lab_pin.sym} 3020 830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 3020 800 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l147 lab=m1}
C {lab_pin.sym} 2780 300 0 0 {name=l148 lab=ck}
C {lab_pin.sym} 2820 330 0 0 {name=l149 lab=qm}
C {lab_pin.sym} 2820 300 0 0 {name=l150 lab=vss}
T {master and slave: minimum logic} 2780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l151 lab=m1}
C {lab_pin.sym} 2780 100 0 0 {name=l152 lab=ckb}
C {lab_pin.sym} 2820 130 0 0 {name=l153 lab=qm}
C {lab_pin.sym} 2820 100 0 0 {name=l154 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l155 lab=vcore}
C {lab_pin.sym} 2980 100 0 0 {name=l156 lab=m1}
C {lab_pin.sym} 3020 130 0 0 {name=l157 lab=m2}
C {lab_pin.sym} 3020 100 0 0 {name=l158 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l159 lab=m2}
C {lab_pin.sym} 2980 300 0 0 {name=l160 lab=m1}
C {lab_pin.sym} 3020 330 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 100 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 0 {name=l163 lab=vcore}
C {lab_pin.sym} 3180 100 0 0 {name=l164 lab=m2}
C {lab_pin.sym} 3220 130 0 0 {name=l165 lab=mf1}
C {lab_pin.sym} 3220 100 0 0 {name=l166 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l167 lab=mf1}
C {lab_pin.sym} 3180 300 0 0 {name=l168 lab=ck}
C {lab_pin.sym} 3220 330 0 0 {name=l169 lab=m1}
C {lab_pin.sym} 3220 300 0 0 {name=l170 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l171 lab=m1}
C {lab_pin.sym} 3180 500 0 0 {name=l172 lab=ckb}
C {lab_pin.sym} 3220 530 0 0 {name=l173 lab=mf2}
C {lab_pin.sym} 3220 500 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 700 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 670 0 0 {name=l175 lab=mf2}
C {lab_pin.sym} 3180 700 0 0 {name=l176 lab=m2}
C {lab_pin.sym} 3220 730 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3220 700 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l179 lab=s1}
C {lab_pin.sym} 3380 300 0 0 {name=l180 lab=ckb}
C {lab_pin.sym} 3420 330 0 0 {name=l181 lab=m2}
C {lab_pin.sym} 3420 300 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=MP17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 0 {name=l183 lab=s1}
C {lab_pin.sym} 3380 100 0 0 {name=l184 lab=ck}
C {lab_pin.sym} 3420 130 0 0 {name=l185 lab=m2}
C {lab_pin.sym} 3420 100 0 0 {name=l186 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=MP18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 0 {name=l187 lab=vcore}
C {lab_pin.sym} 3580 100 0 0 {name=l188 lab=s1}
C {lab_pin.sym} 3620 130 0 0 {name=l189 lab=s2}
C {lab_pin.sym} 3620 100 0 0 {name=l190 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l191 lab=s2}
C {lab_pin.sym} 3580 300 0 0 {name=l192 lab=s1}
C {lab_pin.sym} 3620 330 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3620 300 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 100 0 0 {name=MP19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 70 0 0 {name=l195 lab=vcore}
C {lab_pin.sym} 3780 100 0 0 {name=l196 lab=s2}
C {lab_pin.sym} 3820 130 0 0 {name=l197 lab=sf1}
C {lab_pin.sym} 3820 100 0 0 {name=l198 lab=vcore}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 300 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 0 {name=l199 lab=sf1}
C {lab_pin.sym} 3780 300 0 0 {name=l200 lab=ckb}
C {lab_pin.sym} 3820 330 0 0 {name=l201 lab=s1}
C {lab_pin.sym} 3820 300 0 0 {name=l202 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 500 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 470 0 0 {name=l203 lab=s1}
C {lab_pin.sym} 3780 500 0 0 {name=l204 lab=ck}
C {lab_pin.sym} 3820 530 0 0 {name=l205 lab=sf2}
C {lab_pin.sym} 3820 500 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 700 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 670 0 0 {name=l207 lab=sf2}
C {lab_pin.sym} 3780 700 0 0 {name=l208 lab=s2}
C {lab_pin.sym} 3820 730 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 3820 700 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 100 0 0 {name=MP21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 70 0 0 {name=l211 lab=vcore}
C {lab_pin.sym} 3980 100 0 0 {name=l212 lab=s1}
C {lab_pin.sym} 4020 130 0 0 {name=l213 lab=q}
C {lab_pin.sym} 4020 100 0 0 {name=l214 lab=vcore}
T {output: drives a standard-cell input and its route} 3980 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l215 lab=q}
C {lab_pin.sym} 3980 300 0 0 {name=l216 lab=s1}
C {lab_pin.sym} 4020 330 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 4020 300 0 0 {name=l218 lab=vss}
