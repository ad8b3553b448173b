v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=x1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {light load on the input stage, which sets the duty} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=x1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {light load on the input stage, which sets the duty} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=x1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=x2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {fan-out of 2, sharp edges keep mismatch from skewing the duty} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=x2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=x1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {fan-out of 2, sharp edges keep mismatch from skewing the duty} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=x2}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=x3}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {fan-out of 2.3, sharp edges keep mismatch from skewing the duty} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=x3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=x2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {fan-out of 2.3, sharp edges keep mismatch from skewing the duty} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=x3}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {drives 150 fF with edges under 50 ps at the slow corner} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=x3}
C {devices/lab_pin.sym} 280 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 220 0 1 {name=l32 lab=vss}
T {drives 150 fF with edges under 50 ps at the slow corner} 290 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
