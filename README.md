# beaclk

beaclk is an injection-locked ring clock multiplier for the lanes of a multi-lane serial receiver, on the ASAP7 predictive kit at 0.7 V ±5 % and -40 to 125 °C. It multiplies a 250 MHz reference by N = 14 to 18 into ten phases 36° apart at 3.5 to 4.5 GHz.

A five-stage pseudo-differential inverter ring is realigned once per reference cycle by a narrow pulse that shorts the differential outputs of stage 0. Injection locking rejects the ring's own noise up to the injection bandwidth, but only holds while the ring's free-running frequency stays within about ±0.5 % of N times the reference. A background frequency-tracking loop (FTL) keeps it there. Two sense-amplifier samplers read the ring at the injected stage at the injection instant. One reference edge in M is skipped, and the decision at the next injection, where the ring has run free for a whole period, carries the sign of the frequency error alone. The logic integrates these gap decisions onto a 7-bit fine capacitor code through a first-order delta-sigma modulator, and the other decisions onto a 6-bit strobe trim that keeps the samplers on the ring's locked phase. At balance the ring's own edge meets the injection, so injection corrects nothing and the reference spur is small. The detection of the phase shift that injection causes follows the frequency calibrators of *Self-Calibrated, Low-Jitter and Low-Reference-Spur Injection-Locked Clock Multipliers* (section 2.4, and sections 5.2 and 5.3 for the causes of the residual frequency error).

```
 ref_in ──► pulse_gen ──inj/injb──► ring_osc (5 stages, 10 nodes) ──► phase_buf ×10 ──► out_gate ──► ph_out[9:0]
              │  ▲ vbn               ▲ band[4:0] fine[6:0]                  │ bph4        ▲ out_en (retimed on ph3)
              │ pg_bias              │ (logic_buf)                          ▼             │
              └─ strobe ──► bbpd ×2 ◄── buffered ph0/ph5 and ph7/ph2     prescaler ÷4, ÷8 ──► clk_mod, clk_div
                              │ d_main, d_pol                                            │
                              └──────────────► beaclk_ctrl (SystemVerilog) ◄──────────────┘ clk_ref
```

## Results

