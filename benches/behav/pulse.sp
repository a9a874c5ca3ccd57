Behavioural ring, one injection pulse on an imposed phase error
.param vdd=0.7
.param f0=4e9
.param kinj=4.8e10
.param late=1
.param phinj=0
.param a4=0
.param b4=0
.param a6=0
.param b6=0
.param a8=0
.param b8=0
.param loss=0
.param wgate=50m
.param theta0=0.3
.param tc=1n
.param tw=20p
.param tr=3p
.param steps=50
.param injsteps=20
.param tstop=2n

* SUPPLY AND PULSE
Vdd vdd 0 {vdd}
Vinj inj 0 pwl(0 0 {tc-(tw+tr)/2} 0 {tc-(tw-tr)/2} {vdd} {tc+(tw-tr)/2} {vdd} {tc+(tw+tr)/2} 0)
Vinjb injb 0 pwl(0 {vdd} {tc-(tw+tr)/2} {vdd} {tc-(tw-tr)/2} 0 {tc+(tw-tr)/2} 0 {tc+(tw+tr)/2} {vdd})

* RING
.model ring ring_behav f0={f0} kinj={kinj} late={late} phinj={phinj} a4={a4} b4={b4} a6={a6} b6={b6} a8={a8} b8={b8} loss={loss} wgate={wgate} theta0={theta0}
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
wrdata pulse.txt v(vdd) v(ph0) v(inj) v(injb) v(nring#phase)
quit
.endc
.end
