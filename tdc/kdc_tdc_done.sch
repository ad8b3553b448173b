v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=start_term}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=start_end}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {terminates the slow line like a stage} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MTP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=start_term}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=start_end}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1.5x the NMOS for equal edges} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=set_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=stop_end}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {terminates the fast line like a stage} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MEP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=set_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=stop_end}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {1.5x the NMOS for equal edges} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l17 lab=set_n}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l18 lab=flag_n}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=flag}
T {set by STOP at the end} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l20 lab=window_n}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l21 lab=flag}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l22 lab=flag_n}
T {cleared by START} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l23 lab=flag_n}
C {devices/lab_pin.sym} 40 300 0 0 {name=l24 lab=done}
T {output buffer} -20 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=start_end}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=stop_end}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=window_n}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=done}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
