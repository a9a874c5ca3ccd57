# beaclk

beaclk is an injection-locked ring clock multiplier for the lanes of a multi-lane serial receiver, on the ASAP7 predictive kit at 0.7 V ±5 % and -40 to 125 °C. It multiplies a 250 MHz reference by N = 14 to 18 into ten phases 36° apart at 3.5 to 4.5 GHz.

A five-stage pseudo-differential inverter ring is realigned once per reference cycle by a narrow pulse that shorts the differential outputs of stage 0. Injection locking rejects the ring's own noise up to the injection bandwidth, but only holds while the ring's free-running frequency stays within about ±0.5 % of N times the reference. A background frequency-tracking loop (FTL) keeps it there. Two sense-amplifier samplers read the ring at the injected stage at the injection instant, and the logic integrates their early or late decision onto a 7-bit fine capacitor code through a first-order delta-sigma modulator. At balance the ring's own edge meets the injection, so injection corrects nothing and the reference spur is small. The detection of the phase shift that injection causes follows the frequency calibrators of *Self-Calibrated, Low-Jitter and Low-Reference-Spur Injection-Locked Clock Multipliers* (section 2.4, and sections 5.2 and 5.3 for the causes of the residual frequency error).

```
 ref_in ──► pulse_gen ──inj/injb──► ring_osc (5 stages, 10 nodes) ──► phase_buf ×10 ──► out_gate ──► ph_out[9:0]
              │  ▲ vbn               ▲ band[4:0] fine[6:0]                  │ bph4        ▲ out_en (retimed on ph3)
              │ pg_bias              │ (kit buffers)                        ▼             │
              └─ strobe ──► bbpd ×2 ◄── buffered ph0/ph5 and ph7/ph2     prescaler ÷8 ──► clk_div
                              │ d_main, d_pol                                            │
                              └──────────────► beaclk_ctrl (SystemVerilog) ◄──────────────┘ clk_ref
```

## Results

All figures are from simulations of this configuration, and each names its run. "Transistors" means the transistor schematic with estimated wire loads, "settling run" means the loop bench's run with the behavioural ring fitted at the corner and transistor pulse generator, buffers and detectors, and "model" means the behavioural loop model with its parameters fitted from transistor block runs at the same corner. Random jitter is an estimate from simulated sensitivities and device noise. "CI run" is the clean-clone run of ``.ci/run`` on the committed sources.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.490 GHz at tt, 1.943 at ss, 3.171 at ff (worst temperature end) | osc bench, CI run | transistors |
| range_high | at least 4.5 GHz | 5.163 GHz at tt, 4.546 at ss, 5.765 at ff (worst temperature end) | osc bench, CI run | transistors |
| band_overlap | at least 3 % | 9.39 % at tt, 10.46 % at ss, 8.08 % at ff | osc bench, CI run | transistors |
| prescaler_headroom | at least 1.1 | 2.39 to 2.40 at every point | osc bench, CI run | transistors |
| buffer_skew (own) | at most 2 ps | 0.38 ps at tt, 0.80 ps at ss, 0.63 ps at ff | osc bench, CI run | transistors |
| buffer_duty_low, buffer_duty_high (own) | 48 to 52 % | 49.73 to 50.39 % over all six points | osc bench, CI run | transistors |
| lock_typical | at most 50 ppm | 5.5 ppm at tt (ss and ff not run in CI) | loop bench at tt, `signoff sim` run of these sources | settling run |
| lock_settled | at most 2 ps | 0.09 ps at tt (ss and ff not run in CI) | loop bench at tt, `signoff sim` run of these sources | settling run |
| lock_transistor_typical | 0 | 1 at tt (missed: the run 0.81 LSB fast reads late in 7 of 10 cycles) | loop bench at tt, `signoff sim` run of these sources | transistors |
| power | at most 12 mW | 1.31 mW at tt | loop bench at tt, `signoff sim` run of these sources | transistors |
| ref_spur (at ss) | at most -32 dBc | not run at ss (the tt runs at the balanced code give -37.2 dBc, both in lock) | loop bench at tt, `signoff sim` run of these sources | transistors |
| lock_time | at most 5 µs | 4.12 µs at tt, 3.77 at ss, 4.47 at ff (worst of N = 14, 16, 18, four start phases each, the trim from its reset code 32) | model bench, `signoff sim` runs of these sources | model with the injection and the strobe's balance measured by the bench at the corner |
| ftl_bandwidth | at most 2 MHz | 0.154 MHz at tt, 0.204 at ss, 0.203 at ff (worst of N and of M = 4 and 16, both sides of the injection, trim running) | model bench, `signoff sim` runs of these sources | model |
| ftl_phase_margin | at least 50° | 87.8° at tt, 87.1° at ss, 87.2° at ff | model bench, `signoff sim` runs of these sources | model |
| temp_ramp | 0 cycles | 0 at tt and ss, 220 at ff (falling ramps, 91 at N = 14 and 129 at N = 18; missed) | model bench, `signoff sim` runs of these sources | model |
| jitter | at most 3 ps | 2.32 ps at tt, 2.23 at ss, 1.91 at ff (worst N), an estimate | model bench, `signoff sim` runs of these sources | model with transistor sensitivities and device noise |
| logic_bench | 0 failures | 0 of 75 checks | logic bench, CI run | Verilator around a behavioural ring |
| logic_reset | 0 unknown outputs | 0 | logic bench, CI run | Icarus |
| detector_balance (own, outside CI) | within ±2 ps | -0.5 to +0.17 ps at tt (-40, 25 and 125 °C) and ff (-40 °C) at the trim codes found (7 to 14); ss at 125 °C stopped on the bench's ring-start check, ff at 125 °C and ss at -40 °C not run | inject bench | transistors |
| lor_latency (outside CI) | at most 8 periods | 5.52 periods at tt, ring in lock before the stop; ss and ff not run | lor bench at tt | transistors |
| lor_clean_output (outside CI) | at least 40 % | 48.7 % at tt over the stop, the return and the enable sweep; ss and ff not run | lor bench at tt | transistors and output path |

