.subckt beaclk_core_fit ref_in clk_ref clk_div clk_mod d_main d_pol
+ inj_en_l band4_l band3_l band2_l band1_l band0_l
+ fine6_l fine5_l fine4_l fine3_l fine2_l fine1_l fine0_l
+ pw1_l pw0_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l vdd vss

* CODE BUFFER LOADS
* Each static code buffer is its output resistance and capacitance at its held level, measured at
* the corner with its cap_scale, so neither carries a scale of its own.
Rb_inj_en inj_en_l inj_en {rb_inj_en}
Cb_inj_en inj_en vss {cb_inj_en}
Cw_inj_en inj_en vss {0.15f*cap_scale}
Rb_band4 band4_l band4 {rb_band4}
Cb_band4 band4 vss {cb_band4}
Cw_band4 band4 vss {0.15f*cap_scale}
Rb_band3 band3_l band3 {rb_band3}
Cb_band3 band3 vss {cb_band3}
Cw_band3 band3 vss {0.15f*cap_scale}
Rb_band2 band2_l band2 {rb_band2}
Cb_band2 band2 vss {cb_band2}
Cw_band2 band2 vss {0.15f*cap_scale}
Rb_band1 band1_l band1 {rb_band1}
Cb_band1 band1 vss {cb_band1}
Cw_band1 band1 vss {0.15f*cap_scale}
Rb_band0 band0_l band0 {rb_band0}
Cb_band0 band0 vss {cb_band0}
Cw_band0 band0 vss {0.15f*cap_scale}
Rb_fine6 fine6_l fine6 {rb_fine6}
Cb_fine6 fine6 vss {cb_fine6}
Cw_fine6 fine6 vss {0.15f*cap_scale}
Rb_fine5 fine5_l fine5 {rb_fine5}
Cb_fine5 fine5 vss {cb_fine5}
Cw_fine5 fine5 vss {0.15f*cap_scale}
Rb_fine4 fine4_l fine4 {rb_fine4}
Cb_fine4 fine4 vss {cb_fine4}
Cw_fine4 fine4 vss {0.15f*cap_scale}
Rb_fine3 fine3_l fine3 {rb_fine3}
Cb_fine3 fine3 vss {cb_fine3}
Cw_fine3 fine3 vss {0.15f*cap_scale}
Rb_fine2 fine2_l fine2 {rb_fine2}
Cb_fine2 fine2 vss {cb_fine2}
Cw_fine2 fine2 vss {0.15f*cap_scale}
Rb_fine1 fine1_l fine1 {rb_fine1}
Cb_fine1 fine1 vss {cb_fine1}
Cw_fine1 fine1 vss {0.15f*cap_scale}
Rb_fine0 fine0_l fine0 {rb_fine0}
Cb_fine0 fine0 vss {cb_fine0}
Cw_fine0 fine0 vss {0.15f*cap_scale}
Rb_pw1 pw1_l pw1 {rb_pw1}
Cb_pw1 pw1 vss {cb_pw1}
Cw_pw1 pw1 vss {0.15f*cap_scale}
Rb_pw0 pw0_l pw0 {rb_pw0}
Cb_pw0 pw0 vss {cb_pw0}
Cw_pw0 pw0 vss {0.15f*cap_scale}
Rb_trim5 trim5_l trim5 {rb_trim5}
Cb_trim5 trim5 vss {cb_trim5}
Cw_trim5 trim5 vss {0.15f*cap_scale}
Rb_trim4 trim4_l trim4 {rb_trim4}
Cb_trim4 trim4 vss {cb_trim4}
Cw_trim4 trim4 vss {0.15f*cap_scale}
Rb_trim3 trim3_l trim3 {rb_trim3}
Cb_trim3 trim3 vss {cb_trim3}
Cw_trim3 trim3 vss {0.15f*cap_scale}
Rb_trim2 trim2_l trim2 {rb_trim2}
Cb_trim2 trim2 vss {cb_trim2}
Cw_trim2 trim2 vss {0.15f*cap_scale}
Rb_trim1 trim1_l trim1 {rb_trim1}
Cb_trim1 trim1 vss {cb_trim1}
Cw_trim1 trim1 vss {0.15f*cap_scale}
Rb_trim0 trim0_l trim0 {rb_trim0}
Cb_trim0 trim0 vss {cb_trim0}
Cw_trim0 trim0 vss {0.15f*cap_scale}

* CLOCKS TO LOGIC
Xb_ref ref_in clk_ref vdd vss logic_buffer
Xb_div div clk_div vdd vss logic_buffer
Xb_mod mod clk_mod vdd vss logic_buffer
Cw_clk_ref clk_ref vss {0.15f*cap_scale}
Cw_clk_div clk_div vss {0.15f*cap_scale}
Cw_clk_mod clk_mod vss {0.15f*cap_scale}

