Bit order check of the model wrapper through d_cosim

* CLOCKS
* reference edge k at 1 ns + 4 ns k, stopped after STOP_REF; clk_div 0.1 % below N = 18, and
* clk_mod of the same ring rising with it
Vclk_ref ref_raw 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)
Vref_run ref_run 0 PWL(0 0.7 {STOP_REF} 0.7 {STOP_REF+20p} 0)
.param STOP_REF=5000n
Vclk_div clk_div 0 PULSE(0 0.7 0.3n 20p 20p {0.5*DIV_PERIOD-20p} {DIV_PERIOD})
Vclk_mod clk_mod 0 PULSE(0 0.7 0.3n 20p 20p {0.25*DIV_PERIOD-20p} {0.5*DIV_PERIOD})
.param DIV_PERIOD=1.7796n

* RESET AND DETECTOR
* d_main changes with every ninth reference cycle, so that the gap decisions
* (one in four) come in pairs of each sign, and each change is a reversal of
* the FTL's gears. The changes walk through the skip pattern, so that half of
* them fall between a gap decision and the ordinary decision before it, and
* the FTL's steps alternate in sign.
Vrst_n rst_n 0 PWL(0 0 20.5n 0 20.52n 0.7)
Vmain main 0 PULSE(0 0.7 1.3n 20p 20p 35.98n 72n)
Vpol pol 0 0.7

* BRIDGES
Aadc [ref_raw ref_run clk_div clk_mod rst_n main pol] [d_ref_raw d_ref_run d_clk_div d_clk_mod d_rst_n d_main d_pol] adc
Aref [d_ref_raw d_ref_run] d_clk_ref gate
.model gate d_and(rise_delay=1p fall_delay=1p)
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)
Aone d_one one
Azero d_zero zero
.model one d_pullup
.model zero d_pulldown

* LOGIC
* ndiv strap 18
Actrl [d_clk_ref d_clk_div d_clk_mod d_rst_n d_main d_pol d_one d_zero d_zero d_one d_zero]
+ [inj_en out_en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pw1 pw0 lock lor cal_fail
+ trim5 trim4 trim3 trim2 trim1 trim0] ctrl
.model ctrl d_cosim(simulation="build/cosim/beaclk_model_cosim.so" delay=50p)

.tran 10p 5200n

.control
set num_threads=1
run
eprvcd d_clk_ref d_clk_div d_rst_n inj_en out_en band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 pw1 pw0 lock lor cal_fail > build/cosim/model_order.vcd
quit
.endc

.end
