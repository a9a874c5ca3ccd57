beaclk datasheet
================

beaclk multiplies a 250 MHz CMOS reference by N into ten phases 36° apart for the lanes of a serial receiver. A pulse on every reference edge realigns stage 0 of a five-stage pseudo-differential ring, and a background frequency-tracking loop holds the ring's free-running frequency on N times the reference, so that each pulse finds the ring already at its crossing.

This is a pre-layout design on the ASAP7 predictive models. Every figure below is from a simulation and names its run. Figures marked "transistors" come from the transistor schematic with estimated wire loads, and figures marked "settling run" come from the loop bench's run with the behavioural ring and transistor injection and detectors.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 0.7 V ±5 %
   * - Temperature
     - -40 to 125 °C
   * - Reference
     - 250 MHz CMOS
   * - Multiplication N
     - 14 to 18 (3.5 to 4.5 GHz); the loop bench runs N = 16
   * - Output load
     - 20 fF of distribution on each phase

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.7 V
   * - ref_in
     - input
     - 250 MHz reference
   * - ph_out[9:0]
     - output
     - ten phases, ph_out[k] at k × 36°, each driving 20 fF of distribution
   * - rst_n
     - input
     - asynchronous reset, released per clock domain through a synchroniser
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - input
     - register write port, on clk_ref
   * - reg_rdata[7:0]
     - output
     - register read data
   * - lock, lor, cal_fail
     - output
     - status from the clk_div domain, also in STATUS

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Use
   * - 0
     - CTRL
     - enable [0], restart [1], ftl_freeze [2]
     - enable = 1
     - start and restart acquisition; ftl_freeze holds both the FTL and the strobe trim, for test
   * - 1
     - NDIV
     - 5
     - 16
     - N, 14 to 18. Other values are refused, STATUS.cfg_err is set and the old N is kept. A write that is accepted restarts from the band search
   * - 2
     - GAIN
     - 4
     - 9
     - mean tracking step 2^-k LSB a reference cycle, 9 or 10. Other values are refused and STATUS.cfg_err is set, since the model holds ftl_bandwidth and temp_ramp only there. The last gear steps 2^-(k-3) LSB a gap decision at M = 4 and 2^-(k-5) at M = 16, doubled in bands 16 to 31
   * - 3
     - PW_TRIM
     - 2
     - 0
     - injection pulse width
   * - 4
     - BAND_OVR
     - enable [7], band [4:0]
     - off
     - test override of the band
   * - 5
     - FINE_OVR
     - enable [7], fine [6:0]
     - off
     - test override of the fine code
   * - 6
     - STATUS
     - lock [0], lor [1], cal_fail [2], cfg_err [3], state [6:4], trim_fail [7]
     - read only
     - trim_fail is set with cal_fail when the strobe trim was held at code 0 or 63 for 64 ordinary decisions
   * - 7, 8
     - BAND, FINE
     - 5, 7
     - read only
     - live codes
   * - 9
     - TRIM_OVR
     - enable [7], trim [5:0]
     - off, the trim's reset code
     - test override of the strobe trim, which holds the trim loop; the FTL then steps on every gap decision
   * - 10
     - TRIM
     - 6
     - read only
     - live strobe trim code
   * - 11
     - SKIP
     - 2
     - 2
     - skip period M in lock, 1 for M = 4 and 2 for M = 16. Until lock M is 4. Other values are refused and STATUS.cfg_err is set

Operation
---------

After reset the ring runs with injection off at band 16 and fine 64, and the output gate is closed. A counter of both edges of clk_div (one count for four ring cycles) drives a binary band search of four steps, then bands b, b + 1 and b + 2 are counted over 64 cycles each and the nearest is kept. The pick stops at the first band that counts slow, since the bands after it are slower still. The picked band's count at fine 64 decides fine[6], and the fine search sets fine[5:2] in four more binary steps, centres fine[1:0] and counts once more over 128 cycles. A binary step counts for 32 cycles in the band search and for 64 or 128 cycles in the fine search, but it ends as soon as its running count is two counts above or below N/4 a cycle.

