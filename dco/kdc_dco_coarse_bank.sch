v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C000p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=xp0}
T {bit 0: 1 unit MIM a side, one unit is about 22.9 fF differential} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C000n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=xn0}
T {unit MIM} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS0 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=xp0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=coarse0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=xn0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {differential switch, m = units; its on-resistance sets the bank Q} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=xp0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=coarse0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {pull-down holds the plates at vss when on} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=xn0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=coarse0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {pull-down, m = units} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MUP0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l17 lab=xp0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=coarse0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l20 lab=vdd}
T {weak pull-up reverse-biases the switch junctions when off; long to keep its loss low} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MUN0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 lab=xn0}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=coarse0}
C {devices/lab_pin.sym} 20 220 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=vdd}
T {pull-up, m = units} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C100p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 300 280 0 1 {name=l26 lab=xp1}
T {bit 1: 2 unit MIM a side, one unit is about 22.9 fF differential} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C100n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 600 280 0 1 {name=l28 lab=xn1}
T {unit MIM} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C101p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 900 280 0 1 {name=l30 lab=xp1}
T {unit MIM} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C101n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l32 lab=xn1}
T {unit MIM} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MS1 l=0.13u w=30u ng=10 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l33 lab=xp1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l34 lab=coarse1}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l35 lab=xn1}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l36 lab=vss}
T {switch, m = units} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=xp1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=coarse1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
T {pull-down, m = units} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l41 lab=xn1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l42 lab=coarse1}
C {devices/lab_pin.sym} 320 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l44 lab=vss}
T {pull-down, m = units} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MUP1 l=0.5u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 1 {name=l45 lab=xp1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l46 lab=coarse1}
C {devices/lab_pin.sym} 620 470 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 500 0 1 {name=l48 lab=vdd}
T {pull-up, m = units} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MUN1 l=0.5u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 1 {name=l49 lab=xn1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l50 lab=coarse1}
C {devices/lab_pin.sym} 920 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 920 500 0 1 {name=l52 lab=vdd}
T {pull-up, m = units} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C200p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l54 lab=xp2}
T {bit 2: 4 unit MIM a side, one unit is about 22.9 fF differential} 1160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C200n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l55 lab=outn}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l56 lab=xn2}
T {unit MIM} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C201p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 0 780 0 1 {name=l58 lab=xp2}
T {unit MIM} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=C201n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 300 780 0 1 {name=l60 lab=xn2}
T {unit MIM} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C202p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} 600 780 0 1 {name=l62 lab=xp2}
T {unit MIM} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C202n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 900 780 0 1 {name=l64 lab=xn2}
T {unit MIM} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=C203p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l66 lab=xp2}
T {unit MIM} 1160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=C203n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l68 lab=xn2}
T {unit MIM} 1460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MS2 l=0.13u w=30u ng=10 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l69 lab=xp2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l70 lab=coarse2}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l71 lab=xn2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l72 lab=vss}
T {switch, m = units} -40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MDP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l73 lab=xp2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l74 lab=coarse2}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l76 lab=vss}
T {pull-down, m = units} 260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l77 lab=xn2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l78 lab=coarse2}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l80 lab=vss}
T {pull-down, m = units} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MUP2 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l81 lab=xp2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l82 lab=coarse2}
C {devices/lab_pin.sym} 920 970 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l84 lab=vdd}
T {pull-up, m = units} 860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MUN2 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l85 lab=xn2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l86 lab=coarse2}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l88 lab=vdd}
T {pull-up, m = units} 1160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C300p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l90 lab=xp3}
T {bit 3: 8 unit MIM a side, one unit is about 22.9 fF differential} 1460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C300n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l91 lab=outn}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l92 lab=xn3}
T {unit MIM} -40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1250 0 0 {name=C301p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l94 lab=xp3}
T {unit MIM} 260 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1250 0 0 {name=C301n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l95 lab=outn}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l96 lab=xn3}
T {unit MIM} 560 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1250 0 0 {name=C302p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l97 lab=outp}
C {devices/lab_pin.sym} 900 1280 0 1 {name=l98 lab=xp3}
T {unit MIM} 860 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1250 0 0 {name=C302n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l99 lab=outn}
C {devices/lab_pin.sym} 1200 1280 0 1 {name=l100 lab=xn3}
T {unit MIM} 1160 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1250 0 0 {name=C303p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l101 lab=outp}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l102 lab=xp3}
T {unit MIM} 1460 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C303n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l103 lab=outn}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l104 lab=xn3}
T {unit MIM} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=C304p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l106 lab=xp3}
T {unit MIM} 260 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C304n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l107 lab=outn}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l108 lab=xn3}
T {unit MIM} 560 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 0 {name=C305p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l110 lab=xp3}
T {unit MIM} 860 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C305n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l111 lab=outn}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l112 lab=xn3}
T {unit MIM} 1160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=C306p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l113 lab=outp}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l114 lab=xp3}
T {unit MIM} 1460 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=C306n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l115 lab=outn}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l116 lab=xn3}
T {unit MIM} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1750 0 0 {name=C307p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1720 0 1 {name=l117 lab=outp}
C {devices/lab_pin.sym} 300 1780 0 1 {name=l118 lab=xp3}
T {unit MIM} 260 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1750 0 0 {name=C307n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l119 lab=outn}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l120 lab=xn3}
T {unit MIM} 560 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=MS3 l=0.13u w=30u ng=10 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l121 lab=xp3}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l122 lab=coarse3}
C {devices/lab_pin.sym} 920 1780 0 1 {name=l123 lab=xn3}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l124 lab=vss}
T {switch, m = units} 860 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MDP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l125 lab=xp3}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l126 lab=coarse3}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l128 lab=vss}
T {pull-down, m = units} 1160 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1720 0 1 {name=l129 lab=xn3}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l130 lab=coarse3}
C {devices/lab_pin.sym} 1520 1780 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1520 1750 0 1 {name=l132 lab=vss}
T {pull-down, m = units} 1460 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MUP3 l=0.5u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l133 lab=xp3}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l134 lab=coarse3}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l136 lab=vdd}
T {pull-up, m = units} -40 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MUN3 l=0.5u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l137 lab=xn3}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l138 lab=coarse3}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l140 lab=vdd}
T {pull-up, m = units} 260 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=C400p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l141 lab=outp}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l142 lab=xp4}
T {bit 4: 16 unit MIM a side, one unit is about 22.9 fF differential} 560 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=C400n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l143 lab=outn}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l144 lab=xn4}
T {unit MIM} 860 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=C401p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l145 lab=outp}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l146 lab=xp4}
T {unit MIM} 1160 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=C401n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l147 lab=outn}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l148 lab=xn4}
T {unit MIM} 1460 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2250 0 0 {name=C402p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l149 lab=outp}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l150 lab=xp4}
T {unit MIM} -40 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2250 0 0 {name=C402n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2220 0 1 {name=l151 lab=outn}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l152 lab=xn4}
T {unit MIM} 260 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2250 0 0 {name=C403p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l153 lab=outp}
C {devices/lab_pin.sym} 600 2280 0 1 {name=l154 lab=xp4}
T {unit MIM} 560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2250 0 0 {name=C403n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2220 0 1 {name=l155 lab=outn}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l156 lab=xn4}
T {unit MIM} 860 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2250 0 0 {name=C404p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2220 0 1 {name=l157 lab=outp}
C {devices/lab_pin.sym} 1200 2280 0 1 {name=l158 lab=xp4}
T {unit MIM} 1160 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2250 0 0 {name=C404n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2220 0 1 {name=l159 lab=outn}
C {devices/lab_pin.sym} 1500 2280 0 1 {name=l160 lab=xn4}
T {unit MIM} 1460 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=C405p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l161 lab=outp}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l162 lab=xp4}
T {unit MIM} -40 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2500 0 0 {name=C405n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2470 0 1 {name=l163 lab=outn}
C {devices/lab_pin.sym} 300 2530 0 1 {name=l164 lab=xn4}
T {unit MIM} 260 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2500 0 0 {name=C406p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2470 0 1 {name=l165 lab=outp}
C {devices/lab_pin.sym} 600 2530 0 1 {name=l166 lab=xp4}
T {unit MIM} 560 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2500 0 0 {name=C406n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l167 lab=outn}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l168 lab=xn4}
T {unit MIM} 860 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=C407p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2470 0 1 {name=l169 lab=outp}
C {devices/lab_pin.sym} 1200 2530 0 1 {name=l170 lab=xp4}
T {unit MIM} 1160 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2500 0 0 {name=C407n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2470 0 1 {name=l171 lab=outn}
C {devices/lab_pin.sym} 1500 2530 0 1 {name=l172 lab=xn4}
T {unit MIM} 1460 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2750 0 0 {name=C408p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2720 0 1 {name=l173 lab=outp}
C {devices/lab_pin.sym} 0 2780 0 1 {name=l174 lab=xp4}
T {unit MIM} -40 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2750 0 0 {name=C408n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2720 0 1 {name=l175 lab=outn}
C {devices/lab_pin.sym} 300 2780 0 1 {name=l176 lab=xn4}
T {unit MIM} 260 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2750 0 0 {name=C409p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2720 0 1 {name=l177 lab=outp}
C {devices/lab_pin.sym} 600 2780 0 1 {name=l178 lab=xp4}
T {unit MIM} 560 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2750 0 0 {name=C409n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2720 0 1 {name=l179 lab=outn}
C {devices/lab_pin.sym} 900 2780 0 1 {name=l180 lab=xn4}
T {unit MIM} 860 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2750 0 0 {name=C410p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2720 0 1 {name=l181 lab=outp}
C {devices/lab_pin.sym} 1200 2780 0 1 {name=l182 lab=xp4}
T {unit MIM} 1160 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2750 0 0 {name=C410n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2720 0 1 {name=l183 lab=outn}
C {devices/lab_pin.sym} 1500 2780 0 1 {name=l184 lab=xn4}
T {unit MIM} 1460 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=C411p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l185 lab=outp}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l186 lab=xp4}
T {unit MIM} -40 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3000 0 0 {name=C411n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 1 {name=l187 lab=outn}
C {devices/lab_pin.sym} 300 3030 0 1 {name=l188 lab=xn4}
T {unit MIM} 260 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3000 0 0 {name=C412p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2970 0 1 {name=l189 lab=outp}
C {devices/lab_pin.sym} 600 3030 0 1 {name=l190 lab=xp4}
T {unit MIM} 560 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3000 0 0 {name=C412n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2970 0 1 {name=l191 lab=outn}
C {devices/lab_pin.sym} 900 3030 0 1 {name=l192 lab=xn4}
T {unit MIM} 860 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3000 0 0 {name=C413p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 1 {name=l193 lab=outp}
C {devices/lab_pin.sym} 1200 3030 0 1 {name=l194 lab=xp4}
T {unit MIM} 1160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3000 0 0 {name=C413n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2970 0 1 {name=l195 lab=outn}
C {devices/lab_pin.sym} 1500 3030 0 1 {name=l196 lab=xn4}
T {unit MIM} 1460 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3250 0 0 {name=C414p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3220 0 1 {name=l197 lab=outp}
C {devices/lab_pin.sym} 0 3280 0 1 {name=l198 lab=xp4}
T {unit MIM} -40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3250 0 0 {name=C414n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3220 0 1 {name=l199 lab=outn}
C {devices/lab_pin.sym} 300 3280 0 1 {name=l200 lab=xn4}
T {unit MIM} 260 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3250 0 0 {name=C415p model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3220 0 1 {name=l201 lab=outp}
C {devices/lab_pin.sym} 600 3280 0 1 {name=l202 lab=xp4}
T {unit MIM} 560 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3250 0 0 {name=C415n model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3220 0 1 {name=l203 lab=outn}
C {devices/lab_pin.sym} 900 3280 0 1 {name=l204 lab=xn4}
T {unit MIM} 860 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3250 0 0 {name=MS4 l=0.13u w=30u ng=10 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3220 0 1 {name=l205 lab=xp4}
C {devices/lab_pin.sym} 1180 3250 0 0 {name=l206 lab=coarse4}
C {devices/lab_pin.sym} 1220 3280 0 1 {name=l207 lab=xn4}
C {devices/lab_pin.sym} 1220 3250 0 1 {name=l208 lab=vss}
T {switch, m = units} 1160 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3250 0 0 {name=MDP4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3220 0 1 {name=l209 lab=xp4}
C {devices/lab_pin.sym} 1480 3250 0 0 {name=l210 lab=coarse4}
C {devices/lab_pin.sym} 1520 3280 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1520 3250 0 1 {name=l212 lab=vss}
T {pull-down, m = units} 1460 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MDN4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l213 lab=xn4}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l214 lab=coarse4}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l216 lab=vss}
T {pull-down, m = units} -40 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3500 0 0 {name=MUP4 l=0.5u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3530 0 1 {name=l217 lab=xp4}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l218 lab=coarse4}
C {devices/lab_pin.sym} 320 3470 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 320 3500 0 1 {name=l220 lab=vdd}
T {pull-up, m = units} 260 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3500 0 0 {name=MUN4 l=0.5u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3530 0 1 {name=l221 lab=xn4}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l222 lab=coarse4}
C {devices/lab_pin.sym} 620 3470 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 620 3500 0 1 {name=l224 lab=vdd}
T {pull-up, m = units} 560 3560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=coarse0}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=coarse1}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=coarse2}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=coarse3}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=coarse4}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
