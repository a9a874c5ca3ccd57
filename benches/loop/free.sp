* free-running core at fine ${fine}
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
${initial}
.tran ${step} ${stop}
.control
set num_threads=1
run
rusage all
write free.raw v(xcore.ph0) v(xcore.ph5)
quit
.endc
.end
