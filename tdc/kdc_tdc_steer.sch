v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=up1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {delay of the reference edge: long channel, so four stages outlast the grant} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MU1P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=up}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=up1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1.5x the NMOS for equal edges} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=up2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=up1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {as the first stage} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU2P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=up1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=up2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {1.5x the NMOS for equal edges} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=up3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=up2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {as the first stage} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MU3P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=up2}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=up3}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {1.5x the NMOS for equal edges} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MU4N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 lab=up4}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=up3}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {as the first stage} 2380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MU4P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=up3}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l31 lab=up4}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {1.5x the NMOS for equal edges} 2780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MU5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=up5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=up4}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {sharpens the edge} -20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MU5P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=up4}
C {devices/lab_pin.sym} 420 330 0 0 {name=l39 lab=up5}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=vdd}
T {sharpens the edge} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MUSN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=up_s}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=up5}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {own driver into the START gate, so the other gate's state cannot load it} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MUSP l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=up5}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 lab=up_s}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {1.5x the NMOS} 1180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MUTN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l49 lab=up_t}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=up5}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l52 lab=vss}
T {own driver into the STOP gate, so the other gate's state cannot load it} 1580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MUTP l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=up5}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l55 lab=up_t}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l56 lab=vdd}
T {1.5x the NMOS} 1980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MD1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l57 lab=dn1}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l60 lab=vss}
T {delay of the divider edge: long channel, so four stages outlast the grant} 2380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MD1P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=dn}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l63 lab=dn1}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l64 lab=vdd}
T {1.5x the NMOS for equal edges} 2780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=dn2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=dn1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {as the first stage} -20 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MD2P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=dn1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 lab=dn2}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {1.5x the NMOS for equal edges} 380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MD3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 lab=dn3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=dn2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 lab=vss}
T {as the first stage} 780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MD3P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=dn2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 lab=dn3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=vdd}
T {1.5x the NMOS for equal edges} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MD4N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l81 lab=dn4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 lab=dn3}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l84 lab=vss}
T {as the first stage} 1580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MD4P l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l86 lab=dn3}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l87 lab=dn4}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l88 lab=vdd}
T {1.5x the NMOS for equal edges} 1980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MD5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l89 lab=dn5}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l90 lab=dn4}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l92 lab=vss}
T {sharpens the edge} 2380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MD5P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l94 lab=dn4}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l95 lab=dn5}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l96 lab=vdd}
T {sharpens the edge} 2780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MDSN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=dn_s}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=dn5}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {own driver into the START gate, so the other gate's state cannot load it} -20 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MDSP l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l102 lab=dn5}
C {devices/lab_pin.sym} 420 930 0 0 {name=l103 lab=dn_s}
C {devices/lab_pin.sym} 420 900 0 0 {name=l104 lab=vdd}
T {1.5x the NMOS} 380 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MDTN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=dn_t}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=dn5}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
T {own driver into the STOP gate, so the other gate's state cannot load it} 780 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MDTP l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l110 lab=dn5}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l111 lab=dn_t}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l112 lab=vdd}
T {1.5x the NMOS} 1180 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MSAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l113 lab=start_n}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l114 lab=up_s}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l115 lab=sa}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l116 lab=vss}
T {START: up when g_up is high; data on top, grant below} 1580 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MSAG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l117 lab=sa}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l118 lab=g_up}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l120 lab=vss}
T {grant, on before the data arrives} 1980 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MSBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l121 lab=start_n}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l122 lab=dn_s}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l123 lab=sb}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l124 lab=vss}
T {START: dn when g_dn is high} 2380 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MSBG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l125 lab=sb}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l126 lab=g_dn}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l128 lab=vss}
T {as the other grant} 2780 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=up_s}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=sp}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=vdd}
T {the g_up pair sits at vdd in both gates} -20 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSAQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l134 lab=g_up}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l135 lab=sp}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l136 lab=vdd}
T {pulls the output up once the grants fall} 380 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MSBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l137 lab=sp}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l138 lab=dn_s}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l139 lab=start_n}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l140 lab=vdd}
T {the g_dn pair next to the output in both gates} 780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSBQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l141 lab=sp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l142 lab=g_dn}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l143 lab=start_n}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l144 lab=vdd}
T {as the other pair} 1180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MTAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l145 lab=stop_n}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l146 lab=dn_t}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l147 lab=ta}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l148 lab=vss}
T {STOP: dn when g_up is high; data on top, grant below} 1580 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MTAG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l149 lab=ta}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l150 lab=g_up}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l152 lab=vss}
T {grant, on before the data arrives} 1980 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MTBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l153 lab=stop_n}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l154 lab=up_t}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l155 lab=tb}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l156 lab=vss}
T {STOP: up when g_dn is high} 2380 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MTBG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l157 lab=tb}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l158 lab=g_dn}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l160 lab=vss}
T {as the other grant} 2780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MTAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=dn_t}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l163 lab=tp}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
T {the g_up pair sits at vdd in both gates} -20 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MTAQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l166 lab=g_up}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l167 lab=tp}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l168 lab=vdd}
T {pulls the output up once the grants fall} 380 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MTBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l169 lab=tp}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l170 lab=up_t}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l171 lab=stop_n}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l172 lab=vdd}
T {the g_dn pair next to the output in both gates} 780 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MTBQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l173 lab=tp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l174 lab=g_dn}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l175 lab=stop_n}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l176 lab=vdd}
T {as the other pair} 1180 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MSIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l177 lab=start}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l178 lab=start_n}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l180 lab=vss}
T {START driver: twice a line inverter, for the window's load, so stage 0 is one step} 1580 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MSIP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l182 lab=start_n}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l183 lab=start}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l184 lab=vdd}
T {1.5x the NMOS} 1980 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MTIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l185 lab=stop}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l186 lab=stop_n}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l188 lab=vss}
T {STOP driver, the same as the START driver} 2380 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MTIP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l190 lab=stop_n}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l191 lab=stop}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l192 lab=vdd}
T {1.5x the NMOS} 2780 1560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=g_up}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=g_dn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=start}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=stop}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
