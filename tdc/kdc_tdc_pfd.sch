v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=reset_n}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 lab=up_n}
T {ref leads: up} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 310 -20 0 0 {name=l6 lab=div}
C {devices/lab_pin.sym} 310 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 310 20 0 0 {name=l8 lab=reset_n}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 490 0 0 0 {name=l10 lab=dn_n}
T {div leads: dn} 380 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 -20 0 0 {name=l11 lab=up}
C {devices/lab_pin.sym} 740 20 0 0 {name=l12 lab=dn}
C {devices/lab_pin.sym} 860 0 0 0 {name=l13 lab=start}
T {START} 780 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l14 lab=up}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l15 lab=dn}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 lab=stop_early}
T {STOP} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l17 lab=up}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l18 lab=dn}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=both_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1960 0 0 0 {name=l20 lab=both_n}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l21 lab=delay1}
T {reset delay} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 lab=delay1}
C {devices/lab_pin.sym} 40 300 0 0 {name=l23 lab=delay2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 300 0 0 {name=l24 lab=delay2}
C {devices/lab_pin.sym} 440 300 0 0 {name=l25 lab=reset_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 300 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 300 0 0 {name=l26 lab=stop_early}
C {devices/lab_pin.sym} 840 300 0 0 {name=l27 lab=stop_delay1}
T {matches the sampler setup time} 780 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 300 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 300 0 0 {name=l28 lab=stop_delay1}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l29 lab=stop}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=div}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=start}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=stop}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
