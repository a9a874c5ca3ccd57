inject ring with pulse generator, phase buffers and detectors
.include "${header}"
.include "${netlist}"
.include "${ring}"

* SUPPLIES
* The pulse generator with its bias and each detector have their own sources, for their currents.
Vdd vdd 0 {vdd}
Vdd_pulse vdd_pulse 0 {vdd}
Vdd_main vdd_main 0 {vdd}
Vdd_pol vdd_pol 0 {vdd}

* REFERENCE
* Real edges through the source impedance of the reference buffer.
Vref ref_source 0 pwl(${ref_wave})
Rref ref_source ref {100*res_scale}

* CONTROLS
Ven en_source 0 pwl(${en_wave})
Ren en_source en {1k*res_scale}
Vpw0 pw0_source 0 {${pw0}*vdd}
Rpw0 pw0_source pw0 {1k*res_scale}
Vpw1 pw1_source 0 {${pw1}*vdd}
Rpw1 pw1_source pw1 {1k*res_scale}
${codes}

* INJECTION
Xbias vbn vdd_pulse 0 pg_bias
Xpulse ref inj injb strobe en pw0 pw1 trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd_pulse 0 pulse_gen

* RING
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 inj injb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd 0 ring_osc

* PHASE BUFFERS
Xbuf0 ph0 ph5 bph0 vdd 0 phase_buf
Xbuf1 ph1 ph6 bph1 vdd 0 phase_buf
Xbuf2 ph2 ph7 bph2 vdd 0 phase_buf
Xbuf3 ph3 ph8 bph3 vdd 0 phase_buf
Xbuf4 ph4 ph9 bph4 vdd 0 phase_buf
Xbuf5 ph5 ph0 bph5 vdd 0 phase_buf
Xbuf6 ph6 ph1 bph6 vdd 0 phase_buf
Xbuf7 ph7 ph2 bph7 vdd 0 phase_buf
Xbuf8 ph8 ph3 bph8 vdd 0 phase_buf
Xbuf9 ph9 ph4 bph9 vdd 0 phase_buf

* DETECTORS
Xdetect_main bph0 bph5 strobe q_main vdd_main 0 bbpd
Xdetect_pol bph7 bph2 strobe q_pol vdd_pol 0 bbpd

* LOADS
* Each buffer output carries the closed output gate's input, a detector input where no detector
* sits and a prescaler clock input, as in the core. The prescaler dummy on bph4 stands for the
* prescaler and the one on bph3 for the output gate's retiming flops.
Xgate_input0 bph0 vdd 0 out_gate_input
Xgate_input1 bph1 vdd 0 out_gate_input
Xgate_input2 bph2 vdd 0 out_gate_input
Xgate_input3 bph3 vdd 0 out_gate_input
Xgate_input4 bph4 vdd 0 out_gate_input
Xgate_input5 bph5 vdd 0 out_gate_input
Xgate_input6 bph6 vdd 0 out_gate_input
Xgate_input7 bph7 vdd 0 out_gate_input
Xgate_input8 bph8 vdd 0 out_gate_input
Xgate_input9 bph9 vdd 0 out_gate_input
Xpd_dummy1 bph1 vdd 0 bbpd_input
Xpd_dummy3 bph3 vdd 0 bbpd_input
Xpd_dummy4 bph4 vdd 0 bbpd_input
Xpd_dummy6 bph6 vdd 0 bbpd_input
Xpd_dummy8 bph8 vdd 0 bbpd_input
Xpd_dummy9 bph9 vdd 0 bbpd_input
Xdiv_dummy0 bph0 vdd 0 prescaler_input
Xdiv_dummy1 bph1 vdd 0 prescaler_input
Xdiv_dummy2 bph2 vdd 0 prescaler_input
Xdiv_dummy3 bph3 vdd 0 prescaler_input
Xdiv_dummy4 bph4 vdd 0 prescaler_input
Xdiv_dummy5 bph5 vdd 0 prescaler_input
Xdiv_dummy6 bph6 vdd 0 prescaler_input
Xdiv_dummy7 bph7 vdd 0 prescaler_input
Xdiv_dummy8 bph8 vdd 0 prescaler_input
Xdiv_dummy9 bph9 vdd 0 prescaler_input
Xlogic_main q_main vdd 0 logic_load
Xlogic_pol q_pol vdd 0 logic_load

.subckt logic_load in vdd vss
Nmn1 out in vss vss nmos_rvt l=20n nfin=1
Nmp1 out in vdd vdd pmos_rvt l=20n nfin=1
.ends logic_load

* WIRE LOADS
Cw_ref ref 0 {0.15f*cap_scale}
Cw_en en 0 {0.15f*cap_scale}
Cw_pw0 pw0 0 {0.15f*cap_scale}
Cw_pw1 pw1 0 {0.15f*cap_scale}
Cw_vbn vbn 0 {0.15f*cap_scale}
Cw_inj inj 0 {0.15f*cap_scale}
Cw_injb injb 0 {0.15f*cap_scale}
Cw_strobe strobe 0 {0.15f*cap_scale}
Cw_q_main q_main 0 {0.15f*cap_scale}
Cw_q_pol q_pol 0 {0.15f*cap_scale}
Cw_bph0 bph0 0 {0.15f*cap_scale}
Cw_bph1 bph1 0 {0.15f*cap_scale}
Cw_bph2 bph2 0 {0.15f*cap_scale}
Cw_bph3 bph3 0 {0.15f*cap_scale}
Cw_bph4 bph4 0 {0.15f*cap_scale}
Cw_bph5 bph5 0 {0.15f*cap_scale}
Cw_bph6 bph6 0 {0.15f*cap_scale}
Cw_bph7 bph7 0 {0.15f*cap_scale}
Cw_bph8 bph8 0 {0.15f*cap_scale}
Cw_bph9 bph9 0 {0.15f*cap_scale}

${start}

.control
set num_threads=1
save ${saves}
tran ${step} ${stop} ${start_time} ${uic}
set filetype=binary
write ${output}
rusage all
quit
.endc
.end
