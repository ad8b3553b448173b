v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=up}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=grant_dn_n}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=grant_up_n}
T {mutex, same pins both sides} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 -20 0 0 {name=l4 lab=dn}
C {devices/lab_pin.sym} 340 20 0 0 {name=l5 lab=grant_up_n}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=grant_dn_n}
T {same pins as x1, so the threshold is balanced} 380 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 -20 0 0 {name=l7 lab=grant_up_n}
C {devices/lab_pin.sym} 740 20 0 0 {name=l8 lab=window_n}
C {devices/lab_pin.sym} 860 0 0 0 {name=l9 lab=set_n}
T {update only in window} 780 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l10 lab=grant_dn_n}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l11 lab=window_n}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l12 lab=clear_n}
T {as x3} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l13 lab=set_n}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l14 lab=hold_n}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 lab=hold}
T {hold latch} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l16 lab=clear_n}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l17 lab=hold}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=hold_n}
T {other half of the hold latch} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l19 lab=hold_n}
C {devices/lab_pin.sym} 40 300 0 0 {name=l20 lab=sign}
T {output buffer} -20 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=window_n}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=sign}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
