v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {mirror, long for output resistance and low flicker noise} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=y}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=y}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {mirror, long for output resistance and low flicker noise} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {unit device, 50 uA at about 0.2 V overdrive, long because its noise reaches the DCO tail} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=s}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {four units, so the resistor sees half the unit overdrive} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {two units give 100 uA, saturated down to about 0.25 V at ibias} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=R1 w=1u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l21 lab=s}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l22 lab=r1}
T {silicide resistor, its +3100 ppm/K cancels the mobility drift} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=R2 w=1u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l23 lab=r1}
C {devices/lab_pin.sym} 0 250 0 1 {name=l24 lab=r2}
T {one of four equal segments} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 220 0 0 {name=R3 w=1u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 190 0 1 {name=l25 lab=r2}
C {devices/lab_pin.sym} 260 250 0 1 {name=l26 lab=r3}
T {one of four equal segments} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 220 0 0 {name=R4 w=1u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 190 0 1 {name=l27 lab=r3}
C {devices/lab_pin.sym} 520 250 0 1 {name=l28 lab=vss}
T {one of four equal segments} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 190 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 780 250 0 1 {name=l30 lab=vss}
T {filters the mirror gate, about 150 fF} 810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l33 lab=z}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l34 lab=vdd}
T {start-up pull-up, a few uA at most} 1070 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l35 lab=z}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l38 lab=vss}
T {start-up sense, turns the kick off once x is up} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l39 lab=y}
C {devices/lab_pin.sym} -20 440 0 0 {name=l40 lab=z}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 20 440 0 1 {name=l42 lab=vss}
T {start-up kick from y into x} 30 380 0 0 0.2 0.2 {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vss}
