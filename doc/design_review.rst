Design review
=============

The plan was reviewed before design work began, by reads that had no part in writing it and saw only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was fixed before any circuit was drawn. A second read of the plan added cases R1 to R5, the review of the first closed loop added DR10 to DR20, the review of the logic and model landing added DR21 to DR38, and the review after the gap-decision and corner landings added DR39 to DR57. No limit was eased.

State says what covers the case today. "Pending" names the part it waits for, and that part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - DR1
     - N = 16, band chosen at -40 °C, part heated to 125 °C. A 9 % fine range cannot hold a 3 % band drift plus half a coarse step plus a count of search error, so the fine code rails and cal_fail closes the gate.
     - high
     - Temperature-compensated header bias holding a band's drift to 1.5 %. Fine range budgeted at the slowest band as 2 × (drift + half step + count error + 1 %). Band hop in tracking as the fallback.
     - osc bench at both temperature ends (range_low, range_high, band_overlap), and the drift figure from the tuning bench (``make tuning``). Model temp_ramp: pending, the model is not built.
   * - DR2
     - One fine LSB moves the detector point by about 8 ps. A truncated code limit-cycles at about 14 MHz with 2.4 to 3.1 ps rms, which alone breaks the 3 ps jitter row.
     - high
     - First-order delta-sigma modulator on 12 fractional integrator bits, driving fine[6:0] at clk_ref.
     - The modulator is in the logic and the model carries the code's quantiser. In a model run at tt and N = 16 the truncated code wanders 3.42 ps against 0.29 ps with the modulator. jitter and ftl_bandwidth stand in the pending list with their figures.
   * - DR3
     - With a 2^-7 LSB step the code moves under 1 LSB in 64 cycles, so a code-window lock test always passes. The 1 LSB gear limit-cycles over the whole lock range, so lock asserted with a -24 dBc spur.
     - high
     - Gears of 1, 1/8 and 1/64 LSB, each left after four sign reversals, then 2^-k. Lock on detector balance and a clk_div count within one of target.
     - Covered: gears of 1/4, 1/16 and 1/64 LSB (DR17), lock on balance and count. In the logic bench an inverted detector sign never locks in 20 µs over 216 ring placements. The model bench's lock_time, the worst of 100 start phases at each N, is met at every corner (README results).
   * - DR4
     - Spur terms add in amplitude through the FTL. -38, -42 and -40 dBc sum to -30.3 dBc, which fails -32 dBc.
     - high
     - Budget in amplitude, with the modulator's residual term at about -50 dBc.
     - ref_spur at ss from the loop bench's run at the balance in lock at M = 16 (met, README results).
   * - DR5
     - Mean plus 3 sigma of each seed's largest of ten spacings at 1 ps sigma per spacing and 0.5 ps systematic gives 3.5 ps against 2.5 ps.
     - high
     - At most 0.6 ps sigma per spacing, 0.3 ps systematic at the injected stage, buffers and gates at twice minimum length, each spacing averaged over one reference period.
     - Buffers and gates are at twice minimum length. Spacing bench: pending, not built.
   * - DR6
     - The reference drops during the band search and returns later. A restart at step 4 with a trial code far off, and a stale lock beside lor, let the gate reopen during realignment.
     - high
     - lock, lor and out_en in the clk_div domain. lor held until acknowledged. A codes-valid bit chooses the restart. The gate reopens only on a new lock.
     - Built: lock, lor and out_en in clk_div, lor held until acknowledged, codes-valid choosing the restart. The logic bench stops the reference in each search step and in lock and returns it at four phases. lor bench: see lor_latency and lor_clean_output.
   * - DR7
     - out_en launched on clk_div lands 85 to 225 ps after ph[0], so at ss it meets the closing edge of the gate latches and a runt ripples through all ten phases.
     - medium
     - out_gate retimes out_en with two TSPC flops on a ring phase. The logic's SDC treats out_en as asynchronous.
     - The lor bench sweeps the enable edge over one period in front of the core's own taps and gate, beside its stops and returns (lor_clean_output, met at every corner).
   * - DR8
     - About 450 to 500 BSIM-CMG devices at 200 steps a ring cycle over hundreds of reference cycles gives 30 to 50 minutes a corner with no measured basis.
     - medium
     - Time 10 reference cycles of the whole deck first, preset codes from a ring sweep, and use the two-run form if a corner would take over 30 minutes.
     - Timing run recorded in the run-time note. The loop bench uses the two-run form.
   * - DR9
     - A five-step binary band search can end a whole coarse step off, leaving no fine range for drift.
     - medium
     - The search ends by counting bands b and b+1 over 64 cycles each and keeping the nearer.
     - Covered: the logic bench places the target beside each end of a band. R4 extends this case.
   * - R1
     - Locked at N = 14, NDIV written to 18, the reference lost during the band search and returned. A stale codes-valid bit restarts tracking at a code near the 16th harmonic, where the FTL balances, the count never matches and nothing times out. A long outage with a 100 °C change has the same end.
     - high
     - Clear codes-valid on every entry to the band search, and return from tracking to the band search when lock has not asserted within a fixed number of reference cycles.
     - Covered: codes-valid is cleared on every entry to the band search, and tracking returns to it after 1024 cycles without lock. The logic bench writes NDIV during the search and then stops the reference.
   * - R2
     - In the two-run form the spur came from transistor cycles started at a code preset by a ring sweep, where no standing correction exists, so an 8 ps strobe offset that gives -30 dBc in use would read near -40 dBc.
     - high
     - The transistor run starts from the code at which the settling run's transistor detectors balanced, against a behavioural ring whose injection neutral point and strength are fitted from transistor injections at the same corner, and the logic keeps acting during the run.
     - loop bench (spur_dbc at ss). The spur now comes from a run at the balance in lock at M = 16 (DR42), not from a run one LSB off, and ref_spur is met.
   * - R3
     - N = 18, fastest band, beta = 0.55. One count in 64 cycles is 0.35 %, so a wrong decision at trial code 80 leaves the fine search 0.54 % off, outside the ±0.49 % lock range.
     - high
     - Centre fine[1:0], count once more over 128 cycles and move the code 4 LSB towards the target when two or more counts off.
     - Covered: the logic bench forces a wrong first decision of the fine search.
   * - R4
     - After four binary steps the target can lie beside band b+2, which was rejected by a count error of 0.89 % at N = 14, so the search keeps b+1, 3.5 % off near the slowest band, and the fine code rails as the temperature moves.
     - high
     - Count b, b+1 and b+2 over 64 cycles each and keep the nearest (72 more cycles).
     - Covered: the logic bench places the target beside each end of a band, b + 2 included.
   * - R5
     - The reference misses two edges and returns shifted before the four-period watchdog expires, so injection realigns the ring while the gate is open. At beta = 0.75 a 50 % pulse shrinks to 38 %.
     - high
     - Block injection from the clk_div domain as soon as a reference edge is overdue, until the gate has closed. The lor bench sweeps the gap from one missed edge.
     - Built: injection is blocked from clk_div on an overdue edge. The logic bench returns the reference after one to eight missed edges. The lor bench carries the transistor part.
   * - DR10
     - The settling run preset the ring within 1/64 LSB of the code that solves its own fitted curve, so injection alone held the mean frequency. An FTL with its sign inverted, or disconnected, met lock_typical the same way, and the 0.2 UI start error reached the first pulse as about 0.016 UI.
     - high
     - The settling run starts a worst search residual fast of the target code with a 0.2 UI phase error measured at the first pulse. lock_settled is taken at the detector point, and two transistor rows gate the transistor runs.
     - Covered at every corner: the settling run starts 0.25 % slow of the target code, on the weak late side, in the FTL's first gear with the trim at its reset code, and a probe run of the same deck up to its first pulse aims the start so that the ring meets that pulse 0.2 UI late of the injection's lock reference. The CI run measured -0.230, -0.213 and -0.205 UI there at tt, ss and ff, and the FTL pulled the code in without a slip.
   * - DR11
     - The behavioural ring swung 0 to 0.7 V and crossed at 0.35 V, where the transistor ring swings to 0.43 V and crosses near 0.21 V. Its injection had one symmetric strength (0.57 at tt) where transistors give 0.83 early and 0.38 late.
     - high
     - The behavioural ring takes swing, crossing level, edge rates, both sides of the injection and the neutral point from transistor runs at the same corner, and the bench prints the fitted figures beside the transistor ones.
     - Covered at every corner: the behavioural ring carries the header supply, levels, crossing level and edge of the transistor ring, and its pull on the phase during a pulse is a sine of twice the phase with harmonics of 4, 6 and 8 times the phase and a per-pulse loss, fitted to a free-running probe and eleven single transistor injections of the whole core spread over half a ring period at the corner. The fit misses the transistor shifts by at most 0.012 rad at tt, ss and ff (CI run), and the loop bench prints each fitted shift beside the transistor one.
   * - DR12
     - No row read the ten-cycle transistor run. Three decisions reached the fine pins, and a ring started one LSB slow at tt sat inside the +17 ps strobe offset, so it was called early too.
     - high
     - Two ten-cycle runs of the whole transistor deck from the detectors' balanced code, one LSB fast and one slow. Count errors and wrong-sign majorities are loop.transistor_errors.
     - Covered at every corner: two ten-cycle runs of the whole transistor deck start exactly one LSB fast and slow of the settling run's code, with the settled trim and the FTL in its first gear, and count ring and prescaler edges in every reference cycle and the code's move toward the balance (DR41, DR52). loop.transistor_errors read 0 at tt, ss and ff, with every run moving its code 0.50 LSB toward the balance (README results).
   * - DR13
     - In ngspice batch mode a deck with a .tran line and a control block that calls run simulates twice unless the block ends in quit, so every bench spent twice its CPU and the loop bench never printed power or spur.
     - high
     - Every control block ends in quit.
     - Covered: every control block ends in quit, and every bench prints its CPU.
   * - DR14
     - The phase drift averaged all ring edges, which move 0.70 to 0.80 as much as the detector point under an FTL ramp. The spur window held the start kick and the switch from preset to modulator, which alone gave -26 to -31 dBc at ss.
     - medium
     - Drift at the detector point, and the spur over settled cycles at the balanced code only.
     - Covered at every corner: phase drift at the injected stage's crossing nearest each pulse, unwrapped over cycles, and the spur from one settled transistor run at the settling run's code (DR24). The spur row is held at ss, where the CI run read -51.2 dBc.
   * - DR15
     - The buffers switched at 0.34 to 0.36 V while the starved ring crosses near 0.21 V. Complementary buffered phases were 20 ps apart and buffered ph0 had 39 % duty.
     - high
     - The phase buffer's first stage detects the crossing of its node and the complement, with about 3 mV of offset, and the path bench uses ring-like sources.
     - Covered: the buffer compares node k with node k + 5 in a 50 nm, 4-fin PMOS pair with an NMOS mirror and a 6:9 output stage. Own rows buffer_skew, buffer_duty_low and buffer_duty_high of the osc bench hold at every corner and both temperature ends (at most 0.80 ps, 49.7 to 50.4 %). The path bench uses 0.43 V, 40 ps ring-like sources.
   * - DR16
     - The open-loop strobe missed the injection's neutral point by +17, +27 and -58 ps at tt, ss and ff, because it shared no stage with the path it had to match.
     - high
     - Strobe launched by the injection pulse, through a replica ring stage on the ring's header supply with a cap-bank copy following the live code, then a phase-buffer replica. Offset calibration with skipped injections as the fallback.
     - Built: after three failed attempts at a replica strobe, the reference-launched strobe has a 6-bit capacitor trim that the logic's trim loop drives from the ordinary decisions in every mode, and the frequency loop reads only the gap decisions (DR21). The recentred strobe nulls at codes 17.5 to 50.5 over the six points, with the trimmed balance within ±0.5 ps of the neutral point (inject bench, transistors, own rows detector_balance and trim_spare_codes outside CI).
   * - DR17
     - At ss and N = 18 the late side holds 0.28 %. A 1 LSB first gear with three cycles of latency overshot by 5 to 8 LSB while injection pulled the phase in, and a per-cycle model slipped in all 200 starts.
     - high
     - FTL held 16 cycles after injection starts, gears of 1/4, 1/16 and 1/64 LSB, reversals counted only with the count within one, and a lock-range rule that includes the first gear's overshoot.
     - Covered in the logic and the model: FTL held 16 cycles, gears of 1/4, 1/16 and 1/64 LSB, reversals counted only with the count within one. The logic bench locks from reset within 3.28 to 3.70 µs at N = 14, 16 and 18, and the model bench's lock_time, with the estimated ring and reference noise, is met at every corner (README results).
   * - DR18
     - At ss one fine LSB moves the ring by 7.24 ps a reference cycle, so the detectors balance the median of a coarsely quantised phase. A perfect strobe left 1.16 ps a cycle, and 2 ps of offset gave 2.8 to 3.2 ps.
     - high
     - The modulator runs on a clock fast enough that quantisation moves the phase at the injection instant by at most 2 ps, and the model carries the quantiser.
     - Covered: the modulator runs on clk_mod (the ring/4 tap, clk_div in the transistor wrapper) with a handshake from clk_ref. In a model run at tt and N = 16 the phase wander is 0.29 ps with clk_mod against 2.01 ps with the modulator at clk_ref.
   * - DR19
     - The rows needed about 99 whole-deck reference cycles a corner at 60 s each, plus settling runs, sweeps and faults, at least 370 core-minutes against the 240 of the plan.
     - medium
     - Decks run once, consolidated transistor runs, no-row benches out of CI, and CPU printed by every bench.
     - Partly covered: decks run once, every bench prints its CPU, the model bench takes about 31 CPU-minutes a corner, and the osc bench about 0.6 of its earlier CPU. CI runs the loop bench at tt, ss and ff, about 96 core-minutes a corner, so the benches in CI take about 406 core-minutes against the plan's 240. The lor, agree and spacing benches also need whole-deck cycles at every corner, which the deck's speed (71 to 93 s of CPU a reference cycle) does not yet allow beside the loop bench.
   * - DR20
     - At ff the whole core failed its operating point, at tt it failed once the logic's bridges were attached, and the ss settling run stalled at 289 ns on a bridge output.
     - high
     - Logic outputs start at defined levels, bridge edges are realistic, and each failing node is found in the log before options change.
     - Covered at tt: every whole-core deck starts from a saved running state by .ic, the logic's bridges start at their strapped levels with 20 ps edges, and the settling run drives the pulse generator's logic inputs through kit buffer cells. The stall at a reference edge came from an ideal source on the gates of the width-trim switches (doc/failures.rst), and the settling run now finishes at tt. ss and ff run from make targets and have not finished a whole loop bench yet.
   * - DR21
     - tt, N = 16. The locked phase moved 0.74 ps for a fine LSB fast and 11 ps for an LSB slow, since injection removes 0.91 to 0.95 of an early error and 0.28 to 0.38 of a late one. A detector that reads the locked phase with 2 ps of residual offset parked the FTL about 2.7 LSB fast, about -32 dBc at tt.
     - high
     - One reference edge in M is skipped, and the FTL integrates only the gap decision at the injection after it, where the ring has run free for a whole period. The strobe trim integrates the ordinary decisions. Both loops run in every mode.
     - Built and run at every corner: the logic skips one edge in M and the FTL reads only the gap decisions. In the loop bench the settling run, started 0.25 % slow with the trim at its reset code, settled 0.012, 0.005 and 0.094 LSB from the fitted free-running target at tt, ss and ff, and both ten-cycle transistor runs one LSB either side moved their code toward the balance at every corner (README results).
   * - DR22
     - The settling deck tied the trim pins to the rails and the trim reset to code 38 where the corners needed 7 to 14. Gear 0 was left on one balanced block, and in lock the calibration stopped after eight blocks, 3.4 ps short at ss and N = 18.
     - high
     - Fixed delay taken out of the strobe so that the nulling codes sit mid-range, reset at the middle of the corners' spread, gears left on reversals of the decisions' majority, the decision at a skipped edge masked, the trim held until the FTL leaves its first gear, and the trim running on in lock.
     - Built: the strobe was recentred (nulling codes 17.5 to 50.5 over tt, ss and ff at both temperature ends and N = 14 and 18, reset code 34, at least 12.5 codes spare, inject bench, transistors, own row trim_spare_codes). The trim reaches the strobe through the logic's own buffers in the settling run and runs in every mode. It integrates only once the FTL has left its 1/4 LSB gear, because in the settling run at tt it took the ring's pull-in for a strobe offset and ran from 34 to 63 before coming back to about 21 (Design failures, Behavioural model). The logic bench's trim_waits_for_pull_in checks that it holds its code until then and moves afterwards. In the model bench the trim's largest move from its reset code before lock fell from 12, 16 and 10 codes to 10, 8 and 8 at tt, ss and ff, and lock_time read 4.12, 3.77 and 4.25 µs against 4.22, 3.77 and 4.31 µs (both logics on the same fits, with the earlier lock test). At ff and 125 °C the trim moves the balance only 0.31 to 0.40 ps a code, and in the falling ff ramps it touched code 63 without setting cal_fail (model bench decks at ff), so the hot end of the range is thin there. In 16 falling ff ramps over more seeds one held code 63 for 64 decisions and set trim_fail for the rest of the ramp (Design failures, Logic through d_cosim).
   * - DR23
     - The settling run started 0.4 % fast, inside the early lock range, so injection alone held N times the reference and a frozen FTL read about 0 ppm. The ten-cycle rows read the detector pins, so a sign inverted inside the logic passed.
     - high
     - Start the worst search residual slow, on the weak side, in the first gear. Own rows for the settled code's distance from the fitted free-running target and for slips after settling. Recorded runs with the FTL frozen and with its sign inverted inside the logic.
     - Covered at tt: the settling run starts 0.25 % slow in the first gear and 0.20 UI off at the first pulse, and own rows loop_code_error and loop_slips read it. The recorded settling runs with the FTL frozen and with its sign inverted inside the logic (make loop-faults, on the sources before the recentred strobe) read 2354 and 7346 ppm, 1.69 and 3.56 LSB of code error and 2 and 8 slips, each missing lock_typical and loop_code_error.
   * - DR24
     - ref_spur was taken from the mean phase of the fast and slow transistor runs, which cancels their static errors: -37.2 dBc printed where the runs alone read -42.5 and -29.1 dBc.
     - high
     - The spur comes from one settled transistor run at the balance, with the modulator and the skip pattern running, and the skip tones are printed beside it.
     - Covered at tt: a third ten-cycle transistor run at the settling run's code gives the spur (-62.3 dBc at tt) and the skip tones, with the modulator and the skip pattern running. The rows are held at ss, which CI does not run yet. At tt the transistor run's skip tone read -37.9 dBc at M = 4.
   * - DR25
     - "Balanced" was the settling run's balance against a behavioural ring, and the trim code came from a ring-only bench with ideal sources on its pins. Whole codes rounded about 55.81 gave 0.81 and 1.19 LSB, and one trim code exceeded the fast run's 0.6 ps signal.
     - high
     - The transistor runs start from the settling run's calibrated trim and fractional code, exactly one LSB either side, with the modulator running, and are judged on the gap decisions that drive the fine code.
     - Covered at tt: the transistor runs start from the settling run's trim and fractional code, exactly one LSB either side, with the skips placed so that gap decisions fall on counted cycles 2, 6 and 10, which the bench checks. loop.transistor_errors read 0 at tt. The trim's output now follows the test preset through the test hold, as band and fine do, so the lead cycle and the first gap decision see the preset and not the reset code (logic bench). The loop bench has not been rerun with it.
   * - DR26
     - tt, -40 °C, N = 18: the late side holds 0.249 %, where the planned search residual is 0.4 % plus the first gear's overshoot. A ring left 0.3 % slow slips until the FTL has pulled it in, and its decisions carry no frequency sign meanwhile.
     - high
     - The model prints the worst residual after the fine search beside the late lock range. The logic's first gear also steps by the count's sign while the clk_div count is more than one off, which pulls in a slipping ring.
     - Measured in the model: the worst slow search residual is 0.163 % at tt and 0.156 % at ss, against a late lock range at N = 18 of 0.348 and 0.324 %, and the first gear's overshoot of 0.18 and 0.24 % makes the rule of the plan fail at tt and ss. At ff the residual is 0.088 % against 0.396 %, with 0.127 % of overshoot (model bench at ff, ``signoff sim`` run of these sources). The residual alone stays inside the late range at every corner, so we kept the last fine count and the late side, and built the count-aided pull-in for the ring that the overshoot carries past it. The logic bench's slipping starts lock within 1.91 µs, and lock_time holds at every corner from the worst start phases.
   * - DR27
     - The watchdog declared an edge overdue about 3.9 reference periods after the last one, so a reference returning 0.5 UI away after one to three missed edges met injection on and the gate open, a runt of about 15 % on every lane.
     - high
     - A counter on clk_mod that every reference edge clears drops inj_en and out_en 1.1 to 1.5 periods after the last edge. Injection returns after four edges, the gate after a new lock.
     - Built in the logic (rtl/inj_watchdog.sv, see DR44). The logic bench returns the reference 0.5 ring UI late after one, two and three missed edges at N = 14, 16 and 18, and injection is off and the gate closed at every return, where the logic before the watchdog failed the one- and two-edge cases. The lor bench on transistors finds the same at every corner (see DR44).
   * - DR28
     - The model's strobe offset and trim step came from a typed-in table, with ss taken from tt at 125 °C, and β and the neutral point only at the corner's own temperature, so temp_ramp saw none of the 5 ps by which the balance moves over temperature.
     - high
     - The model bench measures the untrimmed balance, the trim step, β on both sides and the neutral point at both temperature ends of its corner, interpolates them in temperature, and refuses a missing measurement.
     - Built: the model bench measures the shares removed on each side, the neutral point, the untrimmed balance at the reset code and the trim step at -40 and 125 °C and N = 14 and 18, interpolates them in N and temperature, and fails on a missing or garbled measurement (tests). temp_ramp is met at tt and ss. At ff it lost 219 cycles while lock dropped on the ordinary decisions' lean, with no slip. Lock now drops only on the stepping gap decisions, a slip or the count, and the ff ramps lost no cycle (model bench decks at ff rerun with the changed logic).
   * - DR29
     - Doubling every kick's charge, dropping the pulse generator from the sources or dropping 2π from the loop gain each passed every test. The detector's and strobe's noise were not in the estimate, and the kicks were taken at N = 16 only.
     - medium
     - Known-answer tests that fail on each of those changes, the detector and strobe from .noise at their bias points, the skipped injections' term, and kicks at N = 14 and 18.
     - Covered: known-answer tests fail on doubled kick charge, a dropped source and a dropped 2π. The estimate carries the strobe stages and the detector from .noise at their bias points, the skipped injections' term at each M and ring kicks at N = 14 and 18. Jitter estimate 2.32 ps at tt, 2.23 at ss, 1.91 at ff (model bench).
   * - DR30
     - The logic bench took 1.67 ps a trim code where 0.71 to 0.77 ps was measured, and had no lock-time bound, so a 5.28 µs lock passed.
     - medium
     - The measured step and mid-code balances in the harness, and lock within 5 µs with the trim residual within 1 ps in every offset case.
     - Covered: the harness takes 0.74 ps a trim code and balances of +13, +20, -10 and +10 ps at the reset code, and every offset case must lock within 5 µs with the trim residual within 1 ps. The logic bench passes 114 checks.
   * - DR31
     - The whole deck cost 90 to 124 s of CPU a reference cycle at tt, about 335 core-minutes for the rows at three corners before the settling runs, and CI took 96 of its 120 minutes with the loop at tt alone.
     - high
     - Own two-inverter buffers in place of the kit cells, fine steps only around the reference edges in the settling run, the closed gate and static code buffers replaced by their loads in the fits, and the loop bench listed first.
     - Partly covered: own buffers (0.89 of the CPU), fine steps only around the reference edges in the settling run (0.66) and measured loads in the fits (0.47 to 0.51) are in use; a 2.5 ps step throughout moved the strobe by 0.32 ps and is not used, and a leaner output gate gave 0.88 to 0.96 and has not run in the loop bench. The whole deck ran at 71 to 93 s of CPU a reference cycle in the CI run, against the 50 s aimed at. The loop bench, listed first, runs at tt, ss and ff in CI, and its three chains set the run's 72 minutes of wall time.
   * - DR32
     - inj_en was a combinational mix of signals from clk_ref, clk_div and clk_mod, so a change in one domain could glitch it at a reference edge and cut an injection short.
     - medium
     - inj_en leaves one flop on the falling edge of clk_ref, and the watchdog's block reaches it through the flop's asynchronous clear.
     - Built. The logic bench and the Icarus reset test run on it, and the flow bench routes it with the kit's stock OpenROAD flow: hold and routing met, setup missed by 0.454 ns at the slow corner on the modulator's path (logic_setup_slack pending).
   * - DR33
     - The dummy loads on bph1, 3, 4, 6, 8 and 9 were 2-fin NMOS at 40 nm where the detector's input is a 4-fin PMOS at 40 nm, a systematic spacing error that no bench measured.
     - medium
     - The dummies copy the detector's input devices.
     - Pending: the spacing bench is not built.
   * - DR34
     - tt, search residual 0.2 to 0.4 %, trim reset 6 ps from its null. With gap decisions every four cycles the gears ended 144 to 196 cycles after injection starts, and the worst of 360 starts with the trim 6 ps off took 654 cycles (6.6 µs).
     - high
     - Gears counted in gap decisions, the trim's settling from its worst reset offset inside lock_time, shorter search windows, and the settling run sized from the model's distribution of cycles to lock.
     - Covered in the model: lock_time from the trim's reset code, the worst of 100 start phases at each N (README results). Noise-driven gear reversals put the tail at 5.74 µs at ff, so lock now asserts from the 1/64 LSB gear on (Design failures). The settling runs hold 362, 377 and 460 cycles.
   * - DR35
     - Above the trim's bandwidth the gap decision also reads the locked phase, about 16 ps an LSB slow and 6 ps fast instead of 5, so a k set for 1 MHz crossed at 3.3 MHz at M = 16 and about 13 MHz at M = 4.
     - high
     - From the 1/64 LSB gear on, the FTL steps only on a gap decision that differs from the ordinary decision before it, since that pair carries the sign of the drift alone, and k is set for each M.
     - Covered in the model: ftl_bandwidth at most 0.151 MHz at tt, 0.211 at ss and 0.201 at ff, phase margin at least 87.1° (model bench, CI run), taken with both loops running at M = 4 and 16 on both sides of the injection.
   * - DR36
     - At M = 4 a static drift of 1 ps a period gives an f_ref/4 tone of about -45 dBc, and the drift terms add to 1.8 to 2.4 ps. At M = 16 a 64-cycle lock window holds four gap decisions, all alike in 2 to 10 % of windows from noise alone.
     - high
     - Lock asserts at M = 4 over 16 gap decisions, then M changes to the SKIP value (reset M = 16). Lock drops on a slip or a count two off. The decisions' lean is not a drop test, since at M = 16 the FTL's limit cycle tilts every gap decision one way for longer than 16 of them, and a temperature ramp leans the stepping gap decisions and the ordinary decisions for a whole window while the ring holds its lock point.
     - Built: lock at M = 4, then M = 16 from the SKIP register's reset value. The logic bench holds lock over 20 µs at M = 16, through a 12 ps strobe step that leans the ordinary decisions for over 30 decisions, and through a 1 % drift of the ring in 20 µs, which the earlier drops on the ordinary decisions and on the stepping gap decisions failed. This deviates from the plan's drop at 15 of 16 gap decisions alike, and the measured leans are in the failure notes. At tt the settling run's skip tone read -46.3 dBc and the transistor run's -37.9 dBc, both at M = 4, the test mode's period. skip_tones is held at ss, which CI does not run yet.
   * - DR37
     - A period holds N/4 clk_mod cycles. A fixed watchdog threshold of 5 trips every other period at N = 18, one of 6 trips at up to 1.7 periods at N = 14, and a clear through a synchroniser adds 2 to 3 counts.
     - medium
     - The threshold follows N (5 for N = 14 and 15, 6 for N = 16 to 18), and every reference edge clears the counter asynchronously.
     - Built: thresholds of 5 clk_mod counts at N = 14 and 15 and 6 at N = 16 to 18 with injection on, and 7 with it off, and two counters each held clear by one level of a reference toggle, so every edge clears one of them for a whole period. The logic bench trips 1.36, 1.27, 1.31, 1.35 and 1.11 reference periods after the last edge at N = 14 to 18, and never in lock. At N = 15 the count allows a trip from 1.07 periods, just under the plan's 1.1.
   * - DR38
     - A trim held at code 0 or 63 makes every ordinary decision alike, so lock never asserts and the FTL parks off target while cal_fail watches only the band and fine codes.
     - medium
     - cal_fail with its own STATUS bit (trim_fail) when the trim is held at code 0 or 63 for 64 ordinary decisions.
     - Covered: trim_fail in STATUS with cal_fail, and logic bench cases with the balance beyond each end of the trim range.
   * - DR39
     - The settling deck loaded buffered phases 0, 5, 7 and 2 with the detector alone, where the core's also drive the prescaler's input or its dummy, the gate's input and their wires, so the settled trim sat 2.4 to 4.4 ps early of the core's balance and every decision at the settled code read late.
     - high
     - Every buffered phase in the settling deck carries the core's own load, from one tap netlist (netlists/beaclk_taps.sp) and dummies that copy the detector, prescaler and gate inputs.
     - Built. The loop bench drives both decks' buffers from one behavioural ring and holds their largest crossing difference to 0.2 ps (own row buffer_match, met at every corner, README results).
   * - DR40
     - The ten-cycle runs sat one LSB off for only 3 of their 10 counted cycles, since the test hold drove the whole code to the 8th reference edge.
     - high
     - The fine code averages the balance ±1 LSB within 0.1 LSB over counted cycles 1 to 4, read from the logic's outputs in the run.
     - Built. The loop bench fails a run whose code misses that window, and prints each run's code by counted cycle.
   * - DR41
     - The ten-cycle runs judged the decisions' majority alone, so a frozen or inverted FTL passed.
     - high
     - The runs use the FTL's first gear, and an error is a cycle with a wrong ring or prescaler count, or a run whose code has moved toward the balance by less than a quarter LSB at its end.
     - Built. The frozen and inverted FTL copies (make loop-faults, ten-cycle runs at tt from a finished loop run) gave 2 errors each and miss lock_transistor_typical (failure notes).
   * - DR42
     - The skip tone came from the ten-cycle runs at M = 4 over 8 cycles, with the code step from the hold inside the window.
     - medium
     - At ss the run at the balance stands in lock at M = 16 over two skip periods after the hold, with the modulator running.
     - Built. ref_spur, ref_spur_stretch and skip_tones come from that run at ss (README results).
   * - DR43
     - Budget margins already gone: the late lock range against the search residual and the first gear's overshoot, the late β, the trim residual at ff, and one fine LSB at the fastest band held for a clk_mod period.
     - medium
     - No row. The frequency plan states each margin with its sign, and the inject bench carries the core's loads.
     - Recorded. The inject bench with the core's loads gives nulling codes of 12.25 to 39.5 over the corners, both temperature ends and N = 14 and 18, and the trim resets to code 26 (frequency plan, "Strobe trim"). model lock_time holds the pull-in at every corner.
   * - DR44
     - A reference back 0.5 UI off after one to three missed edges met injection on and the gate open, at every N.
     - high
     - The watchdog's overdue event drops inj_en, out_en and lock. Injection stays blocked for four returned edges and the gate until a new lock.
     - Built (rtl/inj_watchdog.sv). Logic bench returns at every N from 14 to 18 after one, two and three missed edges, 0.5 ring UI late, find injection off and the gate closed, and relock. On transistors the lor bench returns the reference 0.5 ring UI late after one, two, three and eight missed edges at N = 16 (tt), 18 (ss) and 14 (ff), and finds injection and the gate closed 1.26 to 1.45 periods after the last edge and no pulse or output edge after any return (lor_latency and lor_clean_output met).
   * - DR45
     - Count windows that held a missed edge were trusted by the searches and the FTL, so one missed edge could start a second search.
     - high
     - A window that holds an overdue edge is discarded and restarted in the searches, the FTL's pull-in and lock's count check.
     - Built. Logic bench cases with one missed edge in the band pick, the fine search and the first gear at N = 14 and 18 lock within 5 µs with no second search.
   * - DR46
     - A legal GAIN let the locked phase walk 0.15 UI while lock stayed high.
     - medium
     - The register accepts only the GAIN values for which the model holds its rows.
     - Built. GAIN accepts 9 and 10 and refuses the rest (RTL test of the register, logic bench drift cases at the slowest accepted gain). The model bench runs at 9, and no model run at 10 has been made.
   * - DR47
     - An NDIV write or restart in lock moved the band while the gate was still open.
     - medium
     - A write to NDIV, a restart or a disable first closes the gate on whole cycles and holds the codes and injection until the close is acknowledged.
     - Built. Logic bench cases ndiv_write_18_to_14_in_lock, ctrl_restart_in_lock and ndiv_write_then_lost_reference check the codes edge by edge while out_en is high.
   * - DR48
     - No bench returned the reference off phase, and the lor bench aimed at a skipped edge.
     - high
     - Return phases in ring UI, a lor bench aimed at an injected edge at N = 16, 18 and 14, and a defined inj_en from reset in every mode.
     - Built. The lor bench aims its start at an injected edge (first pulse at -0.070 UI at every corner) and runs the four stops at N = 16, 18 and 14, the logic's N set by a parameter of its test wrapper.
   * - DR49
     - The benches started up to 15 ngspice processes on 8 cores.
     - high
     - One slot pool for the machine (benches/spice.py), sized by .ci/run from the core count, with every bench's CPU from the operating system.
     - Built. The CI log prints the most ngspice processes seen at once (run-time note).
   * - DR50
     - The watchdog's lock threshold hung the band search at N = 14 and 15 on a fast trial.
     - high
     - With injection off the threshold is 7 clk_mod counts, sized for the ring's fastest setting.
     - Built. Logic bench starts from reset at N = 14 and 15 with band 16 at 4.05 and 4.10 GHz, and the return cases at every N from 14 to 18.
   * - DR51
     - A trim at its rail in lock froze the codes while lock stayed high.
     - medium
     - In lock a trim at its rail sets trim_fail and the FTL runs on.
     - Built. Logic bench cases trim_rail_in_lock_top and trim_rail_in_lock_bottom.
   * - DR52
     - The ten-cycle criterion failed a correct first gear and passed a frozen FTL.
     - high
     - The code is held over counted cycles 1 to 4, and the move toward the balance is read over cycles 9 and 10.
     - Built with DR41.
   * - DR53
     - The run-time budget did not hold the cycles that the rows need.
     - high
     - The M = 16 run at ss alone, ten-cycle runs at a 2.5 ps bound, and the settling run sized at each corner from the model's lock.
     - Built. The settling runs hold 362, 377 and 460 cycles at tt, ss and ff. Wall time and core-minutes by bench are in the run-time note.
   * - DR54
     - The loop bench held the prescaler's count per reference cycle to N // 8, which fails at N = 14 and 18.
     - medium
     - The prescaler's edges are counted against N/8 accumulated over the run.
     - Built in the loop and lor benches (measure.divider_errors, with tests at N = 14, 16 and 18). The lor bench counts no prescaler error at N = 18 (ss) and 14 (ff).
   * - DR55
     - At slow and cold the settling run ended with the trim still stepping from a reset code 20 codes from the null.
     - medium
     - The trim's reset code from the inject bench with the core's loads, and the settling run sized from the model's lock.
     - Reset code built (26, see DR43). The run at the slow and cold crossing is pending (corner_crossings).
   * - DR56
     - The jitter terms are sampled at opposite instants of the reference cycle, and the ring term uses the large-signal late β.
     - medium
     - Every term takes the phase at every output edge of the cycle, with the small-signal β.
     - Built. Every term takes the phase at the output edges, averaged over a reference cycle with the edge at the injection counted half on each side, with the small-signal β, each on the side that gives it more, as a bound. The decision term holds its decisions over the skip period, which a fixed-seed simulation of the loop confirms within 3 %. The small-signal β was first read through a pull of sin(2E) / 2 from one shot at 0.1 UI (about 0.4 late), which that law gets wrong: shots at several errors show a share of 0.8 to 0.97 for a small error, which the saturating pull now fits on each side. Jitter 2.10 ps at tt with the earlier β and 1.43 ps with the fitted one (model bench, CI runs of 8582196 and 8369bfb); the figures at every corner are in the README's results.
   * - DR57
     - The jitter code's tests miss a factor of 2 in three terms.
     - medium
     - Known-answer tests for the decision and skip terms, noise on every path of the ring-density test, and an assertion on every computed value.
     - Built. Known-answer tests for the skip and decision terms (closed forms and fixed-seed simulations), noise on every ring path, an assertion on every value with no absolute tolerance hiding values in seconds, and tests of the pulse bias, strobe bias and choice of β. Each new test failed on a copy with its factor or path changed.
