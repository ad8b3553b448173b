v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=176u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {NMOS pair, width from the channel-width rule: the fitted optimum fails start-up, so the smallest width with start-up ratio 2 at slow -40 C; PMOS pair is 2x wider for equal gm} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=176u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matches M1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=352u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=tail}
T {PMOS pair, body on tail to keep |Vt| low for headroom} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=352u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=tail}
T {matches M3} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 0 280 0 1 {name=l26 lab=vss}
T {tail filter shunts the tail's noise near 2f0} -40 310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
