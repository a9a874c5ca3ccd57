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

All figures are from simulations of this configuration. "Transistors" means the transistor schematic with estimated wire loads; "settling run" means the loop bench's run with the behavioural ring and divider and transistor injection and detectors (doc/run_time.rst says why). Random jitter is not estimated yet.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.544 GHz at tt, 1.975 at ss, 3.273 at ff (worst temperature end) | osc bench | transistors |
| range_high | at least 4.5 GHz | 5.412 GHz at tt, 4.723 at ss, 6.129 at ff (worst temperature end) | osc bench | transistors |
| band_overlap | at least 3 % | 9.60 % at tt, 10.63 % at ss, 8.35 % at ff | osc bench | transistors |
| prescaler_headroom | at least 1.1 | 1.59 at tt, 1.85 at ss, 1.145 at ff | osc bench | transistors |
| lock_typical | at most 50 ppm | 34.5 ppm, no slip in the last 64 cycles; the bench then stops (see below) | loop bench, settling run at tt | settling run |
| lock_settled | at most 2 ps | 3.4 ps at tt | loop bench, settling run at tt | settling run |

The loop locks in its settling run at tt (doc/lock_tt.png), but the loop bench does not yet finish at any corner, so every loop row stands in the pending list. At tt the ten-cycle transistor run finds no operating point once the logic's bridges are attached, at ss the settling run's step control stalls at 289 ns on a logic bridge, and at ff the whole core's operating point fails in the injection-strength run. In the tt settling run both detectors called the ring early in every cycle, so the FTL slewed the fine code from 72.9 to 75.5 and never balanced. doc/failures.rst keeps these cases.

Every other row of the specification is pending: signoff/pending lists each with its reason, and CI prints it.

## Blocks

| Block | File | Function |
|---|---|---|
| ring_stage | netlists/ring_stage.sp | two inverters, a cross-coupled latch pair and the injection transmission gate (tied off on stages 1 to 4) |
| cap_bank | netlists/cap_bank.sp | 5-bit coarse and 7-bit fine binary switched capacitors on one ring node |
| ring_bias | netlists/ring_bias.sp | header bias that starves the ring lightly |
| ring_osc | netlists/ring_osc.sp | five stages, ten banks and the header (parent) |
| pulse_gen | netlists/pulse_gen.sp | reference edge to injection pulse, and the detector strobe from the same delay line |
| pg_bias | netlists/pg_bias.sp | resistor-defined bias of the pulse-width delay, with start-up |
| bbpd | netlists/bbpd.sp | StrongARM latch and SR latch clocked by the strobe |
| prescaler | netlists/prescaler.sp | three TSPC divide-by-2 stages |
| phase_buf | netlists/phase_buf.sp | two-stage CMOS buffer at twice minimum length |
| out_gate | netlists/out_gate.sp | two TSPC flops on ph3 that retime out_en, and ten latch-based clock gates |
| logic_buf | netlists/logic_buf.sp | the kit buffer cells between the logic and the transistors |
| beaclk_core | netlists/beaclk_core.sp | the analog top (parent) |
| beaclk_ctrl | rtl/*.sv | preset sequencer, FTL sampler, integrator with gears, delta-sigma modulator |

## Running

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Verilator, OpenVAF, Icarus and the ASAP7 kit under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make loop-tt` | builds the logic and the behavioural model, runs the closed loop at the typical corner and plots its lock transient into doc/lock_tt.png |
| `make test` | builds everything, runs the unit tests and then `signoff run signoff/beaclk.toml`, whole. This is what CI runs |

The sign-off command `signoff` is a tool that the project needs. It judges every row of the specification from the project's benches, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Documents

- doc/datasheet.rst: ports, registers and measured figures.
- doc/design_review.rst: the review of the plan and what covers each case.
- doc/frequency_plan.rst: measured ring, injection and detector numbers against the plan's budgets.
- doc/run_time.rst: the closed transistor loop's run time and the two-run form.
- doc/failures.rst: design failures met, with cause and fix.
