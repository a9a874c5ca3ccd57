path prescaler division at one input frequency
.include ${header}
.include ${netlist}
.include ${kit}
.param per=${period}

* SUPPLIES
* Ramped from zero, because the dynamic nodes give the operating point no unique solution.
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vdiv vdd_div 0 pwl(0 0 50p {vdd})
Vaux vdd_aux 0 pwl(0 0 50p {vdd})

* CLOCK
* A complementary pair of ring-like nodes through two phase buffers, as in the ring. Each buffer
* also carries the gate input as its measured capacitance and a detector input dummy, and the
* second a prescaler input dummy.
.param swing=0.43 edge=40p
Vclk src 0 pulse(0 {swing} 20p {edge} {edge} {per/2-edge} {per})
Vclkb srcb 0 pulse({swing} 0 20p {edge} {edge} {per/2-edge} {per})
Rclk src ring {1k*res_scale}
Rclkb srcb ringb {1k*res_scale}
Xbuf ring ringb clk vdd_buf 0 phase_buf
Xbufb ringb ring clkb vdd_buf 0 phase_buf
Cgate clk 0 ${gate_input}
Cgateb clkb 0 ${gate_input}
Xdet clk vdd_aux 0 bbpd_input
Xdetb clkb vdd_aux 0 bbpd_input
Xclkb clkb vdd_aux 0 prescaler_input

* PRESCALER
Xdiv clk div mod vdd_div 0 prescaler
Xdiv_load 0 vdd_aux div clk_div BUFx2_ASAP7_75t_R
Xmod_load 0 vdd_aux mod clk_mod BUFx2_ASAP7_75t_R

* WIRE LOADS
Cw_ring ring 0 {0.15f*cap_scale}
Cw_ringb ringb 0 {0.15f*cap_scale}
Cw_clkb clkb 0 {0.15f*cap_scale}
Cw_clk clk 0 {0.15f*cap_scale}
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
wrdata ${output} v(clk) v(div)
quit
.endc
.end
