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
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=up_q}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 lab=up_n}
T {ref edge: up} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 310 -20 0 0 {name=l6 lab=div}
C {devices/lab_pin.sym} 310 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 310 20 0 0 {name=l8 lab=reset_n}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l9 lab=dn_q}
C {devices/lab_pin.sym} 490 0 0 0 {name=l10 lab=dn_n}
T {div edge: dn} 380 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 lab=up_q}
C {devices/lab_pin.sym} 840 0 0 0 {name=l12 lab=up}
T {x16: sharp edges into the mutex and the delay lines} 780 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l13 lab=dn_q}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=dn}
T {same as x3} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1600 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l15 lab=up}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=dn}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l24 lab=granted}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=both_n}
T {both high and one granted starts the reset, so no request is withdrawn before its grant} 1580 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 300 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 740 280 0 0 {name=l25 lab=g_up}
C {devices/lab_pin.sym} 740 320 0 0 {name=l26 lab=g_dn}
C {devices/lab_pin.sym} 860 300 0 0 {name=l27 lab=granted}
T {x1: the same small load on both grants} 780 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 lab=both_n}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l19 lab=delay1}
T {reset delay} 1980 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l20 lab=delay1}
C {devices/lab_pin.sym} 40 300 0 0 {name=l21 lab=delay2}
T {reset delay} -20 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 300 0 0 {name=l22 lab=delay2}
C {devices/lab_pin.sym} 440 300 0 0 {name=l23 lab=reset_n}
T {reset delay: the grants outlast the delayed STOP edge} 380 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=div}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=g_up}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=g_dn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