All figures are from simulations of this configuration, and each names its run. "Transistors" means the transistor schematic with estimated wire loads, "settling run" means the loop bench's run with the behavioural ring fitted at the corner and transistor pulse generator, buffers and detectors, and "model" means the behavioural loop model with its parameters fitted from transistor block runs at the same corner. Random jitter is an estimate from simulated sensitivities and device noise. "CI run" is the clean-clone run of ``.ci/run`` on 1cdb710, with an empty HOME, which ended SIGNOFF OPEN in 83 minutes, and "sim" is ``signoff sim signoff/beaclk.toml BENCH --corner C`` of the sources named.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.490 GHz at tt, 1.944 at ss, 3.171 at ff (worst temperature end) | osc bench, CI run | transistors |
| range_high | at least 4.5 GHz | 5.163 GHz at tt, 4.546 at ss, 5.765 at ff (worst temperature end) | osc bench, CI run | transistors |
| band_overlap | at least 3 % | 9.33 % at tt, 10.41 % at ss, 8.04 % at ff | osc bench, CI run | transistors |
| prescaler_headroom | at least 1.1 | 2.39 to 2.40 at every point | osc bench, CI run | transistors |
| buffer_skew (own) | at most 2 ps | 0.38 ps at tt, 0.80 ps at ss, 0.63 ps at ff | osc bench, CI run | transistors |
| buffer_duty_low, buffer_duty_high (own) | 48 to 52 % | 49.73 to 50.39 % over all six points | osc bench, CI run | transistors |
| lock_typical | at most 50 ppm | 0.002 ppm at tt | loop bench, CI run | settling run |
| lock_settled | at most 2 ps | 0.066 ps at tt, 0.115 at ss, 0.039 ps at ff | loop bench, CI run | settling run |
| lock_corners | at most 50 ppm | 0.002 ppm at tt, 0.011 at ss, 0.674 at ff | loop bench, CI run | settling run |
| loop_code_error (own) | at most 0.5 LSB | 0.012 LSB at tt, 0.005 at ss, 0.121 LSB at ff | loop bench, CI run | settling run |
| loop_slips (own) | 0 | 0 at tt, ss and ff | loop bench, CI run | settling run |
| buffer_match (own) | at most 0.2 ps | 0.097 ps at tt, 0.118 at ss, 0.088 ps at ff | loop bench, CI run | behavioural ring driving both decks' transistor buffers |
| lock_transistor_typical, lock_transistor_corners | 0 | 0 at tt, ss and ff, every run moving its code 0.50 LSB toward the balance at the 1.25 ps bound (at 2.5 ps the ss runs gave 2, CI run of bee5299) | loop bench, CI run | transistors |
| power | at most 12 mW | 1.32 mW at tt (1.12 at ss, 1.66 at ff) | loop bench, CI run | transistors |
| ref_spur, ref_spur_stretch (at ss) | at most -32 and -35 dBc | -36.3 dBc at ss | loop bench, CI run, run at the balance at M = 16 | transistors |
| skip_tones (own, at ss) | at most -40 dBc | -41.2 dBc at ss, M = 16 | loop bench, CI run, same run | transistors |
| lock_time | at most 5 µs | 4.11 µs at tt, 3.95 µs at ss, 4.71 µs at ff (worst of N = 14, 16, 18, 100 start phases each, the trim from its reset code 26) | model bench, CI run | model with the saturating injection and the strobe's balance measured by the bench at the corner |
| ftl_bandwidth | at most 2 MHz | 0.168 MHz at tt, 0.209 MHz at ss, 0.214 MHz at ff (worst of N and of M = 4 and 16, both sides of the injection, trim running) | model bench, same runs | model |
| ftl_phase_margin | at least 50° | 88.0° at tt, 87.5° at ss, 87.5° at ff | model bench, same runs | model |
| temp_ramp | 0 cycles | 0 at tt and ss, 2481 at ff, not met: the falling ramp at N = 18 starts at 125 °C, where the search ends 0.3 % fast in about half the noise seeds and the ring slips, and it locks only after the ramp has begun (Design failures, "Open: acquisition at ff and 125 °C at N = 18") | model bench, same runs | model |
| jitter | at most 3 ps | 1.32 ps at tt, 1.60 ps at ss, 1.29 ps at ff (worst N), an estimate with every term at the output edges and the injection's small-signal share from the saturating fit | model bench, CI run | model with transistor sensitivities and device noise |
| logic_bench | 0 failures | 0 of 174 checks | logic bench, CI run | Verilator around a behavioural ring |
| logic_reset | 0 unknown outputs | 0 | logic bench, CI run | Icarus |
| detector_balance (own, outside CI) | within ±2 ps | within ±0.5 ps at the nulling code at tt, ss and ff, -40 and 125 °C, N = 14 and 18 | inject bench, sims of the recentred strobe | transistors |
| trim_spare_codes (own, outside CI) | at least 8 | 12.25 (ss, -40 °C) and more; nulling codes 12.25 to 39.5 | inject bench, sims of the recentred strobe | transistors |
| lor_latency | at most 8 periods | 5.09 periods at tt (N = 16), 5.16 at ss (N = 18), 5.58 at ff (N = 14) | lor bench, CI run | transistors |
| lor_clean_output | at least 40 % | 46.3 % at tt, 43.3 % at ss, 48.8 % at ff, over stops of one, two, three and eight missed edges returned 0.5 ring UI late and the enable swept over one period; the shortest pulse is the last in-lock injection's pull, 48.6 to 49.2 % from a quarter period after the last edge | lor bench, CI run | transistors |
| logic_setup_slack | at least 0 ns | -0.562 ns at the slow corner, not met (modulator path, see doc/failures.rst) | flow bench, CI run | routed logic, kit's stock OpenROAD flow, 5 % derate |
| logic_hold_slack | at least 0 ns | +0.021 ns at the fast corner (+0.049 at slow) | flow bench, CI run | routed logic |
| logic_routed | 0 violations | 0 | flow bench, same run | routed logic |
| model_agreement | at most 20 % | 12.0 % at tt, 14.0 % at ss, 3.9 % at ff | agree bench, CI run | the loop model with the saturating injection against the whole transistor deck after a 0.1 UI reference step |
| phase_spacing | at most 2.5 ps | not measured: the mismatch bench is not built yet | | |

