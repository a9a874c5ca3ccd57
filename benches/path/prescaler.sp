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
* A ring-like edge through a phase buffer, which also carries the gate input as its measured capacitance.
Vclk src 0 pulse(0 {vdd} 20p 25p 25p {per/2-25p} {per})
Rclk src ring {1k*res_scale}
Xbuf ring clk vdd_buf 0 phase_buf
Cgate clk 0 ${gate_input}

* PRESCALER
Xdiv clk div vdd_div 0 prescaler
Xdiv_load 0 vdd_aux div clk_div BUFx2_ASAP7_75t_R

* WIRE LOADS
Cw_ring ring 0 {0.15f*cap_scale}
Cw_clk clk 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_clk_div clk_div 0 {0.15f*cap_scale}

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
