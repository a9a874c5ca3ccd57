* ring kicks, ${title}
.include "${header}"
.include "${netlist}"

* SUPPLY AND CODES
Vdd vdd 0 {vdd}
${codes}
Vinj inj 0 0
Vinjb injb 0 {vdd}

* RING
${ring}

* PHASE BUFFERS
${buffers}

* KICKS
* Both runs carry the same sources, so their time steps break at the same instants.
Ikick 0 ph0 pwl(${kick_wave})
Ivring 0 vring pwl(${vring_wave})

* The guess for the ring supply lets the operating point converge.
.nodeset v(vring)=0.43
.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0
.tran ${step} ${stop}
.control
set num_threads=1
run
rusage all
write ${name}.raw ${saves}
quit
.endc
.end
