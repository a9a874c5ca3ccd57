.subckt beaclk_core ref_in clk_ref clk_div clk_mod d_main d_pol
+ inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l
+ trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l
+ ph_out0 ph_out1 ph_out2 ph_out3 ph_out4 ph_out5 ph_out6 ph_out7 ph_out8 ph_out9 vdd vss

* LOGIC INTERFACE
Xlogic inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l
+ inj_en pw0 pw1 out_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 trim0 trim1 trim2 trim3 trim4 trim5
+ ref_in clk_ref div clk_div mod clk_mod vdd vss logic_buf

* INJECTION
Xbias vbn vdd vss pg_bias
Xpulse ref_in inj injb strobe inj_en pw0 pw1 trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss pulse_gen

* RING
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 inj injb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd vss ring_osc

* PHASE TAPS
Xtaps ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 strobe out_en div mod d_main d_pol
+ ph_out0 ph_out1 ph_out2 ph_out3 ph_out4 ph_out5 ph_out6 ph_out7 ph_out8 ph_out9 vdd vss beaclk_taps

* WIRE LOADS
Cw_vbn vbn vss {0.15f*cap_scale}
Cw_inj inj vss {0.15f*cap_scale}
Cw_injb injb vss {0.15f*cap_scale}
Cw_strobe strobe vss {0.15f*cap_scale}
.ends beaclk_core
