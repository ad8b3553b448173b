v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1N l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=start_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=start_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {narrower than the fast line: sets the step} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS1P l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=start_mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=start_in}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=start_out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=start_mid}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MS2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=start_out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=start_mid}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MF1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=stop_mid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=stop_in}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {fast line} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MF1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=stop_mid}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=stop_in}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MF2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=stop_out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=stop_mid}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MF2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=stop_out}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=stop_mid}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 710 280 0 0 {name=l33 lab=stop_out}
C {devices/lab_pin.sym} 710 300 0 0 {name=l34 lab=start_out}
C {devices/lab_pin.sym} 710 320 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 890 280 0 0 {name=l36 lab=therm}
C {devices/lab_pin.sym} 890 300 0 0 {name=l37 lab=therm_n}
T {sampler, holds until next STOP edge} 780 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=start_in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=stop_in}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=start_out}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=stop_out}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=therm}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