The closed loop locks at tt in CI: the settling run starts 0.4 % fast and 0.2 UI late of the injection's lock reference (measured at the first pulse), the FTL pulls the fine code in without a slip, and the two ten-cycle runs of the whole transistor deck start where the settling run's pulses met the ring in lock. The strobe carries a 6-bit trim, which the loop bench presets at the code the inject bench finds, and the logic an offset calibration that skips one injection in four. With the trim the balance sits 0.04 % slow of the free-running target, both transistor runs hold lock with 16 ring cycles in every period, and the slow run reads late, but the run 0.81 LSB fast settles within a picosecond of the settling run's balance and reads late in 7 of 10 cycles, so lock_transistor_typical is still pending at one error. The loop bench costs about 95 core-minutes a corner, so CI runs it at tt alone and ss and ff run from make targets, which leaves lock_corners, lock_transistor_corners, lock_settled at ss and ff, and ref_spur (held at ss) pending. Every row that is not met, and every part that is not built, stands in signoff/pending with its reason, and CI prints that list. doc/failures.rst keeps the failures and their causes.

## Blocks

| Block | File | Function |
|---|---|---|
| ring_stage | netlists/ring_stage.sp | two inverters, a cross-coupled latch pair and the injection transmission gate (tied off on stages 1 to 4) |
| cap_bank | netlists/cap_bank.sp | 5-bit coarse and 7-bit fine binary switched capacitors on one ring node |
| ring_bias | netlists/ring_bias.sp | header bias whose current follows 1/R, with a 60 pF filter on the header gate |
| ring_osc | netlists/ring_osc.sp | five stages, ten banks and the header (parent) |
| pulse_gen | netlists/pulse_gen.sp | reference edge to injection pulse, and the detector strobe from the same delay line |
| pg_bias | netlists/pg_bias.sp | resistor-defined bias of the pulse-width delay, with start-up |
| bbpd | netlists/bbpd.sp | StrongARM latch and SR latch clocked by the strobe |
| prescaler | netlists/prescaler.sp | three TSPC divide-by-2 stages |
| phase_buf | netlists/phase_buf.sp | PMOS pair that compares node k with node k + 5, so it switches at the ring's crossing, then two inverters |
| out_gate | netlists/out_gate.sp | two TSPC flops on ph3 that retime out_en, and ten latch-based clock gates |
| logic_buf | netlists/logic_buf.sp | the kit buffer cells between the logic and the transistors |
| beaclk_core | netlists/beaclk_core.sp | the analog top (parent) |
| beaclk_ctrl | rtl/*.sv | sequencer, band and fine searches, FTL with gears and delta-sigma modulator, lock, loss-of-reference watchdog, registers |
| model | model/ilo_model.va | phase-domain ring with injection for the loop model; model/ring_behav.va is the settling run's behavioural ring |

## Running

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, OpenVAF, Icarus and the ASAP7 kit under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make loop-tt` | builds the logic and the behavioural models, runs the closed loop at the typical corner and plots its lock transient into doc/lock_tt.png |
| `make test` | builds everything, runs the unit tests and then `signoff run signoff/beaclk.toml`, whole. This is what CI runs |

CI runs the loop bench at tt alone. `make loop CORNER=ss` runs it at another corner, and the benches that CI does not run (lor, inject, path) have make targets of their own, for example `make lor CORNER=ss`.

The sign-off command `signoff` is a tool that the project needs. It judges every row of the specification from the project's benches, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Documents

- doc/datasheet.rst: ports, registers and measured figures.
- doc/design_review.rst: the review of the plan and what covers each case.
- doc/frequency_plan.rst: measured ring, injection and detector numbers against the plan's budgets.
- doc/run_time.rst: the CPU of every bench, the benches outside CI and the two-run form of the loop.
- doc/failures.rst: design failures met, with cause and fix.
