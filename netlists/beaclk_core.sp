.subckt beaclk_core ref_in clk_ref clk_div d_main d_pol
+ inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l
+ trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l
+ ph_out0 ph_out1 ph_out2 ph_out3 ph_out4 ph_out5 ph_out6 ph_out7 ph_out8 ph_out9 vdd vss

* LOGIC INTERFACE
Xlogic inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l
+ inj_en pw0 pw1 out_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 trim0 trim1 trim2 trim3 trim4 trim5
+ ref_in clk_ref div clk_div vdd vss logic_buf

* INJECTION
Xbias vbn vdd vss pg_bias
Xpulse ref_in inj injb strobe inj_en pw0 pw1 trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss pulse_gen

* RING
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 inj injb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd vss ring_osc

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

* TAPS
* The main detector reads the injected stage, the polarity detector the pair a quarter period away.
Xpd_main bph0 bph5 strobe d_main vdd vss bbpd
Xpd_pol bph7 bph2 strobe d_pol vdd vss bbpd
Xdiv bph4 div vdd vss prescaler

* TAP DUMMIES
* Every buffer output carries one detector input and one prescaler clock input, real or dummy.
* ph3 drives the output gate's retiming flops, which load it as much as the prescaler clock.
Ndp0 vdd bph0 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn0 vss bph0 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp1 vdd bph1 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn1 vss bph1 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp2 vdd bph2 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn2 vss bph2 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp5 vdd bph5 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn5 vss bph5 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp6 vdd bph6 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn6 vss bph6 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp7 vdd bph7 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn7 vss bph7 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp8 vdd bph8 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn8 vss bph8 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndp9 vdd bph9 vdd vdd pmos_rvt l=20n nfin=4 ; prescaler clock input, p side
Ndn9 vss bph9 vss vss nmos_rvt l=20n nfin=3 ; prescaler clock input, n side
Ndd1 vss bph1 vss vss nmos_lvt l=40n nfin=2 ; detector input device
Ndd3 vss bph3 vss vss nmos_lvt l=40n nfin=2 ; detector input device
Ndd4 vss bph4 vss vss nmos_lvt l=40n nfin=2 ; detector input device
Ndd6 vss bph6 vss vss nmos_lvt l=40n nfin=2 ; detector input device
Ndd8 vss bph8 vss vss nmos_lvt l=40n nfin=2 ; detector input device
Ndd9 vss bph9 vss vss nmos_lvt l=40n nfin=2 ; detector input device

* OUTPUT GATE
Xgate bph0 bph1 bph2 bph3 bph4 bph5 bph6 bph7 bph8 bph9 out_en
+ ph_out0 ph_out1 ph_out2 ph_out3 ph_out4 ph_out5 ph_out6 ph_out7 ph_out8 ph_out9 vdd vss out_gate

* WIRE LOADS
Cw_vbn vbn vss {0.15f*cap_scale}
Cw_inj inj vss {0.15f*cap_scale}
Cw_injb injb vss {0.15f*cap_scale}
Cw_strobe strobe vss {0.15f*cap_scale}
Cw_div div vss {0.15f*cap_scale}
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
.ends beaclk_core
