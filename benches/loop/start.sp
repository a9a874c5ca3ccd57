* core start
.include "${header}"
.include "${cells}"
${options}
.include "${netlists}/ring_osc.sp"
.include "${netlists}/beaclk_core.sp"
.include "${netlists}/beaclk_taps.sp"
.options klu
.param f_ref=${f_ref} t_ref=1n
Vdd vdd 0 {vdd}
Vref ref_in 0 0

* CODES
${codes}

${core}

* START
* The ring's nodes come from a ring run and the pulse generator's bias from its operating point.
* Only this deck starts with uic, because those nodes alone leave the rest to Newton.
${initial}
.tran ${step} ${stop} ${start} uic
.control
set num_threads=1
run
rusage all
write start.raw
quit
.endc
.end
