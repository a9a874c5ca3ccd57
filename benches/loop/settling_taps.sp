.subckt settling_taps ph0 ph5 ph7 ph2 strobe d_main d_pol vdd vss

* PHASE BUFFERS
Xbuf0 ph0 ph5 bph0 vdd vss phase_buf
Xbuf5 ph5 ph0 bph5 vdd vss phase_buf
Xbuf7 ph7 ph2 bph7 vdd vss phase_buf
Xbuf2 ph2 ph7 bph2 vdd vss phase_buf

* DETECTORS
Xpd_main bph0 bph5 strobe d_main vdd vss bbpd
Xpd_pol bph7 bph2 strobe d_pol vdd vss bbpd

* CORE LOADS
* Each buffered phase also drives a prescaler clock input and the closed output gate, as in the core.
Xpre0 bph0 vdd vss prescaler_input
Xgate0 bph0 vdd vss out_gate_input
Xpre5 bph5 vdd vss prescaler_input
Xgate5 bph5 vdd vss out_gate_input
Xpre7 bph7 vdd vss prescaler_input
Xgate7 bph7 vdd vss out_gate_input
Xpre2 bph2 vdd vss prescaler_input
Xgate2 bph2 vdd vss out_gate_input

* WIRE LOADS
Cw_bph0 bph0 vss {0.15f*cap_scale}
Cw_bph5 bph5 vss {0.15f*cap_scale}
Cw_bph7 bph7 vss {0.15f*cap_scale}
Cw_bph2 bph2 vss {0.15f*cap_scale}
.ends settling_taps
