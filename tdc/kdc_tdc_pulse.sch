v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=start}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=delay1}
T {window length} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 lab=delay1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 lab=start_late_n}
T {window length, about 0.2 ns} 380 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 -20 0 0 {name=l5 lab=start}
C {devices/lab_pin.sym} 740 20 0 0 {name=l6 lab=start_late_n}
C {devices/lab_pin.sym} 860 0 0 0 {name=l7 lab=window_raw_n}
T {low while START is young} 780 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l8 lab=window_raw_n}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l9 lab=window}
T {restores the edge} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1600 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1560 0 0 0 {name=l10 lab=window}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l11 lab=window_n}
T {drives the mutex and done latch} 1580 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=start}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=window_n}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
