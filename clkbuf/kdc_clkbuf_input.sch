v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gp}
T {coupling, about 80 fF, keeps most of the tank swing at the gate} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l4 lab=gn}
T {coupling, about 80 fF, keeps most of the tank swing at the gate} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 lab=gp}
T {self-bias, corner far below the clock} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 780 30 0 1 {name=l8 lab=gn}
T {self-bias, corner far below the clock} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {input inverter, large enough to gain at 3.75 GHz at the slow corner, about 17 fF per tank side} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=gp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l16 lab=vss}
T {input inverter, large enough to gain at 3.75 GHz at the slow corner, about 17 fF per tank side} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {input inverter, large enough to gain at 3.75 GHz at the slow corner, about 17 fF per tank side} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 240 220 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 280 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 220 0 1 {name=l24 lab=vss}
T {input inverter, large enough to gain at 3.75 GHz at the slow corner, about 17 fF per tank side} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 500 220 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 540 250 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 540 220 0 1 {name=l28 lab=vdd}
T {weak cross-coupling keeps the outputs complementary} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 760 220 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 800 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 800 220 0 1 {name=l32 lab=vss}
T {weak cross-coupling keeps the outputs complementary} 810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l36 lab=vdd}
T {weak cross-coupling keeps the outputs complementary} 1070 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l40 lab=vss}
T {weak cross-coupling keeps the outputs complementary} 1330 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
