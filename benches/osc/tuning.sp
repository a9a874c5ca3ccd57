osc free-running ring, one chain of band and fine codes
.include "${header}"
.include "${netlist}"
.include "${ring}"
${temperature}

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* RING
* Injection held off, as between reference edges, through the pulse generator's output resistance.
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 inj injb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vring vdd_ring 0 ring_osc
Vinj inj_drive 0 0
Rinj inj_drive inj {1k*res_scale}
Vinjb injb_drive 0 {vdd}
Rinjb injb_drive injb {1k*res_scale}
Cw_inj inj 0 {0.15f*cap_scale}
Cw_injb injb 0 {0.15f*cap_scale}

* CODES
* Each bit comes through a buffer-like 1 kOhm with 20 ps edges. A bare source on a gate can
* stall Newton at a bit edge, so no gate here is driven by a source directly.
${codes}

* PHASE BUFFERS
* Each output carries about one output-gate input and one tap.
Xbuf0 ph0 ph5 bph0 vdd_buf 0 phase_buf
Xbuf1 ph1 ph6 bph1 vdd_buf 0 phase_buf
Xbuf2 ph2 ph7 bph2 vdd_buf 0 phase_buf
Xbuf3 ph3 ph8 bph3 vdd_buf 0 phase_buf
Xbuf4 ph4 ph9 bph4 vdd_buf 0 phase_buf
Xbuf5 ph5 ph0 bph5 vdd_buf 0 phase_buf
Xbuf6 ph6 ph1 bph6 vdd_buf 0 phase_buf
Xbuf7 ph7 ph2 bph7 vdd_buf 0 phase_buf
Xbuf8 ph8 ph3 bph8 vdd_buf 0 phase_buf
Xbuf9 ph9 ph4 bph9 vdd_buf 0 phase_buf
Cl0 bph0 0 {1.15f*cap_scale}
Cl1 bph1 0 {1.15f*cap_scale}
Cl2 bph2 0 {1.15f*cap_scale}
Cl3 bph3 0 {1.15f*cap_scale}
Cl4 bph4 0 {1.15f*cap_scale}
Cl5 bph5 0 {1.15f*cap_scale}
Cl6 bph6 0 {1.15f*cap_scale}
Cl7 bph7 0 {1.15f*cap_scale}
Cl8 bph8 0 {1.15f*cap_scale}
Cl9 bph9 0 {1.15f*cap_scale}

* START
* A 1 fC differential kick moves the ring off its metastable point in a run from the operating
* point. A run that starts at the running vring also sets two stages to their logic levels.
* vring starts at its running value there, because the bias filter would otherwise take
* several ns to recover from the jump.
Ikick ph5 ph0 pwl(0 0 10p 50u 30p 50u 40p 0)
${initial}

* Plain Newton from zero can reach a bias where the device model returns NaN, so the
* operating point starts with gmin stepping.
.option noopiter

.tran ${step} ${stop}
.save ${vectors}
.control
set num_threads=1
run
write ${output} ${vectors}
rusage time
quit
.endc
.end
