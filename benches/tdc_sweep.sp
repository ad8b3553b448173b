* kdc_tdc conversion sweep

.include @HEADER@
.include @NETLIST@

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Reference and divider edges through kit inverters
vref ref_source 0 pwl(@REF_PWL@)
vdiv div_source 0 pwl(@DIV_PWL@)
xref1 ref_mid ref_source vdd vss sg13g2_inv_1
xref2 ref ref_mid vdd vss sg13g2_inv_1
xdiv1 div_mid div_source vdd vss sg13g2_inv_1
xdiv2 div div_mid vdd vss sg13g2_inv_1

* Converter
xdut ref div @THERM@ sign done up dn vdd vss kdc_tdc

* Capture flip-flop inputs and wires
@LOADS@

.options @OPTIONS@
.tran 1p @STOP@ 0 @MAXSTEP@

.control
set num_threads=1
set filetype=binary
save @SAVE@
run
write @RAW@ @SAVE@
.endc

.end
