* output gate under a swept enable
.include "${header}"
.include "${cells}"
${options}
.include "${netlists}/ring_osc.sp"
.include "${netlists}/beaclk_taps.sp"
.options klu
Vdd vdd 0 {vdd}

* CODES
${codes}

* RING
* Injection off and the codes from the deck's sources, with the core's taps and gate behind it.
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 vdd band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd 0 ring_osc
Xtaps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 out_en div mod d_main d_pol
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 beaclk_taps

* ENABLE
* The logic's bridge edge through the output resistance of a small cell and the core's logic buffer
Ven out_en_d 0 ${enable}
Rout_out_en out_en_d out_en_l {1000*res_scale}
Cw_out_en_l out_en_l 0 {0.15f*cap_scale}
Xb_out_en out_en_l out_en vdd 0 logic_buffer
Cw_out_en out_en 0 {0.15f*cap_scale}

* CLOCKS TO LOGIC
Xb_div div clk_div vdd 0 logic_buffer
Xb_mod mod clk_mod vdd 0 logic_buffer
Cw_clk_div clk_div 0 {0.15f*cap_scale}
Cw_clk_mod clk_mod 0 {0.15f*cap_scale}

* OUTPUT LOADS
Cout0 q0 0 {20f*cap_scale}
Cout1 q1 0 {20f*cap_scale}
Cout2 q2 0 {20f*cap_scale}
Cout3 q3 0 {20f*cap_scale}
Cout4 q4 0 {20f*cap_scale}
Cout5 q5 0 {20f*cap_scale}
Cout6 q6 0 {20f*cap_scale}
Cout7 q7 0 {20f*cap_scale}
Cout8 q8 0 {20f*cap_scale}
Cout9 q9 0 {20f*cap_scale}

.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0
.tran ${step} ${stop}
.control
set num_threads=1
run
rusage all
write gate_sweep.raw v(out_en) v(xtaps.bph0) v(xtaps.bph1) v(xtaps.bph2) v(xtaps.bph3) v(xtaps.bph4)
+ v(xtaps.bph5) v(xtaps.bph6) v(xtaps.bph7) v(xtaps.bph8) v(xtaps.bph9)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
quit
.endc
.end