* INJECTION
Xbias vbn vdd vss pg_bias
Xpulse ref_in inj injb strobe inj_en pw0 pw1 trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss pulse_gen

* RING
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 inj injb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd vss ring_osc

* PHASE TAPS
* The taps with the closed output gate's measured loads in place of the gate.
Xtaps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 strobe div mod d_main d_pol vdd vss beaclk_taps_fit

* WIRE LOADS
Cw_vbn vbn vss {0.15f*cap_scale}
Cw_inj inj vss {0.15f*cap_scale}
Cw_injb injb vss {0.15f*cap_scale}
Cw_strobe strobe vss {0.15f*cap_scale}
.ends beaclk_core_fit

.subckt beaclk_taps_fit ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 strobe div mod d_main d_pol vdd vss

* PHASE BUFFERS
Xbuf0 ph0 ph5 bph0 vdd vss phase_buf
Xbuf1 ph1 ph6 bph1 vdd vss phase_buf
Xbuf2 ph2 ph7 bph2 vdd vss phase_buf
Xbuf3 ph3 ph8 bph3 vdd vss phase_buf
Xbuf4 ph4 ph9 bph4 vdd vss phase_buf
Xbuf5 ph5 ph0 bph5 vdd vss phase_buf
Xbuf6 ph6 ph1 bph6 vdd vss phase_buf
Xbuf7 ph7 ph2 bph7 vdd vss phase_buf
Xbuf8 ph8 ph3 bph8 vdd vss phase_buf
Xbuf9 ph9 ph4 bph9 vdd vss phase_buf

* DETECTORS
* The main detector reads the injected stage, the polarity detector the pair a quarter period away.
Xpd_main bph0 bph5 strobe d_main vdd vss bbpd
Xpd_pol bph7 bph2 strobe d_pol vdd vss bbpd

* PRESCALER
Xdiv bph4 div mod vdd vss prescaler

* TAP DUMMIES
* Every buffered phase carries one detector input and one prescaler clock input, real or dummy.
* The output gate's retiming flops load bph3 about as much as the prescaler loads bph4, so bph3
* carries no prescaler dummy.
Xpd_dummy1 bph1 vdd vss bbpd_input
Xpd_dummy3 bph3 vdd vss bbpd_input
Xpd_dummy4 bph4 vdd vss bbpd_input
Xpd_dummy6 bph6 vdd vss bbpd_input
Xpd_dummy8 bph8 vdd vss bbpd_input
Xpd_dummy9 bph9 vdd vss bbpd_input
Xdiv_dummy0 bph0 vdd vss prescaler_input
Xdiv_dummy1 bph1 vdd vss prescaler_input
Xdiv_dummy2 bph2 vdd vss prescaler_input
Xdiv_dummy5 bph5 vdd vss prescaler_input
Xdiv_dummy6 bph6 vdd vss prescaler_input
Xdiv_dummy7 bph7 vdd vss prescaler_input
Xdiv_dummy8 bph8 vdd vss prescaler_input
Xdiv_dummy9 bph9 vdd vss prescaler_input

* CLOSED OUTPUT GATE
* Each phase input's load, measured at the corner like the buffers.
Cgate0 bph0 vss {cgate0}
Cgate1 bph1 vss {cgate1}
Cgate2 bph2 vss {cgate2}
Cgate3 bph3 vss {cgate3}
Cgate4 bph4 vss {cgate4}
Cgate5 bph5 vss {cgate5}
Cgate6 bph6 vss {cgate6}
Cgate7 bph7 vss {cgate7}
Cgate8 bph8 vss {cgate8}
Cgate9 bph9 vss {cgate9}

* WIRE LOADS
Cw_div div vss {0.15f*cap_scale}
Cw_mod mod vss {0.15f*cap_scale}
Cw_bph0 bph0 vss {0.15f*cap_scale}
Cw_bph1 bph1 vss {0.15f*cap_scale}
Cw_bph2 bph2 vss {0.15f*cap_scale}
Cw_bph3 bph3 vss {0.15f*cap_scale}
Cw_bph4 bph4 vss {0.15f*cap_scale}
Cw_bph5 bph5 vss {0.15f*cap_scale}
Cw_bph6 bph6 vss {0.15f*cap_scale}
Cw_bph7 bph7 vss {0.15f*cap_scale}
Cw_bph8 bph8 vss {0.15f*cap_scale}
Cw_bph9 bph9 vss {0.15f*cap_scale}
.ends beaclk_taps_fit
