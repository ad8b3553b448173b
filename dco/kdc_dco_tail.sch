v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail, 25 x M2 for 2.5 mA, long for output resistance, wide for low saturation voltage} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {mirror diode for the 100 uA from kdc_bias} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=gate}
T {about 400 kohm, so that R*C^2 is four times the 1e-17 ohm*F^2 at which its own noise equals the filtered bias} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l11 lab=gate}
C {devices/lab_pin.sym} 900 30 0 1 {name=l12 lab=vdd}
T {one of four, 10 pF in all; tied to vdd, so supply noise reaches M1's gate and source alike} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=vdd}
T {matches C1} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l15 lab=gate}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l16 lab=vdd}
T {matches C1} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l17 lab=gate}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l18 lab=vdd}
T {matches C1} 1760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 lab=ibias}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 lab=bias_fast}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 lab=gate}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=vss}
T {shorts R1 from power-up until the sequencer releases it; a few hundred ohms at 0.5 V, so the gate charges in tens of ns} -40 310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=tail}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=bias_fast}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
