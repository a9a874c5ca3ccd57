Design review
=============

The plan was reviewed before design work began, by reads that had no part in writing it and saw only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was fixed before any circuit was drawn. A second read of the plan added cases R1 to R5. No limit was eased.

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
     - osc bench at both temperature ends (range_low, range_high, band_overlap, drift figure). Model temp_ramp: pending, the model is not built.
   * - DR2
     - One fine LSB moves the detector point by about 8 ps. A truncated code limit-cycles at about 14 MHz with 2.4 to 3.1 ps rms, which alone breaks the 3 ps jitter row.
     - high
     - First-order delta-sigma modulator on 12 fractional integrator bits, driving fine[6:0] at clk_ref.
     - Modulator is in the logic and in the loop bench. Jitter and ftl_bandwidth rows: pending, the model is not built.
   * - DR3
     - With a 2^-7 LSB step the code moves under 1 LSB in 64 cycles, so a code-window lock test always passes. The 1 LSB gear limit-cycles over the whole lock range, so lock asserted with a -24 dBc spur.
     - high
     - Gears of 1, 1/8 and 1/64 LSB, each left after four sign reversals, then 2^-k. Lock on detector balance and a clk_div count within one of target.
     - Gears are in the logic and its smoke test. Lock detection, logic bench and lock_time: pending, not built.
   * - DR4
     - Spur terms add in amplitude through the FTL. -38, -42 and -40 dBc sum to -30.3 dBc, which fails -32 dBc.
     - high
     - Budget in amplitude, with the modulator's residual term at about -50 dBc.
     - ref_spur from the transistor run of the loop bench at ss: pending.
   * - DR5
     - Mean plus 3 sigma of each seed's largest of ten spacings at 1 ps sigma per spacing and 0.5 ps systematic gives 3.5 ps against 2.5 ps.
     - high
     - At most 0.6 ps sigma per spacing, 0.3 ps systematic at the injected stage, buffers and gates at twice minimum length, each spacing averaged over one reference period.
     - Buffers and gates are at twice minimum length. Spacing bench: pending, not built.
   * - DR6
     - The reference drops during the band search and returns later. A restart at step 4 with a trial code far off, and a stale lock beside lor, let the gate reopen during realignment.
     - high
     - lock, lor and out_en in the clk_div domain. lor held until acknowledged. A codes-valid bit chooses the restart. The gate reopens only on a new lock.
     - Pending: loss-of-reference detection and the lor bench are not built.
   * - DR7
     - out_en launched on clk_div lands 85 to 225 ps after ph[0], so at ss it meets the closing edge of the gate latches and a runt ripples through all ten phases.
     - medium
     - out_gate retimes out_en with two TSPC flops on a ring phase. The logic's SDC treats out_en as asynchronous.
     - path bench sweeps the enable edge over one period (gate_min_pulse_pct). lor_clean_output: pending.
   * - DR8
     - About 450 to 500 BSIM-CMG devices at 200 steps a ring cycle over hundreds of reference cycles gives 30 to 50 minutes a corner with no measured basis.
     - medium
     - Time 10 reference cycles of the whole deck first, preset codes from a ring sweep, and use the two-run form if a corner would take over 30 minutes.
     - Timing run recorded in the run-time note. The loop bench uses the two-run form.
   * - DR9
     - A five-step binary band search can end a whole coarse step off, leaving no fine range for drift.
     - medium
     - The search ends by counting bands b and b+1 over 64 cycles each and keeping the nearer.
     - Pending: the band search is not built. R4 extends this case.
   * - R1
     - Locked at N = 14, NDIV written to 18, the reference lost during the band search and returned. A stale codes-valid bit restarts tracking at a code near the 16th harmonic, where the FTL balances, the count never matches and nothing times out. A long outage with a 100 °C change has the same end.
     - high
     - Clear codes-valid on every entry to the band search, and return from tracking to the band search when lock has not asserted within a fixed number of reference cycles.
     - Pending: the sequencer and loss-of-reference detection are not built (lor_detect, band_search in the pending list carry the rule).
   * - R2
     - In the two-run form the spur came from transistor cycles started at a code preset by a ring sweep, where no standing correction exists, so an 8 ps strobe offset that gives -30 dBc in use would read near -40 dBc.
     - high
     - The transistor run starts from the code at which the settling run's transistor detectors balanced, against a behavioural ring whose injection neutral point and strength are fitted from transistor injections at the same corner, and the logic keeps acting during the run.
     - loop bench (spur_dbc at ss). Still open: the transistor run starts 1 LSB off that code to show the sign of the correction, so its spur includes that offset; ref_spur stays in the pending list.
   * - R3
     - N = 18, fastest band, beta = 0.55. One count in 64 cycles is 0.35 %, so a wrong decision at trial code 80 leaves the fine search 0.54 % off, outside the ±0.49 % lock range.
     - high
     - Centre fine[1:0], count once more over 128 cycles and move the code 4 LSB towards the target when two or more counts off.
     - Pending: the fine search is not built (fine_search carries the rule).
   * - R4
     - After four binary steps the target can lie beside band b+2, which was rejected by a count error of 0.89 % at N = 14, so the search keeps b+1, 3.5 % off near the slowest band, and the fine code rails as the temperature moves.
     - high
     - Count b, b+1 and b+2 over 64 cycles each and keep the nearest (72 more cycles).
     - Pending: the band search is not built (band_search carries the rule).
   * - R5
     - The reference misses two edges and returns shifted before the four-period watchdog expires, so injection realigns the ring while the gate is open. At beta = 0.75 a 50 % pulse shrinks to 38 %.
     - high
     - Block injection from the clk_div domain as soon as a reference edge is overdue, until the gate has closed. The lor bench sweeps the gap from one missed edge.
     - Pending: lor_detect and the lor bench carry the rule and the sweep.
