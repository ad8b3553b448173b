v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ctrl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MOS capacitor, gate on the control line; area sized for 2.9 fF differential} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=0.8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ctrl}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matches M1} 260 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ctrl}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
