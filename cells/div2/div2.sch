v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=clkp}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=clkn}
C {opin.sym} -300 -280 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=clkp}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=clkn}
T {C1 C2 about 96 fF against some 30 fF at the gate, so 3/4 of the ring swing reaches it} -60 60 0 0 0.25 0.25 {}
T {bottom plate on the clock side, so its substrate load falls on the ring and not the gates} -60 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 160 -160 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -190 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} 160 -130 0 0 {name=l8 sig_type=std_logic lab=gn}
T {R1 R2 about 10 kOhm, high-pass corner near 120 MHz} -60 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 360 -320 0 0 {name=R3 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -350 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -290 0 0 {name=l10 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -190 0 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 -160 0 0 {name=l12 sig_type=std_logic lab=bias}
C {lab_pin.sym} 360 -130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -160 0 0 {name=l14 sig_type=std_logic lab=vss}
T {R3 about 18.5 kOhm, 47 uA reference at tt} 420 -330 0 0 0.25 0.25 {}
T {M5 diode, mirrors 1:2 into track and 1:6 into hold devices} 420 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l15 sig_type=std_logic lab=etm}
C {lab_pin.sym} 580 160 0 0 {name=l16 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 190 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 160 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 130 0 0 {name=l19 sig_type=std_logic lab=elm}
C {lab_pin.sym} 740 160 0 0 {name=l20 sig_type=std_logic lab=gn}
C {lab_pin.sym} 780 190 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 160 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 130 0 0 {name=l23 sig_type=std_logic lab=ets}
C {lab_pin.sym} 900 160 0 0 {name=l24 sig_type=std_logic lab=gn}
C {lab_pin.sym} 940 190 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 160 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=M4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 0 {name=l27 sig_type=std_logic lab=els}
C {lab_pin.sym} 1060 160 0 0 {name=l28 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 190 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 160 0 0 {name=l30 sig_type=std_logic lab=vss}
T {no tail, sources on vss, so Vds keeps about 0.35 V above Vdsat under the npn emitters} 600 230 0 0 0.25 0.25 {}
T {hold devices M2 M4 three times the track devices M1 M3, so each latch holds through slow clock crossings} 600 250 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -130 0 0 {name=l31 sig_type=std_logic lab=mn}
C {lab_pin.sym} 580 -100 0 0 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 -70 0 0 {name=l33 sig_type=std_logic lab=etm}
C {lab_pin.sym} 620 -100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 760 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -130 0 0 {name=l35 sig_type=std_logic lab=mp}
C {lab_pin.sym} 740 -100 0 0 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 -70 0 0 {name=l37 sig_type=std_logic lab=etm}
C {lab_pin.sym} 780 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -130 0 0 {name=l39 sig_type=std_logic lab=mn}
C {lab_pin.sym} 900 -100 0 0 {name=l40 sig_type=std_logic lab=mp}
C {lab_pin.sym} 940 -70 0 0 {name=l41 sig_type=std_logic lab=elm}
C {lab_pin.sym} 940 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l43 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1060 -100 0 0 {name=l44 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1100 -70 0 0 {name=l45 sig_type=std_logic lab=elm}
C {lab_pin.sym} 1100 -100 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R4 w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -270 0 0 {name=l48 sig_type=std_logic lab=mp}
C {sg13g2_pr/rppd.sym} 860 -300 0 0 {name=R5 w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -270 0 0 {name=l50 sig_type=std_logic lab=mn}
C {sg13g2_pr/npn13G2.sym} 1300 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -130 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -100 0 0 {name=l52 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1320 -70 0 0 {name=l53 sig_type=std_logic lab=ets}
C {lab_pin.sym} 1320 -100 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1460 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 -130 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1440 -100 0 0 {name=l56 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1480 -70 0 0 {name=l57 sig_type=std_logic lab=ets}
C {lab_pin.sym} 1480 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1620 -100 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 -130 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 -100 0 0 {name=l60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1640 -70 0 0 {name=l61 sig_type=std_logic lab=els}
C {lab_pin.sym} 1640 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1780 -100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1760 -100 0 0 {name=l64 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1800 -70 0 0 {name=l65 sig_type=std_logic lab=els}
C {lab_pin.sym} 1800 -100 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=R6 w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -270 0 0 {name=l68 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 1560 -300 0 0 {name=R7 w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -330 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -270 0 0 {name=l70 sig_type=std_logic lab=outn}
T {master Q1-Q4 and slave Q5-Q8, slave output fed back inverted} 600 -400 0 0 0.25 0.25 {}
T {Nx=1 npn13G2, 0.1 to 1 mA is well below its peak-fT current} 600 -380 0 0 0.25 0.25 {}
T {R4-R7 about 510 Ohm, 0.3 V swing at the 0.5 mA latch current} 1000 -330 0 0 0.25 0.25 {}
