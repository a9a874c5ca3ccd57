* loop model, reference phase step of ${step_ui} UI
.include "${header}"
.option reltol=1e-4
.param f_ref=${f_ref}
Vdd vdd 0 {vdd}
Vtemp temp 0 ${temperature}

* REFERENCE
* The reference only clocks the logic here, and its long edges cut the time step less.
Vref clk_ref 0 PULSE(0 {vdd} ${ref_delay} ${ref_edge} ${ref_edge} ${ref_high} ${ref_period})

* PHASE STEP
* The model's pulses and strobes keep their times, so the reference's step is a kick of the ring's
* phase against them, through the noise input, ending before the strobe of the first moved pulse.
Vstep noise 0 PWL(${kick})

* RING
.model ring ilo_model
${parameters}
Nring clk_div clk_mod d_main d_pol phase clean inj_en_l temp noise band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l vdd 0 ring

* LOGIC
* The transistor run's logic and start in lock, with the same wake edge in reset.
.include "${logic}"
Vrst rst_n 0 PWL(0 0 0.5n 0 0.52n {vdd})
Vwake wake 0 PWL(0 0 1p 0 2p {vdd} 12p {vdd} 13p 0)
.model wake_or d_or(rise_delay=1p fall_delay=1p)
Aadc [clk_ref clk_div clk_mod rst_n d_main d_pol wake] [dclk_ref_in dclk_div dclk_mod drst_n dd_main dd_pol dwake] adc
Awake [dclk_ref_in dwake] dclk_ref wake_or

.tran ${step} ${stop}
.control
pre_osdi ${osdi}
set num_threads=1
run
rusage all
write model.raw v(phase) v(inj_en_l) v(clk_ref)
+ v(fine0_l) v(fine1_l) v(fine2_l) v(fine3_l) v(fine4_l) v(fine5_l) v(fine6_l)
+ v(trim0_l) v(trim1_l) v(trim2_l) v(trim3_l) v(trim4_l) v(trim5_l)
quit
.endc
.end
