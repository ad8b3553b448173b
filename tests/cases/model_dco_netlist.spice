* a small DCO netlist in the form the sweep reads
.subckt kdc_dco_core outp outn ibias vdd vss
XM1 outp outn vss vss sg13_lv_nmos w=120u l=0.13u ng=40 m=1
XM2 outn outp vss vss sg13_lv_nmos w=1.2e-04 l=0.13u ng=40 m=1
XM3 outp outn tail tail sg13_lv_pmos w=240u l=0.13u
+ ng=80 m=1
XM4 outn outp tail tail sg13_lv_pmos w=240u l=0.13u ng=80 m=1
XM5 tail ibias vdd vdd sg13_lv_pmos w=200u l=0.5u ng=50 m=1
.ends
.subckt kdc_dco outp outn ibias coarse0 vdd vss
xcore outp outn ibias vdd vss kdc_dco_core
.ends
