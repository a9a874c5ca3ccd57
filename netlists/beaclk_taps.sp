.subckt beaclk_taps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 strobe out_en div mod d_main d_pol
+ ph_out0 ph_out1 ph_out2 ph_out3 ph_out4 ph_out5 ph_out6 ph_out7 ph_out8 ph_out9 vdd vss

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

* OUTPUT GATE
Xgate bph0 bph1 bph2 bph3 bph4 bph5 bph6 bph7 bph8 bph9 out_en
+ ph_out0 ph_out1 ph_out2 ph_out3 ph_out4 ph_out5 ph_out6 ph_out7 ph_out8 ph_out9 vdd vss out_gate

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
.ends beaclk_taps
