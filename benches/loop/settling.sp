* settling run
.include "${header}"
.include "${cells}"
.include "${decks}/settling_taps.sp"
.param f_ref=${f_ref} t_ref=${t_ref}
Vdd vdd 0 {vdd}
.include "${decks}/reference.sp"

* RING AND DIVIDER
.include "${ring_model}"
Nring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div mod inj injb vring fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l vdd 0 ringm

* INJECTION
* The pulse generator's logic inputs come through the core's logic buffers, since a bridge or a
* source driving its gates directly stalls the step control at a reference edge.
Xbias vbn vdd 0 pg_bias
xb_inj_en inj_en_l inj_en vdd 0 logic_buffer
xb_pw0 pw0_l pw0 vdd 0 logic_buffer
xb_pw1 pw1_l pw1 vdd 0 logic_buffer
xb_trim0 trim0_l trim0 vdd 0 logic_buffer
xb_trim1 trim1_l trim1 vdd 0 logic_buffer
xb_trim2 trim2_l trim2 vdd 0 logic_buffer
xb_trim3 trim3_l trim3 vdd 0 logic_buffer
xb_trim4 trim4_l trim4 vdd 0 logic_buffer
xb_trim5 trim5_l trim5 vdd 0 logic_buffer
Xpulse ref_in inj injb strobe inj_en pw0 pw1 trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd 0 pulse_gen
* gate load of the injection pair, from a stage held static
Xinj_load 0 vdd held_p held_n inj injb vdd 0 ring_stage

* DETECTORS
Xtaps ph0 ph5 ph7 ph2 strobe d_main d_pol vdd 0 settling_taps

* LOGIC
* The logic's clocks come straight from the reference and the ring's dividers, without buffers.
.include "${logic}"
* A falling edge at the start applies the asynchronous reset in the co-simulated logic.
Vrst rst_n 0 PWL(0 {vdd} 5p {vdd} 10p 0 1.5n 0 1.52n {vdd})
Aadc [ref_in div mod rst_n d_main d_pol] [dclk_ref dclk_div dclk_mod drst_n dd_main dd_pol] adc

* WIRE LOADS
Cw_ph0 ph0 0 {0.15f*cap_scale}
Cw_ph5 ph5 0 {0.15f*cap_scale}
Cw_ph7 ph7 0 {0.15f*cap_scale}
Cw_ph2 ph2 0 {0.15f*cap_scale}
Cw_vring vring 0 {0.15f*cap_scale}
Cw_div div 0 {0.15f*cap_scale}
Cw_mod mod 0 {0.15f*cap_scale}
Cw_inj inj 0 {0.15f*cap_scale}
Cw_injb injb 0 {0.15f*cap_scale}
Cw_strobe strobe 0 {0.15f*cap_scale}
Cw_inj_en inj_en 0 {0.15f*cap_scale}
Cw_pw0 pw0 0 {0.15f*cap_scale}
Cw_pw1 pw1 0 {0.15f*cap_scale}
Cw_trim0 trim0 0 {0.15f*cap_scale}
Cw_trim1 trim1 0 {0.15f*cap_scale}
Cw_trim2 trim2 0 {0.15f*cap_scale}
Cw_trim3 trim3 0 {0.15f*cap_scale}
Cw_trim4 trim4 0 {0.15f*cap_scale}
Cw_trim5 trim5 0 {0.15f*cap_scale}

* START
* Newton fails this deck's operating point at ss as it does the core's, so it starts with uic, the
* pulse generator's bias at its own operating point and the rest settling within the first
* reference period, before the first pulse.
${initial}
.tran ${step} ${stop} 0 ${bound} uic
.control
set num_threads=1
pre_osdi ${osdi}
run
rusage all
write settling.raw v(ph0) v(ph5) v(ref_in) v(inj) v(injb) v(strobe) v(d_main) v(d_pol) v(inj_en_l) v(vring)
+ v(fine0_l) v(fine1_l) v(fine2_l) v(fine3_l) v(fine4_l) v(fine5_l) v(fine6_l)
+ v(trim0_l) v(trim1_l) v(trim2_l) v(trim3_l) v(trim4_l) v(trim5_l)
quit
.endc
.end
