# Constraints of beaclk_ctrl for the ASAP7 flow in ps and fF, not yet read by any flow run.
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name clk_div -period 1379.3 [get_ports clk_div]
create_clock -name clk_mod -period 689.7 [get_ports clk_mod]

set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div] -group [get_clocks clk_mod]

set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {test_preset test_out_en test_gear[*] test_gain[*] test_band[*] test_fine[*] test_frac[*] test_pw[*] test_trim[*] test_lock test_long}]
set_false_path -to [get_ports {out_en lock lor cal_fail}]

set_input_delay -clock clk_ref -max 1000 [get_ports {d_main d_pol}]
set_input_delay -clock clk_ref -min 0 [get_ports {d_main d_pol}]
set_input_delay -clock clk_ref 800 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

set_output_delay -clock clk_ref 1000 [get_ports {inj_en band[*] pw[*] trim[*]}]
set_output_delay -clock clk_ref 800 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_mod 0 [get_ports {fine[*]}]

set_load 0.66 [all_outputs]
