path ten buffered phases into the output gate, prescaler and tap loads
.include ${header}
.include ${netlist}
.include ${kit}
.param per=${period}

* SUPPLIES
* Ramped from zero, because the dynamic nodes give the operating point no unique solution.
* Separate sources give the current of each block.
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vgate vdd_gate 0 pwl(0 0 50p {vdd})
Vdiv vdd_div 0 pwl(0 0 50p {vdd})
Vaux vdd_aux 0 pwl(0 0 50p {vdd})

* RING PHASES
* Ring-like nodes 36 deg apart, swinging to the starved ring's supply with its edge times,
* each through the source resistance of a ring node.
.param swing=0.43 edge=40p
Vring0 src0 0 pulse(0 {swing} {20p+0*per/10} {edge} {edge} {per/2-edge} {per})
Vring1 src1 0 pulse(0 {swing} {20p+1*per/10} {edge} {edge} {per/2-edge} {per})
Vring2 src2 0 pulse(0 {swing} {20p+2*per/10} {edge} {edge} {per/2-edge} {per})
Vring3 src3 0 pulse(0 {swing} {20p+3*per/10} {edge} {edge} {per/2-edge} {per})
Vring4 src4 0 pulse(0 {swing} {20p+4*per/10} {edge} {edge} {per/2-edge} {per})
Vring5 src5 0 pulse(0 {swing} {20p+5*per/10} {edge} {edge} {per/2-edge} {per})
Vring6 src6 0 pulse(0 {swing} {20p+6*per/10} {edge} {edge} {per/2-edge} {per})
Vring7 src7 0 pulse(0 {swing} {20p+7*per/10} {edge} {edge} {per/2-edge} {per})
Vring8 src8 0 pulse(0 {swing} {20p+8*per/10} {edge} {edge} {per/2-edge} {per})
Vring9 src9 0 pulse(0 {swing} {20p+9*per/10} {edge} {edge} {per/2-edge} {per})
Rring0 src0 ring0 {1k*res_scale}
Rring1 src1 ring1 {1k*res_scale}
Rring2 src2 ring2 {1k*res_scale}
Rring3 src3 ring3 {1k*res_scale}
Rring4 src4 ring4 {1k*res_scale}
Rring5 src5 ring5 {1k*res_scale}
Rring6 src6 ring6 {1k*res_scale}
Rring7 src7 ring7 {1k*res_scale}
Rring8 src8 ring8 {1k*res_scale}
Rring9 src9 ring9 {1k*res_scale}

* PHASE BUFFERS
Xbuf0 ring0 ring5 ph0 vdd_buf 0 phase_buf
Xbuf1 ring1 ring6 ph1 vdd_buf 0 phase_buf
Xbuf2 ring2 ring7 ph2 vdd_buf 0 phase_buf
Xbuf3 ring3 ring8 ph3 vdd_buf 0 phase_buf
Xbuf4 ring4 ring9 ph4 vdd_buf 0 phase_buf
Xbuf5 ring5 ring0 ph5 vdd_buf 0 phase_buf
Xbuf6 ring6 ring1 ph6 vdd_buf 0 phase_buf
Xbuf7 ring7 ring2 ph7 vdd_buf 0 phase_buf
Xbuf8 ring8 ring3 ph8 vdd_buf 0 phase_buf
Xbuf9 ring9 ring4 ph9 vdd_buf 0 phase_buf

* TAPS
* ph4 feeds the prescaler and ph3 clocks the retiming flops inside the gate, the rest carry its dummy.
* Every phase carries a detector input dummy.
Xdiv ph4 div mod vdd_div 0 prescaler
Xdiv_load 0 vdd_aux div clk_div BUFx2_ASAP7_75t_R
Xmod_load 0 vdd_aux mod clk_mod BUFx2_ASAP7_75t_R
Xclk0 ph0 vdd_aux 0 prescaler_input
Xclk1 ph1 vdd_aux 0 prescaler_input
Xclk2 ph2 vdd_aux 0 prescaler_input
Xclk5 ph5 vdd_aux 0 prescaler_input
Xclk6 ph6 vdd_aux 0 prescaler_input
Xclk7 ph7 vdd_aux 0 prescaler_input
Xclk8 ph8 vdd_aux 0 prescaler_input
Xclk9 ph9 vdd_aux 0 prescaler_input
Xdet0 ph0 vdd_aux 0 bbpd_input
Xdet1 ph1 vdd_aux 0 bbpd_input
Xdet2 ph2 vdd_aux 0 bbpd_input
Xdet3 ph3 vdd_aux 0 bbpd_input
Xdet4 ph4 vdd_aux 0 bbpd_input
Xdet5 ph5 vdd_aux 0 bbpd_input
Xdet6 ph6 vdd_aux 0 bbpd_input
Xdet7 ph7 vdd_aux 0 bbpd_input
Xdet8 ph8 vdd_aux 0 bbpd_input
Xdet9 ph9 vdd_aux 0 bbpd_input

* ENABLE
* From the logic through a kit buffer, as in the top.
Ven en_src 0 ${enable}
Xen_buf 0 vdd_aux en_src en BUFx2_ASAP7_75t_R

* OUTPUT GATE
Xgate ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd_gate 0 out_gate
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
Cw_ring0 ring0 0 {0.15f*cap_scale}
Cw_ring1 ring1 0 {0.15f*cap_scale}
Cw_ring2 ring2 0 {0.15f*cap_scale}
Cw_ring3 ring3 0 {0.15f*cap_scale}
Cw_ring4 ring4 0 {0.15f*cap_scale}
Cw_ring5 ring5 0 {0.15f*cap_scale}
Cw_ring6 ring6 0 {0.15f*cap_scale}
Cw_ring7 ring7 0 {0.15f*cap_scale}
Cw_ring8 ring8 0 {0.15f*cap_scale}
Cw_ring9 ring9 0 {0.15f*cap_scale}
Cw_ph0 ph0 0 {0.15f*cap_scale}
Cw_ph1 ph1 0 {0.15f*cap_scale}
Cw_ph2 ph2 0 {0.15f*cap_scale}
Cw_ph3 ph3 0 {0.15f*cap_scale}
Cw_ph4 ph4 0 {0.15f*cap_scale}
Cw_ph5 ph5 0 {0.15f*cap_scale}
Cw_ph6 ph6 0 {0.15f*cap_scale}
Cw_ph7 ph7 0 {0.15f*cap_scale}
Cw_ph8 ph8 0 {0.15f*cap_scale}
Cw_ph9 ph9 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_clk_div clk_div 0 {0.15f*cap_scale}
Cw_mod mod 0 {0.15f*cap_scale}
Cw_clk_mod clk_mod 0 {0.15f*cap_scale}
Cw_en_src en_src 0 {0.15f*cap_scale}
Cw_en en 0 {0.15f*cap_scale}

.options klu
.tran ${tmax} ${tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata ${output} v(ring0) v(ring1) v(ring2) v(ring3) v(ring4) v(ring5) v(ring6) v(ring7) v(ring8) v(ring9) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(en) v(xgate.e_in) v(div) i(vbuf) i(vgate) i(vdiv)
quit
.endc
.end
