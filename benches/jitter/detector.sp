* detector decision, ${title}
.include "${header}"
.include "${netlist}"

Vdd vdd 0 {vdd}

* INPUTS
* The buffered phases sit at their crossing level, 2 mV apart, so that the latch decides once.
Vinp bph0 0 ${inp}
Vinn bph5 0 ${inn}

* STROBE
* The strobe's own edge from the pulse generator run, through 100 ohm.
Vstrobe strobe_source 0 pwl(${strobe_wave})
Rstrobe strobe_source strobe {100*res_scale}
Cwstrobe strobe 0 {0.15f*cap_scale}

* DETECTOR
${detector}

* LOAD
* The logic's input on the decision.
Nlq_n q_load q 0 0 nmos_rvt l=20n nfin=1
Nlq_p q_load q vdd vdd pmos_rvt l=20n nfin=1
Cwq q 0 {0.15f*cap_scale}
Cwq_load q_load 0 {0.15f*cap_scale}

.control
set num_threads=1
tran 0.5p ${stop}
rusage all
write ${name}.raw ${saves}
quit
.endc
.end
