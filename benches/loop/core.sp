* CORE
Xcore ref_in clk_ref clk_div clk_mod d_main d_pol inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 beaclk_core

* OUTPUT LOADS
Cout0 q0 0 {20f*cap_scale}
Cout1 q1 0 {20f*cap_scale}
Cout2 q2 0 {20f*cap_scale}
Cout3 q3 0 {20f*cap_scale}
Cout4 q4 0 {20f*cap_scale}
Cout5 q5 0 {20f*cap_scale}
Cout6 q6 0 {20f*cap_scale}
Cout7 q7 0 {20f*cap_scale}
Cout8 q8 0 {20f*cap_scale}
Cout9 q9 0 {20f*cap_scale}
