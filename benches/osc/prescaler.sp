osc prescaler division at one input frequency
.include "${header}"
.include "${netlist}"
.param period=${period} swing=${swing}

* SUPPLIES
Vbuf vdd_buf 0 {vdd}
Vdiv vdd_div 0 {vdd}

* CLOCK
* Sines of the ring's own swing into two complementary ring-like nodes (1k and 4 fF), each the
* input of one phase buffer and the complement of the other, as in the ring.
Vclk src 0 sin({swing/2} {swing/2} {1/period})
Vclkb srcb 0 sin({swing/2} {-swing/2} {1/period})
Rclk src node {1k*res_scale}
Rclkb srcb nodeb {1k*res_scale}
Cnode node 0 {4f*cap_scale}
Cnodeb nodeb 0 {4f*cap_scale}
Xbuf node nodeb clk vdd_buf 0 phase_buf
Xbufb nodeb node clkb vdd_buf 0 phase_buf
Cgate clk 0 {0.6f*cap_scale}
Cgateb clkb 0 {1.15f*cap_scale} ; tap and gate input, as on every other phase

* PRESCALER
Xdiv clk div mod vdd_div 0 prescaler
Cdiv div 0 {0.5f*cap_scale}
Cmod mod 0 {0.5f*cap_scale}

* WIRES
Cw_node node 0 {0.15f*cap_scale}
Cw_nodeb nodeb 0 {0.15f*cap_scale}
Cw_clkb clkb 0 {0.15f*cap_scale}
Cw_clk clk 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_mod mod 0 {0.15f*cap_scale}

* TSPC nodes float in one clock phase, and ngspice finds no operating point at some corners,
* so the run starts from zero and the first output periods are not judged.
.tran ${step} ${stop} uic
.save v(clk) v(div)
.control
set num_threads=1
run
write ${output} v(clk) v(div)
rusage time
quit
.endc
.end
