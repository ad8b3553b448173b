v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l0 lab=ref}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 lab=ref_n}
T {smallest load on the reference; the same inverter sits on the divider input} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l2 lab=ref_n}
C {devices/lab_pin.sym} 440 0 0 0 {name=l3 lab=ref_n_mid}
T {longest kit delay} 380 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 300 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 300 0 0 {name=l7 lab=ref_n_mid}
C {devices/lab_pin.sym} 440 300 0 0 {name=l8 lab=ref_n_late}
T {therm holds two delays after the capture edge, past the capture flops' clock-tree delay} 380 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 800 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 -20 0 0 {name=l4 lab=ref_n}
C {devices/lab_pin.sym} 740 20 0 0 {name=l5 lab=ref_n_late}
C {devices/lab_pin.sym} 860 0 0 0 {name=l6 lab=pre_n}
T {precharge only while both are high; ends with the reference edge, long before the steered edges reach stage 0; drives 40 small gates} 780 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=pre_n}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
