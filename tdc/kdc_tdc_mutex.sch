v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=up}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=grant_dn_n}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=grant_up_n}
T {mutual exclusion latch} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 -20 0 0 {name=l4 lab=dn}
C {devices/lab_pin.sym} 340 20 0 0 {name=l5 lab=grant_up_n}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=grant_dn_n}
T {same as x1, the request on the same pin} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=grant_dn_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=grant_up_n}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=f_up}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vdd}
T {filter: passes a grant only once the latch has resolved} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MFUN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=f_up}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=grant_up_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {filter pull-down} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MFDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l15 lab=grant_up_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=grant_dn_n}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=f_dn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
T {as MFUP} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MFDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 lab=f_dn}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=grant_dn_n}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
T {as MFUN} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=b_up}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=f_up}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {grant buffer} -20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MB1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=f_up}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=b_up}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 lab=vdd}
T {grant buffer} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l31 lab=g_up}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 lab=b_up}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
T {drives the four steering gates} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MB2P l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=b_up}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=g_up}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
T {drives the four steering gates} 1180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l39 lab=b_dn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=f_dn}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 lab=vss}
T {as MB1N} 1580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MB3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 lab=f_dn}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 lab=b_dn}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdd}
T {as MB1P} 1980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB4N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 lab=g_dn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 lab=b_dn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
T {as MB2N} -20 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MB4P l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 lab=b_dn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 lab=g_dn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l54 lab=vdd}
T {as MB2P} 380 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 580 0 0 {name=l55 lab=b_up}
C {devices/lab_pin.sym} 740 620 0 0 {name=l56 lab=window_n}
C {devices/lab_pin.sym} 860 600 0 0 {name=l57 lab=set_n}
T {sign hold: set while the window is open} 780 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1140 580 0 0 {name=l58 lab=b_dn}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l59 lab=window_n}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l60 lab=clear_n}
T {sign hold: clear while the window is open} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 600 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1540 580 0 0 {name=l61 lab=set_n}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l62 lab=hold_n}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l63 lab=hold}
T {sign latch} 1580 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 600 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1940 580 0 0 {name=l64 lab=clear_n}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l65 lab=hold}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l66 lab=hold_n}
T {sign latch} 1980 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 900 0 0 {name=l67 lab=hold_n}
C {devices/lab_pin.sym} 40 900 0 0 {name=l68 lab=sign}
T {sign: the reference edge came first} -20 960 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=window_n}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=g_up}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=g_dn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=sign}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