Injection then starts with one reference edge in M skipped (M = 4 until lock, then the SKIP register's value). After a skipped edge the ring has run free for a whole reference period, so the detector's decision at the next injection, the gap decision, carries the sign of the frequency error alone, whatever the strobe's offset and however unequal the injection's two sides are. The other decisions, the ordinary ones, read the ring's locked phase against the strobe. Two loops run on them from the end of a 16-cycle hold, in every mode:

- The FTL integrates the gap decisions onto the fine code, at 1/4, 1/16 and 1/64 LSB a decision. Each gear is left after four sign reversals that count only while the clk_div count is within one of target. From the 1/64 LSB gear on, the FTL steps only on a gap decision that differs from the ordinary decision before it, since that pair carries the sign of the drift alone, and the last gear steps 2^-(k-3) LSB at M = 4 and 2^-(k-5) LSB at M = 16, twice that in bands 16 to 31. While the count is more than one off in the first gear, the FTL also steps once every eight cycles by the count's sign, which pulls in a ring that slips past the lock range.
- The strobe trim integrates the ordinary decisions onto its 6-bit code at 2, 1 and 1/2 code a decision, from its reset code. It holds its code until the FTL leaves its 1/4 LSB gear, because while the ring pulls in every ordinary decision reads the pull-in and not the strobe. A gear is left after four reversals of the majority of three decisions in a row. The last gear runs on in lock, so the strobe follows the ring's locked phase over temperature.

A first-order delta-sigma modulator drives fine[6:0] on clk_mod, with a handshake from clk_ref, and adds a random offset below 1/64 LSB at each launch so that its pattern does not repeat with the skip pattern. inj_en leaves one flop on the falling edge of clk_ref, half a period before the edge that launches the pulse.

Lock asserts once the FTL has reached its 1/64 LSB gear and the trim has left its first gear, when, at M = 4, the last 16 gap decisions and the last 32 ordinary decisions each balance within 8, the last 16 steps of the FTL balance, no slip was seen for 64 cycles (the polarity detector flips at every slip) and the clk_div count is within one of target. out_en then opens the gate, which retimes it onto whole cycles, the FTL moves to its last gear and M changes to the SKIP value. Lock drops when a slip is seen or the count is two off. The decisions gate the assertion alone, because in lock the ordinary decisions read the trim's lag and the gap decisions the FTL's, and a temperature ramp leans either for a whole window while the ring holds its lock point.

A search that ends at band 0 or 31 off target, a fine code held at a rail for 64 cycles, or a trim held at code 0 or 63 for 64 ordinary decisions before lock sets cal_fail, keeps the gate closed and freezes the codes. The trim's case also sets STATUS.trim_fail. In lock a trim at its rail sets STATUS.trim_fail alone, and the FTL steps on every gap decision at half its step, since the gap decisions still carry the drift's sign. A watchdog on clk_mod, whose count every reference edge clears, drops inj_en, out_en and lock 1.1 to 1.5 reference periods after the last edge. Its threshold follows N with injection on (5 clk_mod counts at N = 14 and 15, 6 at N = 16 to 18), and is 7 during the searches, where the ring may run at up to 5.8 GHz. Injection returns after four edges of the returned reference, and the gate only after a new lock, so a reference that returns at any phase after one or more missed edges meets neither injection nor an open gate. A counting window that holds an overdue edge is discarded and restarted. The clk_div side flags lor within 8 reference periods and holds it until clk_ref acknowledges it, and the restart is from tracking with the held codes if they were valid, else from the band search. Tracking that has not locked within 1024 cycles returns to the band search. A write to NDIV, a restart or a disable first closes the gate on whole cycles.

Measured figures
----------------

"CI run" is the clean-clone run of the project's CI on 1cdb710, which ended SIGNOFF OPEN. Random jitter is an estimate from simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run, source
   * - Frequency range, every band and fine code
     - 2.43 to 5.25 GHz at tt, 1.92 to 4.68 GHz at ss, 3.10 to 5.84 GHz at ff (over -40 and 125 °C)
     - osc bench, CI run, transistors
   * - Smallest overlap of adjacent bands
     - 8.04 % (ff, 125 °C)
     - osc bench, CI run, transistors
   * - Prescaler headroom over the fastest setting
     - 2.39 to 2.40 at every corner and temperature end
     - osc bench, CI run, transistors
   * - Complementary skew of the buffered phases
     - at most 0.38 ps at tt, 0.80 ps at ss, 0.63 ps at ff
     - osc bench, CI run, transistors
   * - Duty of the buffered phases
     - 49.73 to 50.39 %
     - osc bench, CI run, transistors
   * - Mean frequency error over the last 64 reference cycles of the settling run (362, 377 and 460 before them), from 0.25 % slow, 0.2 UI off and the trim at its reset code
     - 0.002 ppm at tt, 0.011 ppm at ss, 0.674 ppm at ff; settled fine code 0.012, 0.005 and 0.121 LSB from the fitted free-running target; no slip
     - loop bench at each corner, CI run, settling run
   * - Change of the detector-point phase between the halves of those 64 cycles
     - 0.066 ps at tt, 0.115 ps at ss, 0.039 ps at ff
     - loop bench at each corner, CI run, settling run
   * - Transistor errors (wrong ring or prescaler counts, and runs whose code moved toward the balance by less than a quarter LSB), two ten-cycle runs exactly one LSB either side of the settled code with the FTL in its first gear
     - 0 at tt, ss and ff at the 1.25 ps bound. Each run moved its code 0.50 LSB toward the balance by counted cycles 9 and 10, with every ring and prescaler count right. At ss the same runs at a 2.5 ps bound gave 2 errors (CI run of bee5299)
     - loop bench at each corner, CI run, transistors
   * - Reference spur and largest skip tone at the balance
     - -36.3 dBc and -41.2 dBc at ss, in lock at M = 16 over two skip periods
     - loop bench at ss, CI run, transistors
   * - Supply power of every transistor block in lock at 4 GHz
     - 1.32 mW at tt, 1.12 mW at ss, 1.66 mW at ff
     - loop bench at each corner, CI run, transistors
   * - Lock from reset, band search included
     - 4.11 µs at tt, 3.95 µs at ss, 4.71 µs at ff (worst of N = 14, 16, 18, 100 start phases each, the trim from its reset code 26); at most 296, 454 and 342 reference cycles from the first injection to lock (medians 193, 211 and 187)
     - model bench at each corner, CI run, model with the estimated ring and reference noise, the saturating injection and the strobe balance that the bench measures at the corner
   * - Tracking-loop unity gain and phase margin
     - 0.168 MHz and 88.0° at tt, 0.209 MHz and 87.5° at ss, 0.214 MHz and 87.5° at ff (worst of N, of M = 4 and 16 and of the injection's two sides, with the trim running)
     - model bench, same runs, model with the estimated ring and reference noise
   * - Phase spread at the detector in tracking
     - 2.2 to 2.6 ps at the gap decisions and 1.8 to 2.1 ps at the ordinary ones at tt and ss over N and M
     - model bench, ``signoff sim`` runs of these sources, model with the estimated ring and reference noise
   * - Reference cycles with lock low or a slip, temperature ramped between -40 and 125 °C in 100 µs
     - none at tt and ss (N = 14 and 18, both directions). 2481 at ff, not met, all in the falling ramp at N = 18, which starts at 125 °C and has not locked when the ramp begins, because the search there ends 0.3 % fast in about half the noise seeds and the ring slips. In 16 more falling ff ramps with other noise seeds and start phases on an earlier trim reset code (model bench decks, outside the bench) the trim stayed on code 63 for 64 decisions in one run at N = 14 and set trim_fail
     - model bench at each corner, same runs, model with the estimated ring and reference noise and the injection and strobe balance measured at both temperature ends
   * - Random jitter, 10 kHz to 125 MHz
     - 1.32 ps at tt, 1.60 ps at ss, 1.29 ps at ff (estimate, worst N, every term taken at the output edges, with the injection's small-signal share of 0.80 to 0.97 from the saturating fit; with the earlier law's share of about 0.4 the estimate was 2.10, 2.42 and 1.98 ps in the CI run of 8582196). At ss and N = 16 the ring term is 1.04 ps, the model's wander 0.91 ps, the skipped injections 0.72 ps, the pulse generator 0.33 ps, the buffers 0.17 ps, the reference 0.10 ps and the detector and strobe 0.07 ps
     - model bench at each corner, CI run, model with transistor sensitivities and device noise
   * - Model against the whole transistor deck, 16 reference cycles after a 0.1 UI reference step
     - largest difference 12.0 % of the step at tt, 14.0 % at ss, 3.9 % at ff (N = 16). The model pulls linearly for a small error and saturates for a large one, each side fitted with the neutral point to ten single transistor injections (worst miss 0.0027 UI), and its fine curve is moved onto the whole core's free-running frequency at the operating code (-119, -628 and +1 ppm)
     - agree bench at each corner, CI run, transistors and model
   * - Detector balance against the injection's neutral point
     - within ±0.5 ps at the nulling code at tt, ss and ff, -40 and 125 °C, N = 14 and 18; nulling codes 12.25 to 39.5 with the core's loads, at least 12.25 codes spare
     - inject bench, ``signoff sim`` runs of the recentred strobe, transistors
   * - Loss-of-reference flag after the last reference edge, and the shortest output pulse through the stop and the return
     - 5.09 periods at tt (N = 16), 5.16 at ss (N = 18), 5.58 at ff (N = 14); shortest pulse 46.3, 43.3 and 48.8 % over stops of one, two, three and eight missed edges returned 0.5 ring UI late and an enable swept over one period. Injection and the gate close 1.26 to 1.45 periods after the last edge, and no pulse or output edge follows any return
     - lor bench at each corner, CI run, transistors
   * - Routed logic
     - 4172 cells, 580.2 µm², setup slack -0.562 ns at the slow corner (not met) and +0.094 ns at the fast, hold slack +0.049 and +0.021 ns, no routing violation, with clk_mod and clk_div timed at the ring's fastest setting
     - flow bench, CI run, kit's stock OpenROAD flow, 5 % derate
   * - Ring start-up after a 2 ns supply ramp, within 1 % of final frequency
     - 66 ns at tt, 74 ns at ss, 46 ns at ff
     - start-up runs of the ring with its loaded buffers, transistors
   * - Phase buffer supply current at 4.5 GHz
     - 47 µA a buffer at tt (24 µA with the earlier 100 nm input pair)
     - buffer chain runs of the osc bench's deck, transistors

The loop bench runs in CI at tt, ss and ff. Its behavioural ring pulls the phase during a pulse with a sine of twice the phase, harmonics of 4, 6 and 8 times the phase and a loss, fitted at each corner to eleven single transistor injections over half a ring period, and its phase buffers carry the core's own loads, so that the trim settles where the whole transistor core balances. The ten-cycle runs of the whole transistor deck, started exactly one LSB either side of the settled code with the FTL in its first gear, each moved the code half an LSB toward the balance at every corner with every count right. doc/lock_tt.png is the settling run at tt of the CI run of bee5299, whose settling run at tt the CI run of 8582196 repeated to the printed digit (phase at the detector point, fine code and trim code against time, behavioural ring with transistor pulse generator, buffers and detectors), drawn by benches/plot_lock.py through ``make loop-tt``. doc/agree_tt.png shows the model and the whole transistor deck after a 0.1 UI reference step at tt, from a ``signoff sim`` run of the agree bench at tt on 8369bfb whose figures equal the CI run's, drawn by benches/plot_agree.py as ``make agree-tt`` does.
