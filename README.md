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

RESULTS_TABLE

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
