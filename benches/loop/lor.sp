* loss of reference
.include "${header}"
.include "${cells}"
${options}
.include "${netlists}/ring_osc.sp"
.include "${netlists}/beaclk_core.sp"
.include "${netlists}/beaclk_taps.sp"
.options klu
Vdd vdd 0 {vdd}

* REFERENCE
* CMOS edges of 25 ps through 100 ohm, stopped for some edges and returned off phase
Vref ref_src 0 ${reference}
Rref ref_src ref_in {100*res_scale}
Cref ref_in 0 {0.15f*cap_scale}

.include "${decks}/core.sp"

* LOGIC
.include "${logic}"
* As in the transistor runs, the logic starts with its synchronised reset low and a wake edge on its
* clk_ref loads the presets 70 ps into the run. The reset ends before the first reference edge,
* which is then the skip pattern's first edge and injects.
Vrst rst_n 0 PWL(0 0 0.5n 0 0.52n {vdd})
Vwake wake 0 PWL(0 0 1p 0 2p {vdd} 12p {vdd} 13p 0)
.model wake_or d_or(rise_delay=1p fall_delay=1p)
Aadc [clk_ref clk_div clk_mod rst_n d_main d_pol wake] [dclk_ref_in dclk_div dclk_mod drst_n dd_main dd_pol dwake] adc
Awake [dclk_ref_in dwake] dclk_ref wake_or

* STATUS
* The status outputs drive only their wire loads.
Adac_lock [dlock] [lock_l] dac_low
Cw_lock_l lock_l 0 {0.15f*cap_scale}
Adac_lor [dlor] [lor_l] dac_low
Cw_lor_l lor_l 0 {0.15f*cap_scale}

* START
* Every node starts from the core's running state, with the codes at the run's presets.
${initial}
.tran ${step} ${stop}
.control
set num_threads=1
run
rusage all
write lor.raw v(ref_in) v(lor_l) v(lock_l) v(out_en_l) v(inj_en_l) v(xcore.ph0) v(xcore.ph5) v(xcore.inj) v(xcore.injb)
+ v(clk_div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
quit
.endc
.end
