* Loop control co-simulation demo

* Reference clock and reset
vclk clk 0 pulse(0 1.2 1n 50p 50p 3.95n 8n)
vrst rst 0 pwl(0 0 3n 0 3.05n 1.2)

* TDC result: three stages high after each reference edge, held past the capture
* The sign flips after cycle 25, so the error goes from DCO late to DCO early.
vdone done 0 pulse(0 1.2 2n 50p 50p 4.5n 8n)
vsign sign 0 pwl(0 1.2 202n 1.2 202.05n 0)

* Bridge into the logic
* Bridge delays default to 1 ns, so they are set to the minimum.
aadc [clk rst sign done 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 done done done] [dclk drst dsign ddone dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] tobits
.model tobits adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

* Loop control in Icarus
* Run ngspice from the repository root: the path is relative and ngspice lower-cases it.
* Outputs are listed from dout[68] down to dout[0]. d_cosim also defaults to 1 ns of delay.
acontrol [dclk drst dsign ddone dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [qbias qe6 qe5 qe4 qe3 qe2 qe1 qe0 qdivrst qc4 qc3 qc2 qc1 qc0 qf6 qf5 qf4 qf3 qf2 qf1 qf0 qa47 qa46 qa45 qa44 qa43 qa42 qa41 qa40 qa39 qa38 qa37 qa36 qa35 qa34 qa33 qa32 qa31 qa30 qa29 qa28 qa27 qa26 qa25 qa24 qa23 qa22 qa21 qa20 qa19 qa18 qa17 qa16 qa15 qa14 qa13 qa12 qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0] control
.model control d_cosim simulation="ivlng" sim_args=["build/rtl/kdc_cosim.vvp" "+coarse=16" "+acq=24" "+fine=64" "+alpha=28" "+beta=20"] delay=1e-12

* Bridge back to voltages
adac [qe6 qe5 qe4 qe3 qe2 qe1 qe0 qdivrst qf6 qf5 qf4 qf3 qf2 qf1 qf0 qa23 qa24 qc4 qc0] [e6 e5 e4 e3 e2 e1 e0 divrst f6 f5 f4 f3 f2 f1 f0 a23 a24 c4 c0] tovolts
.model tovolts dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

.control
set num_threads=1
tran 10p 400n
let fine = (64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0))/1.2
let e = (-64*v(e6) + 32*v(e5) + 16*v(e4) + 8*v(e3) + 4*v(e2) + 2*v(e1) + v(e0))/1.2
meas tran fine_preset find fine at=40n
meas tran fine_first find fine at=52n
meas tran fine_late find fine at=200n
meas tran e_late find e at=200n
meas tran fine_flip find fine at=220n
meas tran fine_early find fine at=400n
meas tran e_early find e at=400n
meas tran div_release when v(divrst)=0.6 rise=1
meas tran acq_mid find v(a23) at=100n
meas tran acq_above find v(a24) at=100n
rusage time
.endc
.end
