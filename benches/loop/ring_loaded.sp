* RING
* Injection off and the codes from the deck's sources.
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 vdd band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd 0 ring_osc

* LOADED BUFFERS
* Each buffer carries a detector input, a prescaler clock input and the closed output gate's input, as
* the core's buffers do.
Xbuf0 ph0 ph5 bph0 vdd 0 phase_buf
Xdet0 bph0 vdd 0 bbpd_input
Xpre0 bph0 vdd 0 prescaler_input
Xgate0 bph0 vdd 0 out_gate_input
Cw0 bph0 0 {0.15f*cap_scale}
Xbuf1 ph1 ph6 bph1 vdd 0 phase_buf
Xdet1 bph1 vdd 0 bbpd_input
Xpre1 bph1 vdd 0 prescaler_input
Xgate1 bph1 vdd 0 out_gate_input
Cw1 bph1 0 {0.15f*cap_scale}
Xbuf2 ph2 ph7 bph2 vdd 0 phase_buf
Xdet2 bph2 vdd 0 bbpd_input
Xpre2 bph2 vdd 0 prescaler_input
Xgate2 bph2 vdd 0 out_gate_input
Cw2 bph2 0 {0.15f*cap_scale}
Xbuf3 ph3 ph8 bph3 vdd 0 phase_buf
Xdet3 bph3 vdd 0 bbpd_input
Xpre3 bph3 vdd 0 prescaler_input
Xgate3 bph3 vdd 0 out_gate_input
Cw3 bph3 0 {0.15f*cap_scale}
Xbuf4 ph4 ph9 bph4 vdd 0 phase_buf
Xdet4 bph4 vdd 0 bbpd_input
Xpre4 bph4 vdd 0 prescaler_input
Xgate4 bph4 vdd 0 out_gate_input
Cw4 bph4 0 {0.15f*cap_scale}
Xbuf5 ph5 ph0 bph5 vdd 0 phase_buf
Xdet5 bph5 vdd 0 bbpd_input
Xpre5 bph5 vdd 0 prescaler_input
Xgate5 bph5 vdd 0 out_gate_input
Cw5 bph5 0 {0.15f*cap_scale}
Xbuf6 ph6 ph1 bph6 vdd 0 phase_buf
Xdet6 bph6 vdd 0 bbpd_input
Xpre6 bph6 vdd 0 prescaler_input
Xgate6 bph6 vdd 0 out_gate_input
Cw6 bph6 0 {0.15f*cap_scale}
Xbuf7 ph7 ph2 bph7 vdd 0 phase_buf
Xdet7 bph7 vdd 0 bbpd_input
Xpre7 bph7 vdd 0 prescaler_input
Xgate7 bph7 vdd 0 out_gate_input
Cw7 bph7 0 {0.15f*cap_scale}
Xbuf8 ph8 ph3 bph8 vdd 0 phase_buf
Xdet8 bph8 vdd 0 bbpd_input
Xpre8 bph8 vdd 0 prescaler_input
Xgate8 bph8 vdd 0 out_gate_input
Cw8 bph8 0 {0.15f*cap_scale}
Xbuf9 ph9 ph4 bph9 vdd 0 phase_buf
Xdet9 bph9 vdd 0 bbpd_input
Xpre9 bph9 vdd 0 prescaler_input
Xgate9 bph9 vdd 0 out_gate_input
Cw9 bph9 0 {0.15f*cap_scale}
