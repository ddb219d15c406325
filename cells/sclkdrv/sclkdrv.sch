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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vcore}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=sclk}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vcore}
T {first stage small: 200 ohm source and its own edge} -20 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=c1}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=sclk}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=vcore}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=c2}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=vcore}
T {taper of about 2.5 per stage} 180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 220 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP3 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=vcore}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=c3}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vcore}
T {taper of about 2.3} 380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MP4 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=vcore}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vcore}
T {last stage: fast clk edge into four samplers and the star route} 580 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
