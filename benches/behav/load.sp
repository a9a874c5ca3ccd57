Behavioural ring, injection-locked, driving transistor buffers
.include $SIGNOFF_HEADER
.param fref=250meg
.param ratio=16
.param offset=2m
.param kinj=4.8e10
.param theta0=1
.param tc=0.5n
.param tw=20p
.param tr=3p
.param steps=50
.param injsteps=20
.param tstop=40n

* TWO-STAGE BUFFER AT TWICE MINIMUM LENGTH
.subckt tapbuf in out vdd vss
Nmn1 mid in vss vss nmos_rvt l=40n nfin=2
Nmp1 mid in vdd vdd pmos_rvt l=40n nfin=2
Nmn2 out mid vss vss nmos_rvt l=40n nfin=4
Nmp2 out mid vdd vdd pmos_rvt l=40n nfin=4
Cw_mid mid vss {0.15f*cap_scale}
.ends

* SUPPLY AND PULSES
Vdd vdd 0 {vdd}
Vinj inj 0 pulse(0 {vdd} {tc-(tw+tr)/2} {tr} {tr} {tw-tr} {1/fref})
Vinjb injb 0 pulse({vdd} 0 {tc-(tw+tr)/2} {tr} {tr} {tw-tr} {1/fref})

* RING
.model ring ring_behav f0={ratio*fref*(1+offset)} fc={ratio*fref} kinj={kinj} theta0={theta0}
+ trf=15p steps={steps} injsteps={injsteps}
Nring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div mod inj injb vring
+ 0 0 0 0 0 0 0 vdd 0 ring

* TAPS WITH WIRE AND NEXT-STAGE LOAD
Xb0 ph0 q0 vdd 0 tapbuf
Xb2 ph2 q2 vdd 0 tapbuf
Xb4 ph4 q4 vdd 0 tapbuf
Xb5 ph5 q5 vdd 0 tapbuf
Xb7 ph7 q7 vdd 0 tapbuf
Cw_ph0 ph0 0 {0.15f*cap_scale}
Cw_ph2 ph2 0 {0.15f*cap_scale}
Cw_ph4 ph4 0 {0.15f*cap_scale}
Cw_ph5 ph5 0 {0.15f*cap_scale}
Cw_ph7 ph7 0 {0.15f*cap_scale}
Cl_q0 q0 0 {1f*cap_scale}
Cl_q2 q2 0 {1f*cap_scale}
Cl_q4 q4 0 {1f*cap_scale}
Cl_q5 q5 0 {1f*cap_scale}
Cl_q7 q7 0 {1f*cap_scale}

.tran 100p {tstop}

.control
pre_osdi $RING_BEHAV_OSDI
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata load.txt v(vdd) v(ph0) v(q0) v(div) v(nring#phase)
quit
.endc
.end
