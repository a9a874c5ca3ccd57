* LOGIC
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
* A logic output is unknown until the co-simulation's first event, so each bridge starts at the
* level that the strapped presets drive from reset on.
.model dac_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)
.model dac_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=20p t_fall=20p)
.model one d_pullup
.model zero d_pulldown
.model ctrl d_cosim(simulation="${cosim}" delay=50p)
Aone d_one one
Azero d_zero zero
Actrl [dclk_ref dclk_div dclk_mod drst_n dd_main dd_pol ${straps}]
+ [dinj_en dout_en dband4 dband3 dband2 dband1 dband0 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dpw1 dpw0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0${status}] ctrl

* BRIDGES
* A bridge that drives a gate alone stopped the step control at the logic's events, so each
* logic output reaches its buffer through the output resistance of a small cell.
Adac_inj_en [dinj_en] [inj_en_d] dac_${inj_en}
Rout_inj_en inj_en_d inj_en_l {1000*res_scale}
Cw_inj_en_l inj_en_l 0 {0.15f*cap_scale}
Adac_out_en [dout_en] [out_en_d] dac_${out_en}
Rout_out_en out_en_d out_en_l {1000*res_scale}
Cw_out_en_l out_en_l 0 {0.15f*cap_scale}
Adac_band4 [dband4] [band4_d] dac_${band4}
Rout_band4 band4_d band4_l {1000*res_scale}
Cw_band4_l band4_l 0 {0.15f*cap_scale}
Adac_band3 [dband3] [band3_d] dac_${band3}
Rout_band3 band3_d band3_l {1000*res_scale}
Cw_band3_l band3_l 0 {0.15f*cap_scale}
Adac_band2 [dband2] [band2_d] dac_${band2}
Rout_band2 band2_d band2_l {1000*res_scale}
Cw_band2_l band2_l 0 {0.15f*cap_scale}
Adac_band1 [dband1] [band1_d] dac_${band1}
Rout_band1 band1_d band1_l {1000*res_scale}
Cw_band1_l band1_l 0 {0.15f*cap_scale}
Adac_band0 [dband0] [band0_d] dac_${band0}
Rout_band0 band0_d band0_l {1000*res_scale}
Cw_band0_l band0_l 0 {0.15f*cap_scale}
Adac_fine6 [dfine6] [fine6_d] dac_${fine6}
Rout_fine6 fine6_d fine6_l {1000*res_scale}
Cw_fine6_l fine6_l 0 {0.15f*cap_scale}
Adac_fine5 [dfine5] [fine5_d] dac_${fine5}
Rout_fine5 fine5_d fine5_l {1000*res_scale}
Cw_fine5_l fine5_l 0 {0.15f*cap_scale}
Adac_fine4 [dfine4] [fine4_d] dac_${fine4}
Rout_fine4 fine4_d fine4_l {1000*res_scale}
Cw_fine4_l fine4_l 0 {0.15f*cap_scale}
Adac_fine3 [dfine3] [fine3_d] dac_${fine3}
Rout_fine3 fine3_d fine3_l {1000*res_scale}
Cw_fine3_l fine3_l 0 {0.15f*cap_scale}
Adac_fine2 [dfine2] [fine2_d] dac_${fine2}
Rout_fine2 fine2_d fine2_l {1000*res_scale}
Cw_fine2_l fine2_l 0 {0.15f*cap_scale}
Adac_fine1 [dfine1] [fine1_d] dac_${fine1}
Rout_fine1 fine1_d fine1_l {1000*res_scale}
Cw_fine1_l fine1_l 0 {0.15f*cap_scale}
Adac_fine0 [dfine0] [fine0_d] dac_${fine0}
Rout_fine0 fine0_d fine0_l {1000*res_scale}
Cw_fine0_l fine0_l 0 {0.15f*cap_scale}
Adac_pw1 [dpw1] [pw1_d] dac_${pw1}
Rout_pw1 pw1_d pw1_l {1000*res_scale}
Cw_pw1_l pw1_l 0 {0.15f*cap_scale}
Adac_pw0 [dpw0] [pw0_d] dac_${pw0}
Rout_pw0 pw0_d pw0_l {1000*res_scale}
Cw_pw0_l pw0_l 0 {0.15f*cap_scale}
Adac_trim5 [dtrim5] [trim5_d] dac_${trim5}
Rout_trim5 trim5_d trim5_l {1000*res_scale}
Cw_trim5_l trim5_l 0 {0.15f*cap_scale}
Adac_trim4 [dtrim4] [trim4_d] dac_${trim4}
Rout_trim4 trim4_d trim4_l {1000*res_scale}
Cw_trim4_l trim4_l 0 {0.15f*cap_scale}
Adac_trim3 [dtrim3] [trim3_d] dac_${trim3}
Rout_trim3 trim3_d trim3_l {1000*res_scale}
Cw_trim3_l trim3_l 0 {0.15f*cap_scale}
Adac_trim2 [dtrim2] [trim2_d] dac_${trim2}
Rout_trim2 trim2_d trim2_l {1000*res_scale}
Cw_trim2_l trim2_l 0 {0.15f*cap_scale}
Adac_trim1 [dtrim1] [trim1_d] dac_${trim1}
Rout_trim1 trim1_d trim1_l {1000*res_scale}
Cw_trim1_l trim1_l 0 {0.15f*cap_scale}
Adac_trim0 [dtrim0] [trim0_d] dac_${trim0}
Rout_trim0 trim0_d trim0_l {1000*res_scale}
Cw_trim0_l trim0_l 0 {0.15f*cap_scale}
