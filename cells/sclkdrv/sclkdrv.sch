v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 60 0 0 {name=p1 lab=sclk}
C {opin.sym} -400 120 0 0 {name=p2 lab=clk}
C {iopin.sym} -400 180 0 0 {name=p3 lab=vcore}
C {iopin.sym} -400 240 0 0 {name=p4 lab=vss}
T {six inverters with a taper of 2.3, so the clk pins slew faster than the phase pins can outrun} -20 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcore}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sclk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcore}
T {first stage small for the 200 ohm source} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=c1}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=sclk}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MP2 l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=vcore}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=c2}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MN2 l=0.13u w=1.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 1120 0 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 1160 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MP3 l=0.13u w=10.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l17 lab=vcore}
C {lab_pin.sym} 1500 0 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 1540 30 0 0 {name=l19 lab=c3}
C {lab_pin.sym} 1540 0 0 0 {name=l20 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MN3 l=0.13u w=4.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 1920 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=MP4 l=0.13u w=24.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l25 lab=vcore}
C {lab_pin.sym} 2260 0 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 2300 30 0 0 {name=l27 lab=c4}
C {lab_pin.sym} 2300 0 0 0 {name=l28 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 0 0 0 {name=MN4 l=0.13u w=9.73u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=l29 lab=c4}
C {lab_pin.sym} 2640 0 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 2680 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP5 l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vcore}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=c4}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=c5}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vcore}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=MN5 l=0.13u w=22.4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l37 lab=c5}
C {lab_pin.sym} 360 260 0 0 {name=l38 lab=c4}
C {lab_pin.sym} 400 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 400 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 260 0 0 {name=MP6 l=0.13u w=129u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l41 lab=vcore}
C {lab_pin.sym} 740 260 0 0 {name=l42 lab=c5}
C {lab_pin.sym} 780 290 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 780 260 0 0 {name=l44 lab=vcore}
T {drives the gates of eight track switches} 740 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MN6 l=0.13u w=51.5u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 230 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1120 260 0 0 {name=l46 lab=c5}
C {lab_pin.sym} 1160 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1160 260 0 0 {name=l48 lab=vss}
