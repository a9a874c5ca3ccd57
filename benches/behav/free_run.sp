Behavioural ring, free running at a fixed fine code
.param vdd=0.7
.param f0=4e9
.param kf=-3.2e6
.param k2=0
.param code0=64
.param code=64
.param fc=0
.param trf=15p
.param trfdiv=20p
.param phid=0
.param vhigh=0
.param crossing=0.5
.param steps=50
.param tstop=10n

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vinj inj 0 0
Vinjb injb 0 {vdd}
Vfine0 fine0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vfine1 fine1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vfine2 fine2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vfine3 fine3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vfine4 fine4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vfine5 fine5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vfine6 fine6 0 {vdd*(floor(code/64) - 2*floor(code/128))}

* RING
.model ring ring_behav f0={f0} kf={kf} k2={k2} code0={code0} fc={fc} trf={trf} trfdiv={trfdiv} phid={phid} vhigh={vhigh} crossing={crossing} steps={steps}
Nring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div mod inj injb vring
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd 0 ring

.tran 100p {tstop}

.control
pre_osdi $RING_BEHAV_OSDI
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata free_run.txt v(vdd) v(ph0) v(ph2) v(ph5) v(ph7) v(div) v(mod) v(vring) v(nring#phase)
quit
.endc
.end
