* kdc_tdc vernier time-to-digital converter

.include ../build/xschem/kdc_tdc_pfd.spice
.include ../build/xschem/kdc_tdc_steer.spice
.include ../build/xschem/kdc_tdc_pulse.spice
.include ../build/xschem/kdc_tdc_mutex.spice
.include ../build/xschem/kdc_tdc_stage.spice
.include ../build/xschem/kdc_tdc_done.spice
.include ../build/xschem/kdc_tdc_precharge.spice

.subckt kdc_tdc ref div therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 sign done up dn vdd vss

* Phase detector and flags
xpfd ref div g_up g_dn up dn vdd vss kdc_tdc_pfd $ one PFD, reset only after a grant
xmutex up dn window_n g_up g_dn sign vdd vss kdc_tdc_mutex $ one decision gives the sign and steers the edges
xsteer up dn g_up g_dn start stop vdd vss kdc_tdc_steer $ START and STOP through identical gates, whichever edge leads
xpulse start window_n vdd vss kdc_tdc_pulse $ one window for sign and done
xstopload1 stop_load1 stop vdd vss sg13g2_inv_1 $ gives stop the load that xpulse puts on start
xstopload2 stop_load2 stop vss vdd vss sg13g2_nand2_1 $ the second input of that load
xdone start20 stop20 window_n done vdd vss kdc_tdc_done $ ends both lines like a further stage
xpre ref pre_n vdd vss kdc_tdc_precharge $ the samplers hold from STOP until after the capture edge
xdivload div_load div vdd vss sg13g2_inv_1 $ gives div the load that xpre puts on ref, so both edges are slowed alike

* Vernier lines
xstage0 start stop start1 stop1 therm0 pre_n vdd vss kdc_tdc_stage $ 20 equal stages give the range
xstage1 start1 stop1 start2 stop2 therm1 pre_n vdd vss kdc_tdc_stage
xstage2 start2 stop2 start3 stop3 therm2 pre_n vdd vss kdc_tdc_stage
xstage3 start3 stop3 start4 stop4 therm3 pre_n vdd vss kdc_tdc_stage
xstage4 start4 stop4 start5 stop5 therm4 pre_n vdd vss kdc_tdc_stage
xstage5 start5 stop5 start6 stop6 therm5 pre_n vdd vss kdc_tdc_stage
xstage6 start6 stop6 start7 stop7 therm6 pre_n vdd vss kdc_tdc_stage
xstage7 start7 stop7 start8 stop8 therm7 pre_n vdd vss kdc_tdc_stage
xstage8 start8 stop8 start9 stop9 therm8 pre_n vdd vss kdc_tdc_stage
xstage9 start9 stop9 start10 stop10 therm9 pre_n vdd vss kdc_tdc_stage
xstage10 start10 stop10 start11 stop11 therm10 pre_n vdd vss kdc_tdc_stage
xstage11 start11 stop11 start12 stop12 therm11 pre_n vdd vss kdc_tdc_stage
xstage12 start12 stop12 start13 stop13 therm12 pre_n vdd vss kdc_tdc_stage
xstage13 start13 stop13 start14 stop14 therm13 pre_n vdd vss kdc_tdc_stage
xstage14 start14 stop14 start15 stop15 therm14 pre_n vdd vss kdc_tdc_stage
xstage15 start15 stop15 start16 stop16 therm15 pre_n vdd vss kdc_tdc_stage
xstage16 start16 stop16 start17 stop17 therm16 pre_n vdd vss kdc_tdc_stage
xstage17 start17 stop17 start18 stop18 therm17 pre_n vdd vss kdc_tdc_stage
xstage18 start18 stop18 start19 stop19 therm18 pre_n vdd vss kdc_tdc_stage
xstage19 start19 stop19 start20 stop20 therm19 pre_n vdd vss kdc_tdc_stage

* Wire loads
cup up vss 3f $ wire estimate, PFD to gates and mutex
cdn dn vss 3f $ wire estimate, PFD to gates and mutex
cgup g_up vss 3f $ wire estimate, mutex to the steering gates
cgdn g_dn vss 3f $ wire estimate, mutex to the steering gates
cstart start vss 2f $ wire estimate
cstop stop vss 2f $ wire estimate
cpre pre_n vss 8f $ wire estimate, runs along the line to every sampler
cwindow window_n vss 6f $ wire estimate, runs along the line to the done flag
cstart1 start1 vss 0.5f $ wire estimate, abutted stages
cstop1 stop1 vss 0.5f $ wire estimate, abutted stages
cstart2 start2 vss 0.5f $ wire estimate, abutted stages
cstop2 stop2 vss 0.5f $ wire estimate, abutted stages
cstart3 start3 vss 0.5f $ wire estimate, abutted stages
cstop3 stop3 vss 0.5f $ wire estimate, abutted stages
cstart4 start4 vss 0.5f $ wire estimate, abutted stages
cstop4 stop4 vss 0.5f $ wire estimate, abutted stages
cstart5 start5 vss 0.5f $ wire estimate, abutted stages
cstop5 stop5 vss 0.5f $ wire estimate, abutted stages
cstart6 start6 vss 0.5f $ wire estimate, abutted stages
cstop6 stop6 vss 0.5f $ wire estimate, abutted stages
cstart7 start7 vss 0.5f $ wire estimate, abutted stages
cstop7 stop7 vss 0.5f $ wire estimate, abutted stages
cstart8 start8 vss 0.5f $ wire estimate, abutted stages
cstop8 stop8 vss 0.5f $ wire estimate, abutted stages
cstart9 start9 vss 0.5f $ wire estimate, abutted stages
cstop9 stop9 vss 0.5f $ wire estimate, abutted stages
cstart10 start10 vss 0.5f $ wire estimate, abutted stages
cstop10 stop10 vss 0.5f $ wire estimate, abutted stages
cstart11 start11 vss 0.5f $ wire estimate, abutted stages
cstop11 stop11 vss 0.5f $ wire estimate, abutted stages
cstart12 start12 vss 0.5f $ wire estimate, abutted stages
cstop12 stop12 vss 0.5f $ wire estimate, abutted stages
cstart13 start13 vss 0.5f $ wire estimate, abutted stages
cstop13 stop13 vss 0.5f $ wire estimate, abutted stages
cstart14 start14 vss 0.5f $ wire estimate, abutted stages
cstop14 stop14 vss 0.5f $ wire estimate, abutted stages
cstart15 start15 vss 0.5f $ wire estimate, abutted stages
cstop15 stop15 vss 0.5f $ wire estimate, abutted stages
cstart16 start16 vss 0.5f $ wire estimate, abutted stages
cstop16 stop16 vss 0.5f $ wire estimate, abutted stages
cstart17 start17 vss 0.5f $ wire estimate, abutted stages
cstop17 stop17 vss 0.5f $ wire estimate, abutted stages
cstart18 start18 vss 0.5f $ wire estimate, abutted stages
cstop18 stop18 vss 0.5f $ wire estimate, abutted stages
cstart19 start19 vss 0.5f $ wire estimate, abutted stages
cstop19 stop19 vss 0.5f $ wire estimate, abutted stages
cstart20 start20 vss 0.5f $ wire estimate, abutted stages
cstop20 stop20 vss 0.5f $ wire estimate, abutted stages
.ends kdc_tdc
