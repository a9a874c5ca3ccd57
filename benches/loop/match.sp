* buffer match
.include "${header}"
.include "${cells}"
.include "${netlists}/beaclk_taps.sp"
.include "${decks}/settling_taps.sp"
.param f_ref=${f_ref}
Vdd vdd 0 {vdd}

* RING
* Free-running at the fitted target code with injection idle.
.include "${ring_model}"
Nring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div mod inj injb vring fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd 0 ringm
Vinj inj 0 0
Vinjb injb 0 {vdd}
${codes}

* STROBE
* One CMOS source with 25 ps edges through 100 ohm clocks both decks' detectors.
Vstrobe strobe_src 0 PULSE(0 {vdd} ${t_strobe} 25p 25p {0.5/f_ref-25p} {1/f_ref})
Rstrobe strobe_src strobe {100*res_scale}

* SETTLING DECK'S TAPS
Xsettling ph0 ph5 ph7 ph2 strobe settling_main settling_pol vdd 0 settling_taps

* CORE'S TAPS
* The gate is held closed through a logic output's resistance, and the dividers drive the logic's clock buffers.
Xtaps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 strobe out_en tap_div tap_mod d_main d_pol
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 beaclk_taps
Vout_en out_en_d 0 0
Rout_en out_en_d out_en {1000*res_scale}
Xb_div tap_div clk_div vdd 0 logic_buffer
Xb_mod tap_mod clk_mod vdd 0 logic_buffer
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

* WIRE LOADS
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
Cw_vring vring 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_mod mod 0 {0.15f*cap_scale}
Cw_strobe strobe 0 {0.15f*cap_scale}
Cw_out_en out_en 0 {0.15f*cap_scale}
Cw_clk_div clk_div 0 {0.15f*cap_scale}
Cw_clk_mod clk_mod 0 {0.15f*cap_scale}
Cw_settling_main settling_main 0 {0.15f*cap_scale}
Cw_settling_pol settling_pol 0 {0.15f*cap_scale}
Cw_d_main d_main 0 {0.15f*cap_scale}
Cw_d_pol d_pol 0 {0.15f*cap_scale}

* START
* The output gate's TSPC flops have no DC solution with their clocks held, so the run starts with uic
* and only crossings after the start-up are read.
.ic v(vdd)={vdd}
.tran ${step} ${stop} uic
.control
set num_threads=1
pre_osdi ${osdi}
run
rusage all
write match.raw v(xsettling.bph0) v(xsettling.bph5) v(xsettling.bph7) v(xsettling.bph2)
+ v(xtaps.bph0) v(xtaps.bph5) v(xtaps.bph7) v(xtaps.bph2) v(ph0) v(ph5) v(strobe)
quit
.endc
.end
