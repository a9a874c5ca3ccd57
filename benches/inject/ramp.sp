inject detector offset on a slow differential ramp
.include "${header}"
.include "${netlist}"

* SUPPLIES
Vdd vdd 0 {vdd}

* REFERENCE
Vref ref_source 0 pulse(0 {vdd} ${first_edge} ${edge} ${edge} {${half_period}-${edge}} ${period})
Rref ref_source ref {100*res_scale}
Ven en 0 {vdd}

* STROBE
* The pulse generator drives its own strobe and injection loads, one ring stage for the pair.
Xbias vbn vdd 0 pg_bias
* Trim at its mid code
Xpulse ref inj injb strobe en 0 0 0 0 0 0 0 vdd vbn vdd 0 pulse_gen
Xstage 0 vdd outp outn inj injb vdd 0 ring_stage

* DETECTORS
* The second detector only loads the strobe.
* Inputs at the common mode that the detector sees at the ring's crossing, through the buffer's output impedance.
Vinn inn_source 0 ${common}
Vinp inp_source 0 pwl(0 {${common}-${span}} ${turn} {${common}+${span}} ${stop} {${common}-${span}})
Rinn inn_source inn {100*res_scale}
Rinp inp_source inp {100*res_scale}
Xdetect_main inp inn strobe q_main vdd 0 bbpd
Xdetect_pol inn inp strobe q_pol vdd 0 bbpd

* WIRE LOADS
Cw_ref ref 0 {0.15f*cap_scale}
Cw_en en 0 {0.15f*cap_scale}
Cw_vbn vbn 0 {0.15f*cap_scale}
Cw_inj inj 0 {0.15f*cap_scale}
Cw_injb injb 0 {0.15f*cap_scale}
Cw_strobe strobe 0 {0.15f*cap_scale}
Cw_outp outp 0 {0.15f*cap_scale}
Cw_outn outn 0 {0.15f*cap_scale}
Cw_q_main q_main 0 {0.15f*cap_scale}
Cw_q_pol q_pol 0 {0.15f*cap_scale}
Cw_inp inp 0 {0.15f*cap_scale}
Cw_inn inn 0 {0.15f*cap_scale}

.control
set num_threads=1
save v(strobe) v(q_main) v(inp) v(inn)
tran ${step} ${stop}
set filetype=binary
write ${output}
rusage all
quit
.endc
.end
