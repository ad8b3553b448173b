v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=start_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=start_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {slow line, same size as the fast line} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=start_in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=start_mid}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1.5x the NMOS for equal edges} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=start_out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=start_mid}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {same as MS1N} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MS2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=start_mid}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=start_out}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {same as MS1P} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MDN l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=start_dummy}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=start_mid}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {dummy gate load sets the step} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MDP l=0.4u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=start_mid}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=start_dummy}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {long channel: gate load with little drive} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MF1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=stop_mid}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=stop_in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {fast line} -20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MF1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=stop_in}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=stop_mid}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
T {1.5x the NMOS for equal edges} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MF2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=stop_out}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=stop_mid}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {same as MS2N, so the taps have equal edges} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MF2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=stop_mid}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=stop_out}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {same as MS2P} 1180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=tap_a}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=start_out}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {START tap: the same gate load as MTB} 1580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=tap_b}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=stop_out}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {STOP tap} 1980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=tap_a}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {cross-coupled: a falls only while b is high} -20 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=a}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=tap_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {as MNA} 380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=a}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {holds a high once b has fallen} 780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MCB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
T {as MCA} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=pre_n}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=a}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
T {precharge; also resets tap_a through MNA} 1580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=pre_n}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=b}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
T {as MPA} 1980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MHA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=tap_a}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=therm}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {weak hold of a low decision; the precharge overrides it} -20 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MHB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=tap_b}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=b_n}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
T {as MHA} 380 960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 900 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 900 0 0 {name=l81 lab=a}
C {devices/lab_pin.sym} 840 900 0 0 {name=l82 lab=therm}
T {therm: START came first} 780 960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 900 0 0 {name=l83 lab=b}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l84 lab=b_n}
T {the same load on b} 1180 960 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=start_in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=stop_in}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=start_out}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=stop_out}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=therm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pre_n}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
