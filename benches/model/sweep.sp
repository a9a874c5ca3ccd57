* ring sweep at ${temperature} C, ${points} codes in turn
.include "${header}"
.include "${cells}"
.temp ${temperature}
.include "${netlists}/ring_osc.sp"
Vdd vdd 0 {vdd}

* CODES
${codes}

.include "${ring}"

.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0
.tran ${step} ${stop}
.control
set num_threads=1
run
rusage all
write sweep.raw v(ph0) v(ph5)
quit
.endc
.end
