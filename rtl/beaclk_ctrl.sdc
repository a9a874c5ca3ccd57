# Constraints of beaclk_ctrl for the ASAP7 flow, in the libraries' units.
set_cmd_units -time ps -capacitance fF

# CLOCKS
# clk_div and clk_mod are timed at the ring's fastest setting, which the band
# search reaches: 5.84 GHz at ff in the oscillator bench, so 730 MHz for ring/8
# and 1460 MHz for ring/4.
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name clk_div -period 1369.9 [get_ports clk_div]
create_clock -name clk_mod -period 684.9 [get_ports clk_mod]

# The three clocks have no fixed phase. Every crossing between them goes through
# a synchroniser, a Gray count, a value held across the capture or an
# asynchronous set or clear.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div] -group [get_clocks clk_mod]

# Every reference edge clears one of the injection watchdog's two counts through
# its asynchronous clear. The clear is a level held for a whole reference period,
# and the count's stages resolve its release as a synchroniser chain would.
set_false_path -from [get_clocks clk_ref] -to [get_cells {u_inj_watchdog.count_even* u_inj_watchdog.count_odd*}]

# ASYNCHRONOUS INPUTS
# The reset is synchronised in each domain, and the test straps hold still through a run.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {test_preset test_out_en test_gear[*] test_gain[*] test_band[*] test_fine[*] test_frac[*] test_pw[*] test_trim[*] test_lock test_long}]

# ASYNCHRONOUS OUTPUTS
# The output gate retimes out_en on a ring phase, and the status pins are read as levels.
set_false_path -to [get_ports {out_en lock lor cal_fail}]

# REFERENCE-TIMED PORTS
set_input_delay -clock clk_ref -max 1000 [get_ports {d_main d_pol}]
set_input_delay -clock clk_ref -min 0 [get_ports {d_main d_pol}]
set_input_delay -clock clk_ref 800 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

set_output_delay -clock clk_ref 1000 [get_ports {inj_en band[*] pw[*] trim[*]}]
set_output_delay -clock clk_ref 800 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_mod 0 [get_ports {fine[*]}]

set_load 0.66 [all_outputs]
