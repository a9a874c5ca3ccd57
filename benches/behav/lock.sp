Behavioural ring, injection-locked by a periodic pulse
.param vdd=0.7
.param fref=250meg
.param ratio=16
.param offset=2m
.param frame={ratio*fref}
.param kinj=4.8e10
.param theta0=1
.param tc=0.5n
.param tw=20p
.param tr=3p
.param steps=50
.param injsteps=20
.param tstop=160n

* SUPPLY AND PULSES
Vdd vdd 0 {vdd}
Vinj inj 0 pulse(0 {vdd} {tc-(tw+tr)/2} {tr} {tr} {tw-tr} {1/fref})
Vinjb injb 0 pulse({vdd} 0 {tc-(tw+tr)/2} {tr} {tr} {tw-tr} {1/fref})

* RING
.model ring ring_behav f0={ratio*fref*(1+offset)} fc={frame} kinj={kinj} theta0={theta0}
+ trf=15p steps={steps} injsteps={injsteps}
Nring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div mod inj injb vring
+ 0 0 0 0 0 0 0 vdd 0 ring

.tran 100p {tstop}

.control
pre_osdi $RING_BEHAV_OSDI
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata lock.txt v(vdd) v(ph0) v(div) v(nring#phase)
quit
.endc
.end
