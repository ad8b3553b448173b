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
T {ref leads: up} -20 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 310 -20 0 0 {name=l6 lab=div}
C {devices/lab_pin.sym} 310 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 310 20 0 0 {name=l8 lab=reset_n}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l9 lab=dn_q}
C {devices/lab_pin.sym} 490 0 0 0 {name=l10 lab=dn_n}
T {div leads: dn} 380 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 lab=up_q}
C {devices/lab_pin.sym} 840 0 0 0 {name=l12 lab=up}
T {x16: the later edge can only act on START and STOP within the rise time} 780 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l13 lab=dn_q}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=dn}
T {same as x3} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l15 lab=up}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l16 lab=dn}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=both_n}
T {both high starts the reset} 1580 60 0 0 0.2 0.2 {}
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
T {reset delay: STOP pulse of about 0.5 ns} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MON1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l24 lab=start_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l25 lab=up}
C {devices/lab_pin.sym} 820 330 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l27 lab=vss}
T {START: strong NOR, so the first edge completes it alone} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MON2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l28 lab=start_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l31 lab=vss}
T {same as MON1} 1180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l36 lab=or_a}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l37 lab=up}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l39 lab=vdd}
T {narrow: only restores START_n after reset, little drain load} 1980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l40 lab=start_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 lab=dn}
C {devices/lab_pin.sym} 20 570 0 0 {name=l42 lab=or_a}
C {devices/lab_pin.sym} 20 600 0 0 {name=l43 lab=vdd}
T {as MOP1} -20 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MOP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l44 lab=or_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 lab=dn}
C {devices/lab_pin.sym} 420 570 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l47 lab=vdd}
T {as MOP1} 380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MOP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l48 lab=start_n}
C {devices/lab_pin.sym} 780 600 0 0 {name=l49 lab=up}
C {devices/lab_pin.sym} 820 570 0 0 {name=l50 lab=or_b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l51 lab=vdd}
T {as MOP1} 780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MOI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l52 lab=start_early}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l53 lab=start_n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l55 lab=vss}
T {drives the START delay} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MOI2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l56 lab=start_early}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 lab=start_n}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l59 lab=vdd}
T {1.5x the NMOS} 1580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MAP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l60 lab=stop_n}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l61 lab=up}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l63 lab=vdd}
T {STOP: NAND with both stack orders, narrow pull-up} 1980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MAP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l64 lab=stop_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l65 lab=dn}
C {devices/lab_pin.sym} 20 870 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l67 lab=vdd}
T {same as MAP1} -20 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MAN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l68 lab=stop_n}
C {devices/lab_pin.sym} 380 900 0 0 {name=l69 lab=up}
C {devices/lab_pin.sym} 420 930 0 0 {name=l70 lab=and_a}
C {devices/lab_pin.sym} 420 900 0 0 {name=l71 lab=vss}
T {wide stacks keep the second-edge window short} 380 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MAN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l72 lab=and_a}
C {devices/lab_pin.sym} 780 900 0 0 {name=l73 lab=dn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l75 lab=vss}
T {as MAN1} 780 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MAN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l76 lab=stop_n}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l77 lab=dn}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l78 lab=and_b}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l79 lab=vss}
T {as MAN1} 1180 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MAN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l80 lab=and_b}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l81 lab=up}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l83 lab=vss}
T {as MAN1} 1580 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MAI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l84 lab=stop}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l85 lab=stop_n}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l87 lab=vss}
T {same inverter as START} 1980 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MAI2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l88 lab=stop}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 lab=stop_n}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l91 lab=vdd}
T {1.5x the NMOS} -20 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MOD1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l92 lab=start_delay}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l93 lab=start_early}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l95 lab=vss}
T {START delay matches the sampler decision time} 380 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MOD2 l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l96 lab=start_delay}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l97 lab=start_early}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l99 lab=vdd}
T {1.5x the NMOS} 780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MOD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l100 lab=start}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l101 lab=start_delay}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l103 lab=vss}
T {drives the START line and the window} 1180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MOD4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l104 lab=start}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l105 lab=start_delay}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l107 lab=vdd}
T {1.5x the NMOS} 1580 1260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=div}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=start}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=stop}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
