.subckt logic_buffer in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=2 ; first stage of the kit's BUFx2, a light load on the logic's output
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=6 ; the kit cell's two 3-fin fingers, for its edges into the code wires
Np2 out mid vdd vdd pmos_rvt l=20n nfin=6
Cw_mid mid vss {0.15f*cap_scale}
.ends logic_buffer

.subckt logic_buf inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l inj_en pw0 pw1 out_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 trim0 trim1 trim2 trim3 trim4 trim5 ref_in clk_ref div clk_div mod clk_mod vdd vss

* LOGIC TO ANALOG
xb_inj_en inj_en_l inj_en vdd vss logic_buffer
xb_pw0 pw0_l pw0 vdd vss logic_buffer
xb_pw1 pw1_l pw1 vdd vss logic_buffer
xb_out_en out_en_l out_en vdd vss logic_buffer
xb_band0 band0_l band0 vdd vss logic_buffer
xb_band1 band1_l band1 vdd vss logic_buffer
xb_band2 band2_l band2 vdd vss logic_buffer
xb_band3 band3_l band3 vdd vss logic_buffer
xb_band4 band4_l band4 vdd vss logic_buffer
xb_fine0 fine0_l fine0 vdd vss logic_buffer
xb_fine1 fine1_l fine1 vdd vss logic_buffer
xb_fine2 fine2_l fine2 vdd vss logic_buffer
xb_fine3 fine3_l fine3 vdd vss logic_buffer
xb_fine4 fine4_l fine4 vdd vss logic_buffer
xb_fine5 fine5_l fine5 vdd vss logic_buffer
xb_fine6 fine6_l fine6 vdd vss logic_buffer
xb_trim0 trim0_l trim0 vdd vss logic_buffer
xb_trim1 trim1_l trim1 vdd vss logic_buffer
xb_trim2 trim2_l trim2 vdd vss logic_buffer
xb_trim3 trim3_l trim3 vdd vss logic_buffer
xb_trim4 trim4_l trim4 vdd vss logic_buffer
xb_trim5 trim5_l trim5 vdd vss logic_buffer

* CLOCKS TO LOGIC
xb_ref ref_in clk_ref vdd vss logic_buffer
xb_div div clk_div vdd vss logic_buffer
xb_mod mod clk_mod vdd vss logic_buffer

* WIRE LOADS
Cw_inj_en inj_en vss {0.15f*cap_scale}
Cw_pw0 pw0 vss {0.15f*cap_scale}
Cw_pw1 pw1 vss {0.15f*cap_scale}
Cw_out_en out_en vss {0.15f*cap_scale}
Cw_band0 band0 vss {0.15f*cap_scale}
Cw_band1 band1 vss {0.15f*cap_scale}
Cw_band2 band2 vss {0.15f*cap_scale}
Cw_band3 band3 vss {0.15f*cap_scale}
Cw_band4 band4 vss {0.15f*cap_scale}
Cw_fine0 fine0 vss {0.15f*cap_scale}
Cw_fine1 fine1 vss {0.15f*cap_scale}
Cw_fine2 fine2 vss {0.15f*cap_scale}
Cw_fine3 fine3 vss {0.15f*cap_scale}
Cw_fine4 fine4 vss {0.15f*cap_scale}
Cw_fine5 fine5 vss {0.15f*cap_scale}
Cw_fine6 fine6 vss {0.15f*cap_scale}
Cw_trim0 trim0 vss {0.15f*cap_scale}
Cw_trim1 trim1 vss {0.15f*cap_scale}
Cw_trim2 trim2 vss {0.15f*cap_scale}
Cw_trim3 trim3 vss {0.15f*cap_scale}
Cw_trim4 trim4 vss {0.15f*cap_scale}
Cw_trim5 trim5 vss {0.15f*cap_scale}
Cw_clk_ref clk_ref vss {0.15f*cap_scale}
Cw_clk_div clk_div vss {0.15f*cap_scale}
Cw_clk_mod clk_mod vss {0.15f*cap_scale}
.ends logic_buf
