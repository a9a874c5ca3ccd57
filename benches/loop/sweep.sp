* ring sweep band ${band} fine ${fine}
.include "${header}"
.include "${cells}"
${options}
.include "${netlists}/ring_osc.sp"
Vdd vdd 0 {vdd}

* CODES
${codes}

.include "${decks}/ring_loaded.sp"

.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0
.tran ${step} ${window}
.control
set num_threads=1
run
rusage all
write sweep.raw ${vectors}
quit
.endc
.end
