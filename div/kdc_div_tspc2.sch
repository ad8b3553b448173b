v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=m1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {release pull-up, 2-high stack, done early in the clock-low half} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=m1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=rn}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {release pull-up, 2-high stack, done early in the clock-low half} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=rn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {reset pull-down, overrides the keeper} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=rn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=rnb}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {keeper sense inverter, minimum} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=rnb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=rn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {keeper sense inverter, minimum} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=rnb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=rn}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {weak keeper holds rn high while clk is high} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=d}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=p1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {data pull-up, 2-high stack, charges a in half a cycle} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 1 {name=l29 lab=p1}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 280 250 0 1 {name=l31 lab=a}
C {devices/lab_pin.sym} 280 220 0 1 {name=l32 lab=vdd}
T {clocked pull-up, 2-high stack} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 1 {name=l33 lab=a}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=d}
C {devices/lab_pin.sym} 540 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 220 0 1 {name=l36 lab=vss}
T {data pull-down, discharges a while clk is high} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 800 250 0 1 {name=l39 lab=b}
C {devices/lab_pin.sym} 800 220 0 1 {name=l40 lab=vdd}
T {precharge of b within the clock-low half} 810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l41 lab=b}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l43 lab=n1}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l44 lab=vss}
T {evaluate, 2-high stack} 1070 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l45 lab=n1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l48 lab=vss}
T {evaluate clock, 2-high stack} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=d}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {output pull-up, must settle within the clock-high half} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l53 lab=d}
C {devices/lab_pin.sym} 240 440 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 280 470 0 1 {name=l55 lab=n2}
C {devices/lab_pin.sym} 280 440 0 1 {name=l56 lab=vss}
T {output pull-down, 3-high stack} 290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l57 lab=n2}
C {devices/lab_pin.sym} 500 440 0 0 {name=l58 lab=b}
C {devices/lab_pin.sym} 540 470 0 1 {name=l59 lab=n3}
C {devices/lab_pin.sym} 540 440 0 1 {name=l60 lab=vss}
T {output pull-down, 3-high stack} 550 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 1 {name=l61 lab=n3}
C {devices/lab_pin.sym} 760 440 0 0 {name=l62 lab=rn}
C {devices/lab_pin.sym} 800 470 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 440 0 1 {name=l64 lab=vss}
T {reset cut, 3-high stack} 810 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l66 lab=rn}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l67 lab=d}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l68 lab=vdd}
T {reset pull-up, static only} 1070 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l70 lab=d}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l72 lab=vdd}
T {drives the divide-by-3 clock input, fan-out of 3} 1330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=q}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=d}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
T {drives the divide-by-3 clock input, fan-out of 3} 30 600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
