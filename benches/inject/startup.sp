inject bias start-up
.include "${header}"
.include "${netlist}"

* SUPPLY
Vdd vdd 0 pwl(${supply})

* BIAS AND ITS LOAD
* Reference held low, so only the bias draws current once started.
Xbias vbn vdd 0 pg_bias
Xpulse 0 inj injb strobe vdd 0 0 0 0 0 0 0 vdd vbn vdd 0 pulse_gen
Cw_vbn vbn 0 {0.15f*cap_scale}
Cw_inj inj 0 {0.15f*cap_scale}
Cw_injb injb 0 {0.15f*cap_scale}
Cw_strobe strobe 0 {0.15f*cap_scale}

* START
${start}

.control
set num_threads=1
save v(vbn) i(vdd)
tran ${step} ${stop} uic
set filetype=binary
write ${output}
rusage all
quit
.endc
.end
