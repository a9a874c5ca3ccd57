Run time of the closed transistor loop
======================================

The whole analog deck (netlists/beaclk_core.sp with its leaf cells) holds 725 BSIM-CMG devices: 178 in the ring with its banks and bias, 222 in the output gate, 108 in the kit buffers between logic and transistors, 50 in the pulse generator, 35 in the prescaler, 31 in each detector and 40 in the phase buffers, plus the tap dummies. The logic adds nothing to the device count, since it runs through d_cosim.

Measured speed
--------------

A run of the whole deck at tt, injection on and the ring kicked from the operating point, covered 3 ns in 45 s of transient CPU after a 23 s operating point. The step was bounded at 1 ps, and ngspice took 3.1 Newton iterations a step at about 11 µs a device evaluation. That is 15 s a nanosecond, or 60 s a reference cycle, on one thread.

The settling run of the loop bench (the behavioural ring, transistor injection, detectors and their buffers, and the logic) took 997 s of CPU for 76 reference cycles at tt with a 1 ps step bound. The ten-cycle transistor run was not completed in this session (see the pending list), so the figure at ss that the plan asks for is still to be recorded. From the tt rate, ten cycles of the whole deck take about 10 minutes on one thread.

What follows
------------

A closed loop on transistors from preset codes and a phase error needs the settling of the injection (a few cycles at beta near 0.5), a settling margin for the FTL and the 64 measured cycles of the lock rows, about 76 reference cycles in all. At 60 s a cycle that is 76 minutes at tt, and more at ss, well over the 30 minutes a corner at which the specification asks for two runs. The loop bench therefore uses the two-run form:

- The settling run has the behavioural ring and divider (model/ring_behav.va), fitted at the same corner from transistor runs made by the same bench: a ring sweep for the frequency against the fine code, and single transistor injections 0.1 UI early and late for the injection strength and its neutral point. The pulse generator, its bias, the four phase buffers that feed the detectors and both detectors are transistors, and the logic runs through d_cosim. It covers 76 reference cycles with a 1 ps step bound, and its figures are freq_error_ppm, phase_drift_ps and the settling_* figures.
- The transistor run has every analog block as transistors and the logic through d_cosim, and covers ten reference cycles. It starts at the code the settling run left, less one LSB, with the first reference edge placed so that its pulse meets the ring's crossing at the neutral point, so it starts in lock. Its figures are the transistor_* figures (edges a cycle, detector decisions and the direction of the fine code), spur_dbc and power_mw.

Each figure in the documents names the run that made it.
