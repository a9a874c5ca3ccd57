d_cosim bit order check with a counter

* STIMULUS
Vclk clk 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)
Vclear clear_n 0 PWL(0 0 10.5n 0 10.52n 0.7)
Vinc1 inc1 0 0
Vinc0 inc0 0 0.7
Rclk clk 0 1meg
Rclear clear_n 0 1meg
Rinc1 inc1 0 1meg
Rinc0 inc0 0 1meg

* BRIDGES
Aadc [clk clear_n inc1 inc0] [d_clk d_clear_n d_inc1 d_inc0] adc
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)

* COUNTER
* first node of each list is the most significant bit of the vector
Acounter [d_clk d_clear_n d_inc1 d_inc0] [q5 q4 q3 q2 q1 q0 m1 m0] counter
.model counter d_cosim(simulation="build/cosim/logic_counter.so" delay=50p)

.tran 10p 120n

.control
set num_threads=1
run
eprvcd d_clk d_clear_n q5 q4 q3 q2 q1 q0 m1 m0 > build/cosim/order_check.vcd
quit
.endc

.end
