FTL smoke test of the controller logic through d_cosim

* CLOCKS
* reference edge k at 1 ns + 4 ns k; clk_div (ring/8) and clk_mod (ring/4) of a 4 GHz ring rise together
Vclk_ref clk_ref 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)
Vclk_div clk_div 0 PULSE(0 0.7 0.3n 20p 20p 0.98n 2n)
Vclk_mod clk_mod 0 PULSE(0 0.7 0.3n 20p 20p 0.48n 1n)

* RESET
* released for a section at one LSB a decision, then asserted again before a
* section at 2^-12 LSB
Vrst_n rst_n 0 PWL(0 0 20.5n 0 20.52n 0.7 202.5n 0.7 202.52n 0 220.5n 0 220.52n 0.7)

* DETECTOR
* Latch outputs move 0.3 ns after the reference edge, as behind the strobe.
* The first section's gap decisions go early, late, then early and late in the
* falling-edge lock, each ordinary decision against the next gap decision. The
* second alternates every cycle so that the integrator holds.
Vmain main 0 PWL(0 0.7 41.3n 0.7 41.32n 0 45.3n 0 45.32n 0.7 49.3n 0.7 49.32n 0
+ 61.3n 0 61.32n 0.7 65.3n 0.7 65.32n 0 77.3n 0 77.32n 0.7 93.3n 0.7 93.32n 0
+ 97.3n 0 97.32n 0.7 109.3n 0.7 109.32n 0 121.3n 0 121.32n 0.7 125.3n 0.7 125.32n 0
+ 129.3n 0 129.32n 0.7 141.3n 0.7 141.32n 0 145.3n 0 145.32n 0.7 157.3n 0.7 157.32n 0
+ 173.3n 0 173.32n 0.7 177.3n 0.7 177.32n 0 189.3n 0 189.32n 0.7
+ 225.3n 0.7 225.32n 0 229.3n 0 229.32n 0.7 233.3n 0.7 r=225.3n)
Vpol pol 0 PWL(0 0.7 121.3n 0.7 121.32n 0 204n 0 204.02n 0.7)

* SECOND SECTION SETTINGS
* gain 0 (one LSB a decision) in the first section, 12 in the second
Vgain gain 0 PWL(0 0 204n 0 204.02n 0.7)
Vfrac frac 0 PWL(0 0 204n 0 204.02n 0.7)

* BRIDGES
Aadc [clk_ref clk_div clk_mod rst_n main pol gain frac] [d_clk_ref d_clk_div d_clk_mod d_rst_n d_main d_pol d_gain d_frac] adc
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)
Aone d_one one
Azero d_zero zero
.model one d_pullup
.model zero d_pulldown

* LOGIC
* test mode in the tracking gear, so that the FTL hold does not apply; gain 0
* then 12, preset band 11, preset fine 37, preset fraction 0 then 22/32, pw_trim 2,
* strobe trim 32, neither lock start nor long skip period
Actrl [d_clk_ref d_clk_div d_clk_mod d_rst_n d_main d_pol d_one d_one d_one d_one
+ d_gain d_gain d_zero d_zero
+ d_zero d_one d_zero d_one d_one
+ d_zero d_one d_zero d_zero d_one d_zero d_one
+ d_frac d_zero d_frac d_frac d_zero
+ d_one d_zero
+ d_one d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero]
+ [inj_en out_en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pw1 pw0
+ trim5 trim4 trim3 trim2 trim1 trim0] ctrl
.model ctrl d_cosim(simulation="build/cosim/beaclk_cosim.so" delay=50p)

.tran 10p 1290n

.control
set num_threads=1
run
eprvcd d_clk_ref d_clk_div d_clk_mod d_rst_n inj_en out_en band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 pw1 pw0 > build/cosim/ftl_smoke.vcd
quit
.endc

.end
