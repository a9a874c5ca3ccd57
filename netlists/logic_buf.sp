.subckt logic_buf inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l inj_en pw0 pw1 out_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 trim0 trim1 trim2 trim3 trim4 trim5 ref_in clk_ref div clk_div vdd vss

* LOGIC TO ANALOG
xb_inj_en vss vdd inj_en_l inj_en BUFx2_ASAP7_75t_R
xb_pw0 vss vdd pw0_l pw0 BUFx2_ASAP7_75t_R
xb_pw1 vss vdd pw1_l pw1 BUFx2_ASAP7_75t_R
xb_out_en vss vdd out_en_l out_en BUFx2_ASAP7_75t_R
xb_band0 vss vdd band0_l band0 BUFx2_ASAP7_75t_R
xb_band1 vss vdd band1_l band1 BUFx2_ASAP7_75t_R
xb_band2 vss vdd band2_l band2 BUFx2_ASAP7_75t_R
xb_band3 vss vdd band3_l band3 BUFx2_ASAP7_75t_R
xb_band4 vss vdd band4_l band4 BUFx2_ASAP7_75t_R
xb_fine0 vss vdd fine0_l fine0 BUFx2_ASAP7_75t_R
xb_fine1 vss vdd fine1_l fine1 BUFx2_ASAP7_75t_R
xb_fine2 vss vdd fine2_l fine2 BUFx2_ASAP7_75t_R
xb_fine3 vss vdd fine3_l fine3 BUFx2_ASAP7_75t_R
xb_fine4 vss vdd fine4_l fine4 BUFx2_ASAP7_75t_R
xb_fine5 vss vdd fine5_l fine5 BUFx2_ASAP7_75t_R
xb_fine6 vss vdd fine6_l fine6 BUFx2_ASAP7_75t_R
xb_trim0 vss vdd trim0_l trim0 BUFx2_ASAP7_75t_R
xb_trim1 vss vdd trim1_l trim1 BUFx2_ASAP7_75t_R
xb_trim2 vss vdd trim2_l trim2 BUFx2_ASAP7_75t_R
xb_trim3 vss vdd trim3_l trim3 BUFx2_ASAP7_75t_R
xb_trim4 vss vdd trim4_l trim4 BUFx2_ASAP7_75t_R
xb_trim5 vss vdd trim5_l trim5 BUFx2_ASAP7_75t_R

* CLOCKS TO LOGIC
xb_ref vss vdd ref_in clk_ref BUFx2_ASAP7_75t_R
xb_div vss vdd div clk_div BUFx2_ASAP7_75t_R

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
.ends logic_buf
