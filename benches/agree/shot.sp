* one injection, with the detectors' decision
.include "${header}"
.include "${cells}"
.include "${netlists}/ring_osc.sp"
.include "${netlists}/beaclk_core.sp"
.include "${netlists}/beaclk_taps.sp"
.options klu
.param f_ref=${f_ref} t_ref=${t_ref}
Vdd vdd 0 {vdd}
.include "${decks}/reference.sp"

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
write shot.raw v(xcore.ph0) v(xcore.ph5) v(xcore.inj) v(xcore.injb) v(ref_in) v(xcore.strobe) v(d_main) v(d_pol)
+ v(xcore.xtaps.bph0) v(xcore.xtaps.bph5)
quit
.endc
.end