The closed loop locks at tt, ss and ff. One reference edge in four is skipped until lock, and the FTL reads only the gap decision, taken at the injection after the skipped edge, where the ring has run free for a whole period, so it carries the sign of the frequency error whatever the strobe's offset. The strobe trim follows the ordinary decisions all the time, from its reset code 26, and holds its code until the FTL leaves its first gear. The settling run starts 0.25 % slow on the weak late side, in the first gear, 0.2 UI off at the first pulse, and its phase buffers carry the core's own loads, so that the trim settles where the whole core balances (buffer match within 0.12 ps). Its length follows the model's slowest lock at the corner with the earlier injection law (330, 345 and 428 cycles, plus 32); the settling run's own measured cycles show that it has settled. The ten-cycle runs of the whole transistor deck start exactly one LSB fast and slow of the settled code, with the FTL in its first gear, and each moves its code by half an LSB toward the balance with every ring and prescaler count right. At ss a run at the balance stands in lock at M = 16 over two skip periods for the spur and the skip tones. A watchdog on the ring/4 clock drops injection and the gate 1.1 to 1.5 reference periods after the last edge, so a reference that returns off phase meets neither. Every row that is not met, and every part that is not built, stands in signoff/pending with its reason, and CI prints that list. doc/failures.rst keeps the failures and their causes.

## Blocks

| Block | File | Function |
|---|---|---|
| ring_stage | netlists/ring_stage.sp | two inverters, a cross-coupled latch pair and the injection transmission gate (tied off on stages 1 to 4) |
| cap_bank | netlists/cap_bank.sp | 5-bit coarse and 7-bit fine binary switched capacitors on one ring node |
| ring_bias | netlists/ring_bias.sp | header bias whose current follows 1/R, with a 60 pF filter on the header gate |
| ring_osc | netlists/ring_osc.sp | five stages, ten banks and the header (parent) |
| pulse_gen | netlists/pulse_gen.sp | reference edge to injection pulse, and the detector strobe through two starved stages and a 6-bit trim bank |
| pg_bias | netlists/pg_bias.sp | resistor-defined bias of the pulse-width delay, with start-up |
| bbpd | netlists/bbpd.sp | StrongARM latch and SR latch clocked by the strobe |
| prescaler | netlists/prescaler.sp | three TSPC divide-by-2 stages, with the ring/4 and ring/8 outputs brought out (clk_mod, clk_div) |
| phase_buf | netlists/phase_buf.sp | PMOS pair that compares node k with node k + 5, so it switches at the ring's crossing, then two inverters |
| out_gate | netlists/out_gate.sp | two TSPC flops on ph3 that retime out_en, and ten latch-based clock gates |
| logic_buf | netlists/logic_buf.sp | two-inverter buffers, sized as the kit's BUFx2, between the logic and the transistors |
| beaclk_taps | netlists/beaclk_taps.sp | phase buffers with every load a buffered phase drives: detectors or their input dummies, prescaler input or its dummy, the gate and the wires (parent) |
| beaclk_core | netlists/beaclk_core.sp | the analog top (parent) |
| beaclk_ctrl | rtl/*.sv | sequencer, band and fine searches, skip pattern, FTL on the gap decisions with gears and delta-sigma modulator, strobe trim loop, lock, loss-of-reference watchdog, registers |
| model | model/ilo_model.va | phase-domain ring with injection for the loop model; model/ring_behav.va is the settling run's behavioural ring |

## Running

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, OpenVAF, Icarus and the ASAP7 kit under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make loop-tt` | builds the logic and the behavioural models, runs the closed loop at the typical corner and plots its lock transient into doc/lock_tt.png |
| `make test` | builds everything, runs the unit tests and then `signoff run signoff/beaclk.toml`, whole. This is what CI runs |

CI runs every bench of signoff/beaclk.toml at tt, ss and ff. `make loop CORNER=ss` runs the loop bench alone at one corner, and the benches that CI does not run (inject, path, tuning, jitter) have make targets of their own, for example `make inject CORNER=ss`. `make tuning CORNER=tt` is the osc bench with fine 64 of every band and the drift codes at the other temperature end added, which give the band step, the band drift and the ring's supply figures. `make loop-faults` applies a frozen FTL and an FTL with its sign inverted inside the logic, each to a copy of the tree, and runs the ten-cycle transistor runs at tt on each from the start record of a finished loop run (LOOP_FROM), which must miss lock_transistor_typical.

The sign-off command `signoff` is a tool that the project needs. It judges every row of the specification from the project's benches, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Documents

- doc/datasheet.rst: ports, registers and measured figures.
- doc/design_review.rst: the review of the plan and what covers each case.
- doc/frequency_plan.rst: measured ring, injection and detector numbers against the plan's budgets.
- doc/run_time.rst: the CPU of every bench, the benches outside CI and the two-run form of the loop.
- doc/failures.rst: design failures met, with cause and fix.
