path input capacitance of the phase buffer, prescaler and output gate
.include ${header}
.include ${netlist}
.include ${kit}
.param per=${period}

* SUPPLIES
* Ramped from zero, because the dynamic nodes give the operating point no unique solution.
Vdd vdd 0 pwl(0 0 50p {vdd})

* STIMULUS
* Each input has its own source, so each source current is the charge of one input. The
* phase buffer's complement has its own source too, whose charge is not counted.
Vbuf in_buf 0 pulse(0 {vdd} 20p 25p 25p {per/2-25p} {per})
Vbufb inb_buf 0 pulse({vdd} 0 20p 25p 25p {per/2-25p} {per})
Vdiv in_div 0 pulse(0 {vdd} 20p 25p 25p {per/2-25p} {per})
Vph0 ph0 0 pulse(0 {vdd} {20p+0*per/10} 25p 25p {per/2-25p} {per})
Vph1 ph1 0 pulse(0 {vdd} {20p+1*per/10} 25p 25p {per/2-25p} {per})
Vph2 ph2 0 pulse(0 {vdd} {20p+2*per/10} 25p 25p {per/2-25p} {per})
Vph3 ph3 0 pulse(0 {vdd} {20p+3*per/10} 25p 25p {per/2-25p} {per})
Vph4 ph4 0 pulse(0 {vdd} {20p+4*per/10} 25p 25p {per/2-25p} {per})
Vph5 ph5 0 pulse(0 {vdd} {20p+5*per/10} 25p 25p {per/2-25p} {per})
Vph6 ph6 0 pulse(0 {vdd} {20p+6*per/10} 25p 25p {per/2-25p} {per})
Vph7 ph7 0 pulse(0 {vdd} {20p+7*per/10} 25p 25p {per/2-25p} {per})
Vph8 ph8 0 pulse(0 {vdd} {20p+8*per/10} 25p 25p {per/2-25p} {per})
Vph9 ph9 0 pulse(0 {vdd} {20p+9*per/10} 25p 25p {per/2-25p} {per})

* PHASE BUFFER
Xbuf in_buf inb_buf out_buf vdd 0 phase_buf
Xbuf_detector out_buf vdd 0 bbpd_input
Xbuf_prescaler out_buf vdd 0 prescaler_input
Xbuf_gate out_buf vdd 0 out_gate_input
Cw_out_buf out_buf 0 {0.15f*cap_scale}

* PRESCALER
Xdiv in_div div mod vdd 0 prescaler
Xdiv_load 0 vdd div clk_div BUFx2_ASAP7_75t_R
Xmod_load 0 vdd mod clk_mod BUFx2_ASAP7_75t_R
Cw_div div 0 {0.15f*cap_scale}
Cw_clk_div clk_div 0 {0.15f*cap_scale}
Cw_mod mod 0 {0.15f*cap_scale}
Cw_clk_mod clk_mod 0 {0.15f*cap_scale}

* OUTPUT GATE
* Held open, so every gate switches its output load as in service.
Xgate ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 out_gate
Cq0 q0 0 {20f*cap_scale}
Cq1 q1 0 {20f*cap_scale}
Cq2 q2 0 {20f*cap_scale}
Cq3 q3 0 {20f*cap_scale}
Cq4 q4 0 {20f*cap_scale}
Cq5 q5 0 {20f*cap_scale}
Cq6 q6 0 {20f*cap_scale}
Cq7 q7 0 {20f*cap_scale}
Cq8 q8 0 {20f*cap_scale}
Cq9 q9 0 {20f*cap_scale}

.options klu
.tran ${tmax} ${tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata ${output} i(vbuf) i(vdiv) i(vph1) i(vph3)
quit
.endc
.end
