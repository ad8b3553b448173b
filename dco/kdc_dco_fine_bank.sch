v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fine0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bit k: copies of one two-finger minimum device (m); the LSB is one minimum device a side, because the kit's rf model changes its capacitance per finger above two fingers} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=fine0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matches the outp side} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=0.3u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=fine1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {bit 1, one two-finger device} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 0 0 0 {name=MN1 l=0.13u w=0.3u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=fine1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {matches the outp side} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=0.3u ng=2 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=fine2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {bit 2, m = 2^(k-1) two-finger copies} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 0 0 0 {name=MN2 l=0.13u w=0.3u ng=2 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=fine2}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {matches the outp side} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 250 0 0 {name=MP3 l=0.13u w=0.3u ng=2 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=fine3}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
T {bit 3, m = 2^(k-1) two-finger copies} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 250 0 0 {name=MN3 l=0.13u w=0.3u ng=2 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=fine3}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vss}
T {matches the outp side} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 250 0 0 {name=MP4 l=0.13u w=0.3u ng=2 m=8 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=fine4}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
T {bit 4, m = 2^(k-1) two-finger copies} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 250 0 0 {name=MN4 l=0.13u w=0.3u ng=2 m=8 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=fine4}
C {devices/lab_pin.sym} 920 280 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vss}
T {matches the outp side} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 250 0 0 {name=MP5 l=0.13u w=0.3u ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=fine5}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vss}
T {bit 5, m = 2^(k-1) two-finger copies} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 250 0 0 {name=MN5 l=0.13u w=0.3u ng=2 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=fine5}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vss}
T {matches the outp side} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 500 0 0 {name=MP6 l=0.13u w=0.3u ng=2 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=fine6}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vss}
T {bit 6, m = 2^(k-1) two-finger copies} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 500 0 0 {name=MN6 l=0.13u w=0.3u ng=2 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=fine6}
C {devices/lab_pin.sym} 320 530 0 1 {name=l55 lab=outn}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vss}
T {matches the outp side} 260 560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=fine0}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=fine1}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=fine2}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=fine3}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=fine4}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=fine5}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=fine6}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=outp}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=outn}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
