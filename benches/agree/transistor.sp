* transistor run, reference phase step of ${step_ui} UI
.include "${header}"
.include "${cells}"
.include "${netlists}/ring_osc.sp"
.include "${netlists}/beaclk_core.sp"
.include "${netlists}/beaclk_taps.sp"
* KLU solves the whole core about 1.2 times faster with the same waveforms.
.options klu
.param f_ref=${f_ref}
Vdd vdd 0 {vdd}

* REFERENCE
* CMOS source with 25 ps edges through 100 ohm, every edge from the step on moved by the step
Vref ref_src 0 PWL(${reference})
Rref ref_src ref_in {100*res_scale}
Cref ref_in 0 {0.15f*cap_scale}

.include "${decks}/core.sp"

* LOGIC
.include "${logic}"
* The two-state logic starts with its synchronised reset already low, so no flop sees a reset
* edge, and until a clock edge its outputs read zero. A wake edge on the logic's clk_ref in reset
* loads the presets 70 ps into the run. The reset ends before the first reference edge, which is
* then the skip pattern's first edge.
Vrst rst_n 0 PWL(0 0 0.5n 0 0.52n {vdd})
Vwake wake 0 PWL(0 0 1p 0 2p {vdd} 12p {vdd} 13p 0)
.model wake_or d_or(rise_delay=1p fall_delay=1p)
Aadc [clk_ref clk_div clk_mod rst_n d_main d_pol wake] [dclk_ref_in dclk_div dclk_mod drst_n dd_main dd_pol dwake] adc
Awake [dclk_ref_in dwake] dclk_ref wake_or

* START
* Every node starts from the core's running state, with the codes at the run's presets.
${initial}
.tran ${step} ${stop}
.control
set num_threads=1
run
rusage all
write transistor.raw v(xcore.ph0) v(xcore.ph5) v(ref_in) v(d_main) v(d_pol) v(clk_div) v(xcore.inj) v(xcore.injb)
+ v(fine0_l) v(fine1_l) v(fine2_l) v(fine3_l) v(fine4_l) v(fine5_l) v(fine6_l)
+ v(trim0_l) v(trim1_l) v(trim2_l) v(trim3_l) v(trim4_l) v(trim5_l)
quit
.endc
.end
