path tap inputs on buffered phases, real and dummy
.include ${header}
.include ${netlist}
.include ${kit}
.param per=${period} edge=${edge} ref_period=${ref_period}

* SUPPLIES
* Ramped from zero, because the dynamic nodes give the operating point no unique solution.
Vdd vdd 0 pwl(0 0 50p {vdd})

* BUFFERED PHASES
* Full swing with the buffers' edges. Every measured input has its own source on the phase it
* copies, so each source current is the charge of one input.
Vph0 ph0 0 pulse(0 {vdd} {20p+0*per/10} {edge} {edge} {per/2-edge} {per})
Vph1 ph1 0 pulse(0 {vdd} {20p+1*per/10} {edge} {edge} {per/2-edge} {per})
Vph2 ph2 0 pulse(0 {vdd} {20p+2*per/10} {edge} {edge} {per/2-edge} {per})
Vph3 ph3 0 pulse(0 {vdd} {20p+3*per/10} {edge} {edge} {per/2-edge} {per})
Vph4 ph4 0 pulse(0 {vdd} {20p+4*per/10} {edge} {edge} {per/2-edge} {per})
Vph5 ph5 0 pulse(0 {vdd} {20p+5*per/10} {edge} {edge} {per/2-edge} {per})
Vph6 ph6 0 pulse(0 {vdd} {20p+6*per/10} {edge} {edge} {per/2-edge} {per})
Vph7 ph7 0 pulse(0 {vdd} {20p+7*per/10} {edge} {edge} {per/2-edge} {per})
Vph8 ph8 0 pulse(0 {vdd} {20p+8*per/10} {edge} {edge} {per/2-edge} {per})
Vph9 ph9 0 pulse(0 {vdd} {20p+9*per/10} {edge} {edge} {per/2-edge} {per})
Vpd in_pd 0 pulse(0 {vdd} 20p {edge} {edge} {per/2-edge} {per})
Vpdb inb_pd 0 pulse({vdd} 0 20p {edge} {edge} {per/2-edge} {per})
Vpd_dummy in_pd_dummy 0 pulse(0 {vdd} 20p {edge} {edge} {per/2-edge} {per})
Vdiv in_div 0 pulse(0 {vdd} 20p {edge} {edge} {per/2-edge} {per})
Vdiv_dummy in_div_dummy 0 pulse(0 {vdd} 20p {edge} {edge} {per/2-edge} {per})
Vgate_dummy in_gate_dummy 0 pulse(0 {vdd} {20p+1*per/10} {edge} {edge} {per/2-edge} {per})

* STROBE
* The reference's half-period strobe, rising where inp crosses inn.
Vstrobe strobe 0 pulse(0 {vdd} {20p+edge/2-5p+${strobe_cycle}*per} 10p 10p {ref_period/2-10p} {ref_period})

* DETECTOR
Xpd in_pd inb_pd strobe q_pd vdd 0 bbpd
Xpd_dummy in_pd_dummy vdd 0 bbpd_input

* PRESCALER
Xdiv in_div div mod vdd 0 prescaler
Xdiv_load 0 vdd div clk_div BUFx2_ASAP7_75t_R
Xmod_load 0 vdd mod clk_mod BUFx2_ASAP7_75t_R
Xdiv_dummy in_div_dummy vdd 0 prescaler_input

* OUTPUT GATE
* Closed, so every cell holds its enable low as the core does before lock.
Xgate ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 out_gate
Xgate_dummy in_gate_dummy vdd 0 out_gate_input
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

* WIRE LOADS
Cw_strobe strobe 0 {0.15f*cap_scale}
Cw_q_pd q_pd 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_clk_div clk_div 0 {0.15f*cap_scale}
Cw_mod mod 0 {0.15f*cap_scale}
Cw_clk_mod clk_mod 0 {0.15f*cap_scale}

.options klu
.tran ${tmax} ${tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata ${output} i(vpd) i(vpd_dummy) i(vdiv) i(vdiv_dummy) i(vph1) i(vph3) i(vgate_dummy) v(strobe) v(in_pd) v(q_pd)
+ v(xgate.e0) v(xgate.e1) v(xgate.e2) v(xgate.e3) v(xgate.e4) v(xgate.e5) v(xgate.e6) v(xgate.e7) v(xgate.e8) v(xgate.e9)
quit
.endc
.end
