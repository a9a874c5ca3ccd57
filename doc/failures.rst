Design failures
===============

Each entry is a failure met while building the loop, with its cause and the fix that is now in the sources. Entries marked open have no fix yet.

Loop and benches
----------------

Kit buffer cells stall the transient
   The kit's cell netlists join nodes with 10 µΩ resistors. Eighteen BUFx2 cells made no progress in 5 minutes of a 2 ns transient. The benches raise every resistor under 10 mΩ to 10 mΩ in their copy of the cell netlist (benches/spice.py), which changes no delay. With that, 0.5 ns of the same deck took 2.7 s.

Operating point of the whole core ends in NaN
   With the codes held and the ring kicked by ``.ic`` on two nodes, gmin and source stepping ended in NaN at most codes, and the output gate's latches had no single solution behind a ring at its metastable point. The core decks now set four ring stages to their logic levels with ``.ic``, start the operating point with gmin stepping (``.option noopiter``) and shunt every node with 1 GΩ. This converges at tt and ss, not yet at ff.

Ring stays at zero behind a supply ramp
   A supply ramp from 0 V with ``uic`` left the ring header at zero current for the whole 1 ns run, and the first bias took 7 to 26 ns to start after a 2 ns ramp. With the quieter bias below, a 96-fin kick device held on by 300 fF from its gate to vdd carries the header gate just past its final level, and the ring runs within 1 % of its final frequency 66, 74 and 46 ns after the start of a 2 ns ramp at tt, ss and ff (transistor runs of the ring with its loaded buffers). The loop benches start from saved running states instead.

Transient step of the settling run
   A 4 ps step bound in the settling run stopped with "timestep too small" at 0.38 ns. Bounds of 2 ps and 0.8 ps stopped at reference edges for the reason below. The loop bench uses 1.25 ps in every deck, 200 points a ring period at 4 GHz. A free-running core ran 300 ppm slower at 2 ps than at 1 ps, and 1500 ppm slower at 4 ps.

Operating point of the whole core
   Newton ended in NaN at most codes and at every corner, with static code sources as well as with the logic's bridges, so the bridges' undefined level was not the cause. Every whole-core deck now sets every node by ``.ic`` from a saved running state of the core, and the solve converges at once at tt, ss and ff. A 10 ns run of the whole deck with the bridges attached reaches its stop time at ss and ff (loop bench functions run outside signoff).

Start from ``uic``
   Any node left out of ``.ic`` starts at 0 V under ``uic``, which put the header gate at 1.12 V, and even with the supply set the first step kicked the header gate by 8 mV, which its 0.5 pF settles over tens of ns. The supply is in every ``.ic``, both bias loops take their nodes from their own operating points, and only the run that makes the running state uses ``uic``.

Settling deck at ss
   The settling deck's own operating point ended in NaN at ss. It now starts with ``uic`` from the running state, with the pulse generator's bias at its own operating point, and a four-cycle deck reaches its stop time at tt, ss and ff. The earlier stall at 289 ns was not seen again, but no full ss settling run has been made since.

Ring sweep deck against the core
   At the same code the ring of the whole core runs 0.6 to 2.3 % off the ring of the sweep deck, which is 5 to 17 fine LSB. The loop bench now takes the fine curve from the whole core.

Ring bias settles slowly in short sweeps
   The header bias settles with a time constant of about 6 ns after the ring starts, so a 3.2 ns sweep reads the ring about 1 % fast at tt (a period of 250.5 ps at 2 ns against 253.2 ps at 28 ns). That is more than the late side's lock range. Open: every fit that presets a code must use a settled ring.

FTL does not balance in the settling run
   At tt both detectors called the ring early in all 64 measured cycles of the first loop, so the integrator slewed the fine code from 72.9 to 75.5 and the phase drifted 3.4 ps. The phase buffers switched at 0.34 to 0.36 V while the starved ring crosses near 0.21 V. With the crossing buffers the settling run now balances at tt: 56 % early decisions over the measured cycles and 1.6 ps of drift, with the strobe still about 12 ps from the injection's neutral point.

Settling run start aimed at the wrong pulse
   The settling run placed its 0.2 UI start error at the first reference edge, but injection starts on the second, once the logic's reset has let it on, and the error measured at the first pulse was 0.02 UI. A probe of the same deck up to its first pulse now measures the ring's error there and corrects the start phase, and the run measured -0.200 UI against the lock reference at tt.

Settling run too short for the first gear
   In the 1/4 LSB gear the loop limit-cycled with a period of about 19 reference cycles and ±15 ps at the detector, and its reversals count only once the 64-cycle count window is full, so the finer gears came after the 112 cycles of the run. The run now starts in the 1/16 LSB gear and lasts 137 cycles. The 1/16 LSB gear still limit-cycles with about ±8 ps and a period of about 25 cycles over the measured window, which the drift row reads as 1.6 ps.

Transistor runs start off the settled phase
   The first transistor runs placed their first pulse at the lock reference of the fitted injection, 0.1 UI late of where the settling run's pulses met the ring, and both runs read late in every cycle, since the late side of the injection pulls in about a tenth of the error a cycle. Placed at the settling run's lock phase, both read early instead, and the run one LSB fast counted 17 and 15 ring cycles in its first two reference cycles. Two causes were found. The preset hold drives the whole part of the code for about seven cycles before the modulator takes over, so the fractional part of each start code was missing for most of the run. The runs now use whole codes, half to one and a half LSB from the balance. The core decks also start from the saved state with the ring about 15 % fast for their first nanosecond (periods of 213 to 240 ps at tt), which biases the free-running grid that places the first pulse and counts an extra edge in the first cycle. The first cycle is now a lead-in that is not counted. The ring's fast first nanosecond was the logic's start at band 0 and fine 0 (entry below), which the wake edge mends.

Balance at the edge of the late lock range
   With whole codes and the lead-in, the run 0.74 LSB fast of the balance held at -0.07 UI with 9 of 10 decisions early and no count error, but the run 1.26 LSB slow drifted from -0.03 to -0.47 UI in ten cycles, with 5 of 10 decisions early (loop bench at tt, transistors). The strobe's offset puts the balance 0.16 % slow of the ring's free-running target, where the injection's late side, about a tenth as strong as its early side, has almost no lock range left. The strobe trim and its offset calibration must bring the balance onto the neutral point. The preset hold also drives the whole code for about eight of the ten cycles, so the code's direction cannot be read in a run this short.

Open: fast transistor run reads late
   With the strobe trim at code 10, the settling run balanced at fine 55.81, 0.04 % slow of the free-running target, where it had balanced 0.16 % slow without the trim, and its detector-point drift fell from 1.61 to 0.09 ps. Both ten-cycle runs then held lock with 16 ring cycles in every reference period and the slow run read late in 8 of 10 cycles, but the run 0.81 LSB fast settled with its pulses 0.442 UI after the ring's crossing, 0.6 ps from the 0.440 UI where the settling run's detectors balanced, and read late in 7 of 10 cycles (loop bench at tt, transistors, one error). On the strong early side a fast ring settles only a few picoseconds from the neutral point, so the sign needs the whole core's detector balance within about a picosecond of it. The trim code comes from the inject bench's ring-only deck, whose loads and supply differ from the whole core's, and the settling run's detectors see the behavioural ring's edges. Copies of the fast run with trim codes 9 and 11 read early in 2 and 3 of 10 cycles, so one code either way does not flip the sign, and the whole core's balance lies more than a code from the inject bench's (transistor runs at tt outside the bench). This is the third recorded attempt at the row (2 errors in each of the two before). The next step is a trim code found on the whole core, or the offset calibration running in the settling run.

Settling run stalls on a reference edge
   The tt settling run stopped at 242 ns with "timestep too small" on the pw0 dac bridge's branch, and copies of the deck stopped at 45 ns with a 0.8 ps bound and at 21 ns with a 2 ps bound, each time at a reference edge. With pw0 and pw1 held by plain DC sources the run stopped on the source's branch instead, and with the reference edges moved by 0.37 ps it stopped on the moved edge, so the logic was not the cause. What failed was an ideal source driving the gates of the pulse generator's width-trim switches, whose drains swing at every reference edge. A 1e-11 A abstol or a 50 fs minbreak each let the 2 ps copy finish, but changed the solver and not the circuit. The settling run now drives the pulse generator's logic inputs (inj_en, pw0, pw1) through kit buffer cells, as the core does. With all eighteen buffers of the core's logic_buf the run took twice the CPU, so only the three that drive transistors are placed.

Settling run stalls on the strobe trim
   With the strobe trim merged, the settling run stopped with "timestep too small" at the first injection (5 ns) on the branch of a trim bit's dac bridge, and with static sources on the trim bits at 60 ns on a source's branch. A trim bit drives only the gates of a static inverter, so each source carries a gate's current, as on the width-trim switches above. A copy of the deck ran to 70 ns at a 1 ps step bound, and at 1.25 ps with the trim inputs tied to the rails, and not with a 1 MΩ keeper on the plates or a shunt on every node. The trim holds its preset in test mode, so the settling deck ties its inputs to the rails and leaves the logic's trim outputs digital.

Fine-code rise in the transistor runs
   The transistor runs first also asked that the fine code rise in the fast run and fall in the slow one. In a tt run of the loop bench before the last CI run, both runs read 0.26 LSB below their preset over their last four cycles, because the tracking gear moves the code by about 0.02 LSB in ten cycles while the modulator's pattern moves a few cycles' mean by a quarter of an LSB. A wrong sign is now the decisions' majority against the start offset, as the row defines it.

Transistor runs off the lock phase at their first pulse
   The co-simulated logic drove band 0, fine 0 and injection off for the first nanosecond of every transistor run, until the first reference edge, and that edge gave no pulse. The two-state model starts with its synchronised reset already low, so no flop sees a reset edge until a clock edge comes (seen in a 2.2 ns copy of a transistor deck at tt, with the code bridges at band 0 up to 1.0 ns). The ring ran about 17 % fast over that nanosecond, and its first pulse met it far from the lock phase that the run was placed on. The transistor decks now put a wake edge on the logic's clk_ref 2 ps into the run, with reset held low from the start, so the presets and injection drive the core from 70 ps on and the first reference edge injects.

lor run not in lock
   The lor bench took its fine code from a 1.2 ns free-running run after a ``uic`` start, which left the ring 0.65 % slow of target while the header bias was still settling. Injection could not hold it, and the ring slipped a cycle every three to four reference periods before the stop. The bench now fails when the ring slips before the stop. With the present 60 pF bias the ring no longer drifts that far: a 24 ns run of the ring with its loaded buffers at band 8 moved by 470 ppm after its first nanosecond (ring deck at tt, transistors). The start phase was the other cause. The co-simulated logic drives band 0 with injection off until its first reference edge, where the same RTL under Icarus drives the presets from reset, so the ring ran at 4.69 GHz up to that edge and met the first pulse at whatever phase it had reached. The first edge now only wakes the logic, and a probe of the stop deck up to the second edge reads the ring's error at that edge's pulse (-0.25 UI at tt). The second and later edges are then delayed by 45 ps, so that the first pulse meets the ring at the neutral point. At tt the stop run's first pulse came at -0.070 UI, the pulses settled at -0.048 UI, and the ring counted 16 cycles in every period before the stop (lor bench at tt, transistors).

lor bench stopped before its stop run
   The lor bench wraps the loop bench's deck builders so that every deck carries a node shunt, and the wrapper passed on positional arguments alone. The stop deck asks the loop's transistor deck by a keyword not to wake the logic, so the bench stopped with a TypeError after its fit (lor bench at tt). The wrapper now passes keywords as well, and a unit test holds it.

Swapped band bits cannot fail lock time
   With band2 and band3 swapped the model still locked at N = 14, 16 and 18 within 4.35 to 4.54 µs at tt. The binary search, the choice among bands b to b + 2 and the fine range absorb any swapped pair. The band fault instead wires band4's switch to the band3 net, which leaves a gap of about 3.1 to 3.8 GHz at tt, where N = 14 never locks.

Tracking bandwidth from a noiseless model run
   With the reset gain k = 9 the linearised tracking loop read 1.77 MHz at tt, 2.45 MHz at ss and 2.37 MHz at ff (N = 18, model, clean-clone CI run). The model run carried no random noise, so the phase spread at the detector was only the modulator's 0.26 to 0.54 ps and the bang-bang gain read three to four times too high. Every model run now carries a seeded phase noise from the jitter estimate's ring, reference and pulse generator sources at the corner, and a noiseless twin of the ring on the same codes gives the wander term. The spread at tt rose to 1.63 to 1.65 ps and the bandwidth fell to 0.37 to 0.45 MHz (model, first noisy run at tt).

Tracking slew in the heavy bands at ff
   temp_ramp lost 40078 reference cycles at ff, all at N = 14 (band 26) and in both directions, while N = 18 lost none. The fine code stayed between 62 and 76, so nothing railed. Band 26 has a fine LSB of 0.080 %, so the 165 °C ramp asks for 25.5 LSB in 100 µs, half the slew of the tracking gear at k = 9. Windows of 56 decisions on one side then came twice in a row and dropped the lock flag, which cannot return under the ramp because it needs a balance within 8, and after 1024 cycles a new band search slipped the ring. The tracking step now doubles in bands 16 to 31, where a fine LSB moves the ring about half as far (rtl/ftl_integrator.sv). Both ff ramps at N = 14 then lost no cycle (model runs at ff with a white stand-in noise of 0.025 rad a cycle).

Lock dropped under the ring's noise
   With the estimated noise in the model, the falling ff ramps still lost 184 cycles at N = 14 and 64 at N = 18, with no slip and no rail. Each was one drop of the lock flag at 82 °C and 116 °C, where the mean phase had wandered to -0.7 and -1.0 ps for a few hundred cycles against a spread of 1.6 ps. The tracking loop, at 0.4 to 0.6 MHz, is slow enough to lean one way that long, and two windows of 56 decisions on one side then met the unlock test. Lock now drops at 61 of 64 decisions on one side (UNLOCK_BALANCE = 56), and a ring that slips is still caught by the count test. The ff ramps then lost no cycle, and the logic bench still passed its 75 checks (model bench at ff, logic bench).

Transistor run length
   Ten reference cycles of the whole deck took over 30 minutes of wall time while two such runs shared the machine with other work. Alone, the deck runs at 15 s of CPU a nanosecond at 1 ps. The loop bench makes two transistor runs of ten counted cycles side by side, at a 1.25 ps step bound (200 steps a ring cycle) and with KLU, which solved the whole core 1.2 times faster than the default solver with the same waveforms. A run now takes about 1300 s of CPU at tt on a loaded machine.

Buffer load run at ff
   The first ff run of the loop bench on the present logic stopped in its fit. The AC run that reads the static code buffers' output impedance found no operating point (singular matrix at -40 °C, gmin and source stepping failed). The deck now sets both buffers' nodes to their held levels with ``.nodeset``. At tt and ss the loads read the same to eight digits with and without it.

Injection fit stopped on its evaluation count at ss
   The least-squares fit of the behavioural ring's injection ran out of its 400 evaluations at ss while crawling along a flat valley of the late side's strength, with a worst miss of 0.0023 rad against the 0.03 rad allowed, and the bench stopped. A fit that stops on its count now stands if it reaches the measured shifts. A fit that misses them still fails. The model then follows the four shots but not the curve beyond them. At -0.27 and 0.13 UI it gives -0.65 and -0.66 rad against the measured -0.22 and -0.30 rad (single injections at ss outside the bench, transistors), so the settling run's first pulses at ss, which come past the tie between the crossings, pull the ring about twice as hard as the transistors would.

Settling run stops on the reference's falling edge at ff
   With the fitted injection model the ff settling run stopped at 347.09 ns with a time step too small, 2.09 ns after a reference edge, as the logic's inj_en bridge rose, the strobe fell and the ring crossed within about 40 ps. A copy of the deck stopped at the same time point, so the stop is repeatable. The fine step covered only 100 ps before to 400 ps after each rising reference edge, and the logic's outputs switch on the falling edge, where the bound was 2.5 ps. With the same window repeated every half reference period a copy of the deck ran past the stop to 360 ns. The settling run now uses that window.

Transistor core balances fast of the settled code
   Superseded: the settling deck now carries the core's loads, and the runs one LSB either side of the settled code read their gap decisions toward the balance at tt and ss (entries below). With the fitted injection model every settling run balanced within 0.035 LSB of its fitted free-running target, but the ten-cycle transistor run at the settled code read late in all ten of its decisions at tt, ss and ff, gap and ordinary alike. At tt and ss the run one LSB fast read early in 4 of 10 decisions and in two of its three gap decisions, so the transistor rows hold there. At ff the run one LSB fast also read late in all ten, which is one error of lock_transistor_corners (trim 23, settled fine 70.1). The same offset sits under the skip tone at ss, -38.6 dBc against the own row's -40 dBc, where the earlier logic and injection model gave -43.3 dBc (loop bench at each corner, CI run, transistors). The ordinary decisions read the locked phase against the strobe, so their being all late says that the settled trim leaves the strobe early of the whole core's locked phase. The trim is settled in the settling run, whose detectors see the behavioural ring's crossings, and the ten-cycle runs are too short for the trim to move. No fix has been tried yet. The next steps are to compare the behavioural ring's locked crossing at the detectors with the whole core's at the settled codes, and to let the trim run from the settled code in a whole-core run at ff.

Injection model at ff
   At ff no fit of the behavioural ring's injection (one sine of twice the phase, with a strength on each side, a neutral point and a loss) reached the bench's four shots within 0.03 rad, and at ss the fit missed by about a factor of two past the tie between the crossings. Eight single injections on the fit core at ff (transistors) showed why:

   .. list-table::
      :header-rows: 1

      * - Pulse against the ring's crossing (UI)
        - -0.270
        - -0.170
        - -0.120
        - -0.070
        - -0.020
        - 0.030
        - 0.130
        - 0.220
      * - Shift at ff (rad)
        - -0.328
        - 0.181
        - 0.287
        - 0.116
        - -0.173
        - -0.458
        - -0.390
        - -0.323

   The pulse removes about 0.9 of an error up to 0.08 UI from its neutral point but only 0.24 to 0.35 at 0.12 to 0.18 UI, and its shift changes sign again about 0.17 UI late of the neutral point, against 0.25 UI for a sine. The shifts at -0.27 and +0.22 UI agree within 0.005 rad, so the pull repeats every half period, as the model assumes. The pull now carries the sine with harmonics of 4, 6 and 8 times the phase over its strength, fitted with a small price on each harmonic to a probe and ten placed shots every 0.05 UI over half a ring period. With the 4x and 6x harmonics alone the fit missed tt by 0.032 rad (at 0.03 UI, the foot of the steep fall) and ff by 0.041 rad. With the 8x harmonic the same shots fitted within 0.0046 rad at tt, 0.0070 rad at ss and 0.0119 rad at ff (loop bench fit runs, transistors). A fit whose pulse has more than one lock point in half a period is refused.

Open: no pulse in the lor bench's aim probe
   With its node-shunt wrapper mended, the lor bench at tt stopped in its aim probe, since the second reference edge gave no injection pulse. The logic held inj_en low over both reference edges of the probe (1.6 and 5.6 ns), and lock, lor and out_en stayed low. The bench last ran on the logic before the skip pattern, and its start has not been brought up to the present logic, so lor_latency and lor_clean_output have no figure on these sources.

Jitter terms at opposite instants of the cycle
   The ring term took the phase just after each injection, and the FTL's wander the phase just before it. The ring term also used the large-signal late β (0.379 at tt, N = 16) where the small-signal value (0.430) applies. Every term now takes the phase at the output edges, averaged over the edges of a reference cycle, with the edge at the injection counted half on each side. For white ring noise the edges hold 1.02 of one period's phase gain in band at β = 0.415, where the instant after the injection held 0.67 at 0.366. Each term takes the injection side that gives it more, as a bound. The detector and strobe term had integrated the decisions' white noise to half the reference through a loop response that repeats every f_ref/M, which counted it about M times. The decisions are now held over the M cycles, which a simulated loop confirms within 3 %. At tt and N = 16 the estimate moved from 2.13 to 2.10 ps (model bench at tt): ring 1.22 to 1.50 ps, wander 1.49 to 1.17, detector and strobe 0.20 to 0.08, pulse 0.11 to 0.20 and skip 0.88 to 0.83.

Jitter tests without teeth
   pytest.approx keeps a 1e-12 absolute tolerance when only a relative one is given, so each test that compared values in seconds or rad²/Hz passed whatever the value. The decision and skip terms were checked against their own functions, and the ring-density test held the supply's PMOS path at zero noise. Those comparisons now carry no absolute tolerance. The skip and decision terms are checked against closed forms and fixed-seed simulations, every ring noise path carries noise, and each new test failed on a copy with the factor or the path changed.

Ten-cycle runs at the coarse bound at ss
   With the settling deck carrying the core's loads (buffer match 0.118 ps at ss) and the runs in the FTL's first gear, the ss runs one LSB either side of the settled code gave 2 errors (loop bench at ss, CI run, transistors). The slow run counted 15 ring cycles in one reference cycle, and the fast run read late at its first and third gap decisions, so its code rose by a quarter LSB and fell back. Both ordinary shares read late (0.1 and 0.3 early), as if the whole deck's ring ran slower than the settling run's. The ten-cycle runs used a 2.5 ps bound, at which a free-running core had run several hundred ppm slow, a good part of the 0.179 % LSB at ss. Made again from the same start record at the 1.25 ps bound, both runs moved their code 0.5 LSB toward the balance with every count right, 0 errors (loop bench at ss, LOOP_FROM of that CI run, transistors), at about 41 s of CPU a cycle against 22. At ff every run at 2.5 ps stalled with a time step too small and was made again at 1.25 ps, and both runs moved their code 0.50 LSB toward the balance with 0 errors (loop bench at ff, sim of cc8e432). The runs one LSB either side now use the 1.25 ps bound at every corner, and the run at the balance at tt, which gives only the power, keeps 2.5 ps.

Agree bench probe counted with the shots about the neutral point
   The first agree run at ff stopped with the detector's decisions at seven shots not falling once from early to late. The probe shot lands wherever its edge meets the ring, 0.22 UI early at ff, and half a period away from the neutral point the detector's decision flips back. The probe now gives only the ring's grid and the pulse's delay, and the flip is bracketed from shots within 0.2 UI of the neutral point.

Model against transistors after a phase step
   With the reference stepped 0.1 UI early, so that the ring meets its pulses late on the weaker side, the model follows the whole transistor deck within 11.5 % of the step at tt but misses by 85.5 % at ss and 23.6 % at ff (agree bench at each corner, transistors against the loop model, N = 16), and by 75.1 % at ss in the CI run of 8582196 with the bench's probe fix. Two causes were found. The model's injection has one strength a side, fitted from a shot at 0.1 UI, while the transistors' late side removes a share of the error that grows as the error shrinks (at ff 0.38 at 0.10 UI, about 0.57 at 0.063 UI and about 0.9 at 0.027 UI), so the transistors pull in within three to four pulses where the model takes six to eight. At ss the transistor ring also runs 0.09 % slow of N times the reference between pulses at the preset code (0.04 to 0.06 % at tt), which adds about 0.015 UI of lag a cycle and nearly cancels the late side's pull at 0.12 UI, so the transistors stall about 0.1 UI late for eight cycles. The 1.5 ns free runs that fit the fine curve read the ring fast, since a 24 ns free run of the whole core at ff was still slowing by 0.018 % (the header bias settling, see "Ring bias settles slowly in short sweeps"). The fixes are an injection law whose late strength follows the error, fitted from shots at several errors, and a start state whose header bias has settled, with the fine curve from settled free runs, since the same drift runs under every whole-deck run that starts from the saved state. This is the first recorded attempt at model_agreement.

   Second attempt, which meets the row. Shots at several errors on each side show that a pulse moves a small error by a fixed share and a large one by a bounded amount, about 0.04 UI on the late side at every corner, so the model's pull is now linear for a small error and saturates for a large one: k w tanh(sin(2E) / 2w) during the pulse, with its own small-signal share and width on each side. Each side's share and width and the neutral point are fitted to every shot within 0.2 UI of the neutral point (worst misses 0.0012, 0.0006 and 0.0027 UI at tt, ss and ff; agree bench), and a test checks the Verilog-A model's single pulse against the fitted map on both sides. Offline, on the transistor runs of the CI run of 8582196, this law alone took ff from 23.6 to 4.0 % but left ss at 85 % and tt at 21 %, where the transistor ring drifted slow by about 0.015 UI in every skipped cycle. The drift was the fine curve: a quadratic through codes 0, 32, 64, 96 and 127 missed the whole core's own frequency at the operating code by -628 ppm at ss, -119 ppm at tt and +1 ppm at ff (two short whole-core free runs at the codes either side of it; a 20 ns free run at ss slowed by only 70 ppm, so the header's settling was not the cause). The curve is now moved onto those two runs and the operating code found again from it. The model bench takes the same pull from two more shots a side at half the error. With both, the model follows the whole transistor deck within 12.0 % of the step at tt, 14.0 % at ss and 3.9 % at ff (agree bench, ``signoff sim`` runs of these sources at each corner, transistors against the loop model, N = 16).

Settling probe stops at its start at ff
   With the recentred strobe and the trim's reset code 26, the ff settling deck's probe stopped with a time step too small at 32 ps, in the first picoseconds after the ``uic`` start, before any reference edge (loop bench at ff, CI run). A copy of the deck ran to its stop with the 1.25 ps bound throughout, and not with the 2.5 ps bound that holds between the reference edges' windows. The behavioural ring now holds the fine bound from the start to 2 ns as well, past the logic's reset release at 1.5 ns, and the same probe then ran to its stop.

Model bench without its ring sweep
   When the loop bench's decks became plain files, the text builder ``ring_deck`` left benches/loop.py, and the model bench still called it for its stepped ring sweep. The model bench then stopped with an AttributeError at tt, ss and ff in a whole CI run, and every model row failed with it. No test had built the model bench's sweep deck. The sweep is now its own plain deck (benches/model/sweep.sp) around the loaded ring that the loop bench's sweep includes, the whole-core block runs moved into a library (benches/core.py) that no bench's deck text depends on, and a test builds the sweep deck and checks its code sources and include.

FTL faults in the ten-cycle runs
   With the first-gear criterion, copies of the logic with the FTL frozen and with its sign inverted ran the ten-cycle transistor runs at tt from a finished loop run (make loop-faults, before the strobe was recentred). The frozen copy moved its code by 0.0005 and 0.0008 LSB and the inverted copy by 0.5 LSB away from the balance in both runs, so each gave 2 errors and missed lock_transistor_typical, where the unpatched logic moved 0.5 LSB toward the balance in both runs and gave none.

Phase buffers and strobe
------------------------

Buffers off the ring's crossing
   The single-ended buffer switched at 0.34 to 0.36 V on a ring that crosses near 0.21 V, so complementary buffered phases were 20 ps apart and buffered ph0 had 39 % duty. The buffer now compares node k with node k + 5 in a PMOS pair with an NMOS mirror, so it switches at the ring's crossing. The detector's input slope rose from 6.6 to 193 mV/ps.

Skew of the buffer's output stage
   With a 4:6 output stage the complementary skew reached 3.08 ps at ss and -40 °C, because the 1:1 mirror makes the falling edge slower by an amount that grows at ss and cold. A 6:8 stage centred the spread and gave at most 1.99 ps over the six osc points, and 2.03 ps once the ring bias got quieter, against the project's 2 ps row.

Slow first stage of the phase buffer
   The mirror output of the l = 100 nm, 2-fin pair took 16 to 26 ps to switch, with 1.3 to 3.3 ps between its two edges, and the inverters' ratio corrected that differently at each corner, so the skew ran from +2.0 ps (ss, -40 °C) to -1.7 ps (ff, 125 °C). A standing current from an always-on PMOS into both mirror sides narrowed the mirror's swing and gave 4.8 ps at ss, -40 °C, so it was not kept. The pair is now l = 50 nm with 4 fins, the same gate area and offset (3.2 mV sigma a device) at about twice the current, so the first stage switches in about 8 ps with about 1 ps between its edges, and a 6:9 output stage centres the rest. The skew is at most 0.80 ps over the six osc points. Other sizings tried on a buffer chain gave 1.9 to 4.4 ps. The cost is a ring 1.6 to 2 % slower from the larger input load, which leaves range_high at 4.546 GHz at ss and 125 °C, and about 0.16 mW more for the ten buffers at tt.

Operating point of the osc decks
   With only the ring supply set by ``.ic`` the ring sits at its metastable point with every buffer at its switching point, and the operating point ended in NaN at ss and -40 °C for some supply values. Runs that start from the running ring supply also set ph0 and ph1 low and ph5 and ph6 to the ring supply, which converged in every case.

Open: replica strobe on the ring supply
   Three attempts placed the strobe with a replica ring stage and a cap-bank copy on the ring's header supply. Driven by the 23 ps injection pulse itself, the replica never finished an edge. Held by a one-shot, it sagged the ring supply from 0.437 to 0.391 V and moved the ring's edges by up to 90 ps. Behind 2 kohm and 0.3 pF the dip fell to 13 mV, but the ring still lost 10 to 20 ps a cycle for four cycles. Any replica on the ring supply takes about 10 fC a cycle out of the header current, so a working replica needs its own supply that follows the ring's (a follower, or a scaled copy of the header). The sources keep the reference-launched strobe, which misses the neutral point by +12.7 ps at tt.

Strobe trim bottom plates clamped
   The first strobe trim switched each capacitor's bottom plate to vss through an NMOS, as the ring's cap bank does. On sb, which swings the full supply, the falling edge pushed an off bit's floating plate below vss until its own switch turned on, so an off bit kept most of its capacitance. Code 0 came 11.6 ps after the bank-free node, bit 5 gave 24 of its 32 steps, and code 32 came 0.74 ps before code 31 (tt, -40 °C, strobe characterisation deck, transistors). The bottom plate is now tied to vdd by a PMOS driven by the inverted bit, which an off plate pushed downwards cannot turn on. Codes 31 and 32 are then 0.34 ps apart in the right order, and the code 0 delay fell to 11.57 ps after the pulse centre from 15.88 ps.

Floating trim plates without an operating point
   With PMOS switches, every node of the whole strobe characterisation deck read NaN in the operating point, since an off plate had no DC path at all. A 100 MΩ resistor to vdd on each plate sets its level, with a 30 ns time constant against the 4 ns reference period.

Trim step several times the strobe step
   The trim was sized for a detector balance that moves about 2.4 times as far as the strobe, from the ring's crossing, which near the flip point moves 0.35 to 0.5 times as far as the free-running crossing (ff, -40 °C, inject bench runs). In the inject bench at tt and -40 °C the mid code moved the strobe 6.2 ps earlier and the balance from +12.7 ps to about -10 ps, so the balance moves about 4 times as far as the strobe, and the mid code sits at about -10 ps rather than near zero. The trim range still covers ±39 ps of balance at the mid code, and the code search takes the offset out.

Trim range off centre
   The first trim netlist had no fixed capacitor on sb. Its mid code left the balance at -11.41 and -10.07 ps at tt and -40 °C and at -13.08 and -13.22 ps at ff and -40 °C (N = 14 and 18), so the bench found codes 39 to 51 there. At tt and 125 °C the mid code left about -18.4 ps, code 63 still decided late at the neutral point, and the bench stopped with the balance beyond the trim range. At ss and 125 °C its search runs reached codes 55 to 57 before the bench stopped on an unresolved decision (next entry but one). A fixed 0.6 fF on sb moves every code by about 20 codes, which centres the range on these balances (inject bench, transistors).

Trim range after the phase-buffer change
   The 50 nm input pair of the phase buffer passes the ring's crossing to the detectors earlier than the 100 nm pair did, and the strobe has no stage that follows it. The untrimmed balance at tt and 125 °C moved from -13.2 to about +22.5 ps, and the inject bench stopped at code 0 at tt at both temperature ends with the balance beyond the trim range. The fixed 0.6 fF on sb is gone, and tt now takes codes 7 to 13 (inject bench, transistors). ss and -40 °C then left 3.75 codes to spare, below the 8 that the trim_spare_codes row asks for (inject bench, transistors), which the recentred strobe below mends.

Trim range at ff and 125 °C
   On the earlier netlist, with the fixed 0.6 fF on sb, the inject bench at ff and 125 °C found the detector deciding late at the neutral point at every code from 42 to 63 for N = 18, so the balance there lies beyond the trim range. One code moves the strobe by about 0.15 ps there, against 0.23 to 0.33 ps elsewhere. The range needs more capacitance in the upper bits or a larger step at hot corners. At N = 14 the bench's neutral-point search stopped first, because both injections of its close pair shifted the ring the same way. The neutral point is now taken at the change of sign over all the injections, and the recentred strobe below nulls ff and 125 °C at codes 50.5 and 45.5 (N = 14 and 18) with 12.5 codes to spare.

Recentred strobe
   With the trim running in every mode and resetting to the middle of the corners' spread, the nulling codes had to sit mid-range. They sat at 4 to 21.5 over the six points (inject bench, transistors). The first starved stage of the strobe went from 12 to 28 fins and the first strobe buffer stage from l = 40n to l = 20n, which take about 1 ps and 3 to 6 ps out of the strobe. The nulling codes now span 17.5 (ss, -40 °C, N = 18) to 50.5 (ff, 125 °C, N = 14), the trim resets to code 34, and at least 12.5 codes are spare at each end (inject bench at all six points, transistors). The spread grew from about 18 to 33 codes, because the l = 20n stage tracks temperature differently from the starved node. The trim step is 0.67 to 1.05 ps of balance a code except at ff and 125 °C, where it is 0.31 to 0.40 ps.

Strobe operating point at 24 fins
   With the first starved stage at 24 fins the inject bench's settling run at tt and -40 °C found no operating point ("trouble with node ref" after gmin and source stepping). Each change alone converged, and so did 16, 20, 22 and 28 fins. The sources use 28 fins, and the settling run's start was checked at all six points at bands 8 and 24. The old netlist also needed gmin stepping there, so this operating point stays fragile.

Inject bench ring-start check at ss and 125 °C
   The check asked for five ring edges in 2 ns, and a slow band at ss and 125 °C gives four. It now asks for at least four edges with no gap longer than 1.25 periods, which still refuses a ring that has not started.

Short shift runs at ss and -40 °C
   A run to 1.85 ns left two ring edges after the injection at N = 14 (3.5 GHz) at ss and -40 °C. The runs that measure a phase shift now last at least 3.9 ring periods past the injection's settling.

Inject bench out of range at ss and 125 °C
   The inject bench tunes the ring by band at fine 64. At ss and 125 °C band 0 runs at 4.131 GHz, so N = 18 (4.5 GHz) failed the 3 % tuning test before any injection. The bench now moves the fine code of an end band on a straight line of period through fine 64 and the end code.

Inject bench current run too short at ss and 125 °C
   The run that reads the supply currents over one reference period stopped 100 ps after the second reference edge, and at ss and 125 °C the strobe comes about 95 ps after its edge, so the bench found one strobe for two edges and failed. The run now lasts 200 ps past the second edge.

Detector unresolved in the short injection runs
   To save CPU the flip-point searches run only until the detector has decided. With the decision read 0.2 ns after the strobe, a crossing 0.3 ps from the flip point at ss and 125 °C left q_main at 0.254 V, and the bench stopped. The short runs now read the detector 0.6 ns after the strobe, as the full runs do, and stop 0.7 ns after the ring's crossing instead of 1.85 ns after the start.

Logic through d_cosim
---------------------

Pair rule stalls the FTL after the search
   With the FTL stepping only on a gap decision that differs from the ordinary one before it, from its first gear on, a search residual that held the locked phase 0.2 UI late and beyond the trim's reach left both decisions of every pair alike, so the FTL never stepped. The trim ran to code 63 and set cal_fail (logic bench). The 1/4 and 1/16 LSB gears now step on every gap decision, the pair rule starts at the 1/64 LSB gear, and the trim's rail count starts there too.

Slipping ring after the search
   Three logic bench starts (1 % slow, 6 LSB fast, 6 LSB slow) locked 3.03 to 3.32 µs after their start against the bench's 3 µs, because a ring that slips past the lock range gives gap decisions with little of the frequency error's sign. In the first gear the FTL now also steps once every eight cycles by the count's sign while the clk_div count is more than one off, and the same starts lock in 1.65 to 1.91 µs.

Lock drop at M = 16
   At M = 16 one tracking step moves the drift by about 0.375 ps, more than the gap decision's noise of about 0.3 ps, so the FTL's limit cycle tilted every gap decision one way for 16 of them and lock dropped in the logic bench. The modulator's pattern also repeated once a skip period, which gave the gap decisions a steady 1.5 ps bias. Lock now drops on 15 of the last 16 gap decisions on which the FTL stepped, the modulator adds a random offset below 1/64 LSB at each launch, and a trim last gear of 1/16 code, which lagged the locked phase, became 1/2 code.

Lock flapping
   Lock asserted, dropped and asserted again within a few windows. It now also waits for the FTL's last 16 steps to balance and for no drop condition to be present.

Watchdog blocked the fifth edge in test mode
   In test mode the watchdog blocked injection at the fifth reference edge, because its first reference toggle was lost across the two reset releases. The toggle now runs from rst_n itself, and the block waits for a first reference edge.

Trim override stalls the FTL
   With TRIM_OVR set the ordinary decisions keep the strobe's offset and the pairs may never differ, so tracking timed out into a new search. Under a trim override the FTL steps on every gap decision.

Package constants in port connections under Icarus
   Icarus turned package names used inside port connections into implicit wires without a message. They are now assigned in the module body.

Fine-rail case at M = 16
   The logic bench's fine-rail case at GAIN 4 and M = 16 stepped a whole LSB a decision and slipped. It now runs at M = 4 and GAIN 7 over 60 µs.

Inputs past bit 31 of a d_cosim port
   With the six trim bits the test wrapper's input vector grew to 38 bits, and the logic never left reset in the FTL smoke deck: the clocks, the reset and the test preset sat in bits 32 to 37. The vlnggen shim sets an input bit with a shift of the int 1, so no port may be wider than 32 bits. The loop and lor wrappers now take their first six bits in a port of their own, in_head, which Verilator places first as the narrower port, so the decks' node lists are unchanged; the bit-order and smoke decks pass again.

Calibration gears left on noise
   The first trim integrator left each gear after three sign reversals, as the FTL does. Calibration starts from a ring that the FTL has balanced on the strobe, so the trim's decisions are balanced at first and reverse at once. The trim reached its fine gear early and stopped up to 9.4 ps from the neutral point in the logic bench (a 1.2 ps trim step then). Each gear is now left on a 64-cycle block in which the decisions after the gaps and the others are balanced, the second also only once the block's mean code moved by less than half a code, and each gear starts from the block's mean.

Lock lost after calibration
   When calibration stopped at lock, the trim's last fraction of a code left the ring a fraction of a picosecond off the detector's balance, and the FTL in its 2^-9 LSB tracking gear took long enough to follow that two lock windows missed. The FTL now goes back to its 1/64 LSB gear when calibration stops, or to the tracking gear if GAIN asks for a larger step, since a 1/64 LSB gear could not follow the logic bench's 12 % drift with GAIN = 4.

Lock time with a strobe offset
   With the detector's balance 13 or 20 ps off the neutral point at the mid code, lock from reset took 5.11 to 5.28 µs in the logic bench (behavioural ring with the measured betas, 1.67 ps a trim code), against 4.61 to 4.69 µs with no offset and the 5 µs limit. The trim moves at the pace at which the FTL, which sees one decision in four, follows the phase before injection. With the shorter searches below and the trim reset at code 38, the same cases lock in 3.64 to 4.23 µs, and the cases without an offset in 2.84 to 4.23 µs.

Restart case read the band at a fixed cycle
   The logic bench's restart case looked for band 16 twenty reference cycles after the restart write. Once a binary search step could end as soon as its count was sure, the first band step had already moved the band by then, and the case failed with a correct restart. It now looks for band 16 in the search state from the write on.

Open: trim's second gear left two codes short
   In a sweep of the logic bench's four offset calibration cases and two more (-5 and -12 ps) over ring placements of -0.45 to 0.45 band (114 calibration runs, harness copies outside the bench), the trim sometimes left its second gear on a block whose mean code had moved by 0.16 to 0.4 of a code while the approach, at the FTL's pace, still had two codes to go, and the held code left about 3 ps. The merged logic did so in 2 of the 114 runs, the logic with the faster searches in none, and variants of it tried on the way (other trim reset codes, the fine search's first step counted again) in up to 5. Leaving the gear only after two such blocks in a row removed the short codes, but then the calibration in lock reached its eight-block limit in 2 or 3 runs without setting trim_settled, so the rule is unchanged. The model bench at ff, where the trim comes down from its reset code 38 to the 29 to 32 that the corner needs, held codes 34, 33 and 31 at N = 14, 16 and 18, which leave 3.0, 3.3 and 2.4 ps (this branch's run, model with the estimated noise). At tt and ss the held codes leave at most 1.6 ps.

Open: false lock with the offset beyond the trim range
   With the balance at +45 ps and a 0.5 ps trim step, the FTL can settle with the ring slipping about once every 20 cycles, two fine LSB past the code that holds it. Both kinds of decision then balance, the trim stays near its reset code, its first gear is left and lock asserts with the gate open, because a slip of one ring cycle moves the 64-cycle clk_div count by only a quarter count. Whether the ring starts slipping depends on which way the final 128-cycle fine count rounds, 1.5 counts from its threshold in that case, so the outcome moves with any change of the search timing: the bench's own case passes, and in the sweep above (19 placements) the merged logic failed at one placement and the logic with the faster searches at four. The polarity decision flips at every slip and would show it, and so would a count over 256 cycles.

Lock chatter after the gears
   Lock asserted and dropped again within a few hundred ns, because the last gear takes tens of decisions to remove what the 1/64 LSB gear leaves. Lock is now held from the 1/64 LSB gear on and drops only after two 64-cycle windows in a row miss the wider limits.

Gears left too early
   Single detector flips from noise counted as sign reversals, so each gear was left while still biased and lock took up to 5.15 µs with some noise seeds. A reversal is now a new sign held for two decisions, and lock takes 4.35 to 4.57 µs in the logic bench.

Lock time's tail at ff
   The model bench took lock_time as the worst of four start phases at each N, and read 4.55 µs at ff. Over 100 start phases at each N it read 5.74 µs at ff and N = 14, and 5.00 µs at N = 18 (``signoff sim`` run of the model bench at ff with 100 start phases on the earlier logic). The searches end 3.31 to 3.40 µs after reset there, close to their longest path of 928 reference cycles. With the ring on target, lock then waited for the FTL to leave its 1/16 and 1/64 LSB gears, each after four held reversals of gap decisions that come from noise alone. Each gear took about 100 cycles and up to 240 in the tail (the FTL's gear traced through a copy of the model's cosim wrapper). At M = 4 the 1/64 LSB gear steps on the same pairs as the last gear, within a factor of two of its step for either accepted GAIN, so lock now asserts from that gear on and moves the FTL to its last gear at once. The bench now takes lock_time over 100 start phases at each N, and reads 4.11, 3.95 and 4.71 µs at tt, ss and ff (``signoff sim`` runs of the model bench). The modulator is unchanged, but the flat synthesis maps the whole changed netlist anew, and the routed logic's worst setup slack, on the modulator's path, moved from -0.454 to -0.562 ns at the slow corner (flow bench, CI runs of 8369bfb and 1cdb710). That is more than a tenth worse, and it stays on the pending list with logic_setup_slack.

   Two other changes were tried on the same runs and dropped. Counting band b+1 first in the band pick, and then only the neighbour on the target's side, takes 72 cycles off the search's longest path and brought the worst lock at ff to 4.46 µs (model, runs outside the bench with the bench's decks). It moves the search's timing, and the logic bench's case with the strobe offset beyond the trim range then settled with the ring slipping, timed out into a second search and set cal_fail at 10.9 µs against the case's 9 µs (entry "Open: false lock with the offset beyond the trim range" above). Letting lock assert from the 1/16 LSB gear on gave 4.39 µs in the same runs, but lock then came before the trim had settled, and the logic bench's strobe-step case moved the trim 14 codes where it needs 15.

Open: acquisition at ff and 125 °C at N = 18
   With lock_time over 100 start phases the temperature ramps take other noise seeds, and the falling ramp at ff and N = 18, which starts at 125 °C, lost 2481 cycles. The loss is not in the ramp. The part had not locked when the ramp began: two searches ended at fine 54 where the ring runs on target near fine 57, and the ring slipped at about 0.37 rad a reference cycle, 0.3 % fast, until the third search ended at fine 58 and lock came at 18 µs. In 60 starts at ff, 125 °C and N = 18 the search ended at fine 54 in 31 and at 58 in 29, by the rounding of its last counts, and 25 of the 31 did not lock within 5 µs. The logic before the change above gave 26 (model, runs outside the bench on the ff fit with the bench's decks). A residual of 0.3 % is within one count of the clk_div window, so the count-aided pull-in never acts, and while the ring slips the first gear's gap decisions moved the code further fast (54 to 52.9). No fix has been tried. The search's residual against the lock range that the model's saturating pull gives at this crossing, and a pull-in that reads the slips, are the places to start.

Count test not ready at injection start
   The lock detector's count window started only with tracking, which held the gears for 64 cycles. The window now runs on from the search into tracking.

Detector polarity
   The polarity sampler and the main sampler both invert at the other lock polarity, so a plain XOR of the two gives the wrong sign in both. The sampler uses XNOR (rtl/ftl_sampler.sv derives it).

ngspice exits 0 when the co-simulated library fails
   Neither a Verilator failure inside vlnggen nor a missing library stops ngspice. The make rule deletes the old library and checks that a new one exists, and the benches fail on "cannot open shared library" in the log.

Codes at time zero
   The first transistor runs spent three reference cycles at the reset codes (band 16, fine 64) while the reset synchroniser and the preset load ran, so the ring was far off target when injection began. With preset_start strapped the presets now drive the codes and injection from reset on, until the modulator drives the loaded code.

Open: trim rail in the falling ramps at ff
   We ran the falling ff ramps of the present logic with more noise seeds and start phases, 12 at N = 14 and 4 at N = 18, each once with the trim waiting for the FTL's first gear and once with a copy of the logic whose trim starts at once (model bench decks at ff, outside the bench, on the fit of an earlier ff run). The trim reached code 63 in 29 of the 32 runs. In one run with the wait, at N = 14, it stayed there for 64 outward decisions at 16.3 µs, so trim_fail closed the gate for the rest of the ramp (22934 cycles). The copy that starts at once, with the same seed, sat at 63 for at most 39 cycles and came back. One failure in 16 runs against none in 16 does not separate the two start conditions, and the logic in lock is the same in both. The rail test turns a long enough stay at code 63 under the ramp into a lasting failure with either of them, so the thin hot end of the trim range at ff is a cal_fail hazard as well as a lock hazard.

Behavioural model
-----------------

Trim step from the local slope
   The model bench first took the trim step from the local slope of the detector's decision at its flip point and read 0.31 to 0.40 ps a code against the inject bench's 0.71 to 0.77 ps, which would have put the nulling codes below 0. The step is now the secant from the neutral point to the untrimmed flip point, 0.62 to 0.82 ps at tt (model bench at tt, before the recentred strobe).

Neutral point from three shots
   Three single injections about the neutral point gave a late share of 0.59 above an early share of 0.53 at 125 °C and N = 18, because the two sides are pulled by different shares and a straight line through shots on both sides misses the neutral point by about 3 ps. Four shots now give each side its own line, and the neutral point is where they cross zero.

Trim ran away during the pull-in
   In the settling run at tt the ring's phase settled within about 50 reference cycles, but while the ring was still late every ordinary decision read late, so the trim's first gear (2 codes a decision) took that for a strobe offset and ran from its reset code 34 to the rail at 63 in about 60 cycles, then needed about 150 more to come back to 21 (loop bench at tt). The trim now holds its code until the FTL leaves its 1/4 LSB gear, and the test preset reaches the trim output through the test hold as band and fine do, where the first cycles of a transistor run used to show the reset code. The settling run at tt then held the trim at 34 until cycle 125, reached 26 by cycle 140 and met every settling row with 150 cycles before the measured 64 (loop bench at tt), and the model's lock times stayed at 4.12, 3.77 and 4.25 µs at tt, ss and ff (model bench runs of the new logic). The FTL's first gear now sets the settling run's length.

   Both logics were also run on the same fits with the lock test of that time, so that only the trim's start differed. The trim's largest move from its reset code before lock fell from 12, 16 and 10 codes to 10, 8 and 8 at tt, ss and ff. lock_time read 4.12, 3.77 and 4.25 µs against 4.22, 3.77 and 4.31 µs, and the cycles from injection-on to lock 198 to 300 (median 231.5), 206 to 378 (251) and 185 to 274 (224.5) against 196 to 314 (246), 186 to 308 (239) and 190 to 354 (232.5), with the trim residual within 0.16 ps (model bench, the earlier logic on the fit of the new logic's run at ss and ff and the reverse at tt). In the logic bench's test-mode start 0.25 % slow with the null 13 codes below the reset code, the earlier logic moved the trim 20 codes away from its null and the present one 4 (trim_waits_for_pull_in, the earlier logic in a copy of the harness).

Temperature ramp at ff
   At ff the falling ramps lost lock for 220 cycles (91 at N = 14, where lock dropped near 89 and 82 °C, and 129 at N = 18, where the trim climbed to code 63 by 7.9 µs). At 125 °C the trim moves the balance only 0.23 to 0.35 ps a code and the locked phase wanders 3 to 5 ps (model bench at ff, trim reset 32). A run with the hot trim step set to the cold one (0.84 to 0.86 ps), a diagnosis and not a fix, gave no lost cycles at N = 14 falling, and at N = 18 falling did not lock before the ramp began. That was the first recorded attempt. With the recentred strobe and the trim reset at 34 the ramps still lost 219 cycles (124 at N = 14, 95 at N = 18, model bench at ff in the CI run).

   The second attempt read the decks again. In every drop the ring kept its lock point (no slip) and the count stayed on target. Lock fell because the last 32 ordinary decisions leaned 28 to 4 or more, which the lock test took as a loss of lock. In lock the ordinary decisions only say how far the trim lags the locked phase, and under the ramp the wander moves that phase faster than the trim's last gear follows at 0.23 ps a code, so a lean of 30 decisions comes and goes while the ring holds lock. With that test removed the four ff ramps, rerun from the same decks and noise, lost no cycle (model bench decks at ff).

   The ss decks, rerun with the same change and with the trim waiting for the FTL's first gear, still lost 48 cycles in the rising ramp at N = 18 (lock low at 61.3 µs for 0.19 µs, no slip). There the FTL follows a drift of 0.12 LSB a microsecond in band 0 with 1/16 LSB steps, so its stepping gap decisions run one way for 15 of 16 at times, and the plain gap decisions leaned 15 of 16 in 22 windows of the ramp while the ring held lock. That was the third attempt. Lock now drops only on a slip or a count two off, which a ring that leaves its lock point shows within one cycle, and the decisions gate only the assertion. The four ss and four ff ramps then lost no cycle and had no slip (model bench decks at ss and ff with the estimated noise), and the logic bench holds lock through a 1 % drift in 20 µs, which the stepping drop failed. The trim still touched code 63 in both falling ff ramps without setting cal_fail, so the hot end of the trim range stays thin at ff. A last trim gear of 1/8 code instead of 1/2 still reached code 63 at N = 14 and delayed lock at N = 18 to 5.37 µs (same decks), so the excursion is the locked phase moving under the FTL's lag on the weak late side (0.25 of a small error removed at 125 °C), not the trim following the wander. A faster tracking gear or a larger hot trim step would widen the margin.

Ring bias noise
   The first jitter estimate put the ring term at 5.3 to 6.1 ps rms against a 1.2 ps budget, almost all of it from the ring supply. The bias loop ran its mirror at about 5 µA, and its current noise was copied 37.5:1 onto the 300-fin header with a pole near 17 MHz, inside the injection bandwidth. Every loop device is now 32 times its trimmed size at the same current density (300:256 mirror, about 158 µA a branch, 0.22 mW more), and the header gate's filter is 60 pF. The estimate's ring term at tt fell to 1.23 ps (schematic, jitter module run at tt). An RC between the loop and the header gate made it worse, since the resistor's noise reaches a 2 mS gate, and a larger capacitor alone slowed start-up to 0.5 to 1.4 µs.

Long PWL source in the loop model
   The first noisy ramp runs took 3.7 s of CPU a microsecond against 1.2 s without the noise. ngspice searches a PWL source from its first point at every evaluation, and the noise input held 55000 points. The noise is now read by a file source, and a 20 µs run took 1.2 s a microsecond again (model, ff).

Detector flips slow the model run
   Each flip of a detector decision drove the step down to 0.03 ps for about 35 steps, because the hold node swung a full volt in 4 ps. The hold equations now carry a scale of 1e-3 at the same time constant, and the pulse, the strobe and the noise input no longer put short-edged breakpoints into every cycle. A flip costs about ten steps.

OpenVAF keyword
   ``edge`` is a keyword in OpenVAF, so the slope parameter is named ``slope``.

Singular phase node in the transient operating point
   Under ngspice's OSDI, ``analysis("static")`` is false in that operating point. The model switches on ``$abstime > 0`` instead, and theta0 is an offset on the phase.

Relative pre_osdi path
   A relative ``pre_osdi`` path is not found through signoff's source path, so decks give the absolute path.

Output path
-----------

Weak output driver
   The first gate driver gave 55 ps edges and 34 % duty at ss, since l = 40 nm devices give only 23 µA (n) and 16 µA (p) a fin there. A NAND and three inverters at p:n 4:3 give 26 ps and 49 %.

Slow enable ripple
   The first latch took 40 ps to pass the enable, which built up along the chain into a 19 % runt on q6 at ss and 4.5 GHz. Short enable devices and wider latch devices now settle each enable about 233° after its own phase.

TSPC nodes without a DC solution
   The prescaler's and the output gate's dynamic nodes have no unique DC solution with the clock held. The path bench ramps its supplies from 0 V, and the core decks use the node shunt above.

Enable sweep counted the flops' power-up state
   The path bench's enable sweep counted ten gating errors at tt and none at ss and ff. Every output gave one or two whole pulses before the enable first moved at 0.67 ns, with the enable still low. The two retiming flops came out of the supply ramp holding a high, passed it on for two ph3 cycles, and the gates rippled it out as far as ph9 at 0.73 ns. The count began at the start of the run, so each output carried one error, while every pulse was whole and every output followed the enable at one fixed latency from the first move on. At ss and ff the flops came up low. The sweep now holds the enable low for five periods and counts from its first move. In the part, out_en stays low from reset for many cycles before the gate first opens, which clears the flops long before.

Lock time over 5 µs after the buffer change
   Superseded: lock_time is met at every corner over 100 start phases at each N (Logic through d_cosim, "Lock time's tail at ff").

   The CI run with the 50 nm buffer pair and the model's estimated ring and reference noise read lock_time 5.05 µs at tt (N = 14), 5.40 µs at ss (N = 16, whose search ends in band 0) and 5.06 µs at ff (N = 14), worst of four start phases each. The earlier CI run read 4.38 to 4.57 µs without the noise, and the noisy model gave 4.51 to 4.57 µs with the 100 nm pair. The larger buffer input slows the ring by 1.6 to 2 %, which moves the bands and the fitted injection. At tt and N = 14 the searches end and injection starts 4.03 µs after reset in all four starts, and lock follows 0.32 to 1.02 µs later, so the noisy tracking to lock is what varies, and the searches leave it under 1 µs. With the strobe trim moving the model's detector, the merged logic read 5.72 µs at tt (N = 18): searches 4.03 µs, tracking to the first skipped injection 0.38 to 0.40 µs and calibration to lock 1.04 to 1.31 µs. Shorter fixed windows for the coarse steps would not do, because a wrong step is mended only when the target lies within half a band of its trial, whatever the step's weight. A binary step now ends once its count is two counts from N/4 a cycle, which gives the decision of its whole window, the pick stops at the first band that counts slow, the picked band's count decides fine[6], and the trim resets to code 38. The model bench then read 4.28 µs at tt (N = 14, searches 2.94 µs), 3.26 µs at ss (N = 14) and 4.51 µs at ff (N = 18), worst of four start phases each (model bench runs with the earlier netlist's strobe figures and the estimated ring and reference noise). With the strobe's balance and trim step measured on the present netlist (codes near 12 to 16 in the model against the reset code 38), the model bench read 4.92 µs at tt, 4.83 µs at ss and 5.11 µs at ff, calibration taking 1.3 to 1.7 µs of it (``signoff sim`` runs of the merged sources, model). A reset code of 11 failed three logic bench cases, two of them a lock with the trim 35 to 53 ps off, so the reset code stays until the trim range is recentred or that lock is mended.

Open: temperature ramp at ss with the strobe offset
   With the measured strobe offset in the model, the calibration at ss left the trim short, at code 16 and -3.4 ps at N = 18 and at code 22 and -7.6 ps at N = 16, and the falling ramp at N = 18 held the lock flag low for 56 cycles (model bench at ss). The trim's second gear is left after one quiet block, which a pause in the trim's slow approach passes. Requiring two quiet blocks hit the eight-block limit in lock in the logic bench's offset sweep, so the exit rule is not changed yet.

Detector input load follows the strobe
   A detector input is not a fixed load. Between strobes the input device's source and drain sit near vss and its gate sees 0.09 fF, and while the strobe is high, half of every reference period, they sit near vdd and it sees 0.28 fF (tt, path bench, full-swing phases with 12 ps edges). No static dummy can copy that edge by edge, so bbpd_input splits the device into two fins at each rail and copies the mean over a reference period. The four phases that feed the detectors therefore still carry a load that alternates by about 0.19 fF every 2 ns, which the other six do not.

Prescaler dummy split as the stage divides
   The first prescaler dummy split both clock devices whose channels see their rail only in alternate input periods (Nmp2 and Nmn8). It read 4.0 % light at tt, 3.9 % at ss and 3.8 % at ff against the prescaler's clock pin. With Nmn8 whole it reads 2.1 % heavy at tt, 1.5 % at ss and 3.5 % at ff (path bench), and it also comes within 4.2 % of the two retiming flops on bph3.

Prescaler deck stops at ff
   With the detector input dummies added to the path bench's prescaler deck, the 1 GHz run at ff stopped with "timestep too small" on a buffer input node at 5.12 ns under a 5 ps step bound. Either dummy alone, or a 4 ps bound, ran to the end. The deck now uses at most 4 ps.

Trim range at ff and 125 °C with the core's loads
   With every buffered phase of the inject bench loaded as in the core (detector or its dummy, prescaler input dummy, closed gate input dummy and wire), the nulling codes moved 2 to 5 codes up from the bench's earlier deck and now span 19.75 (ss, -40 °C, N = 18) to 55.5 (ff, 125 °C, N = 14). At ff and 125 °C that leaves 7.5 codes to spare against the 8 of trim_spare_codes, where the trim moves the balance only 0.33 ps a code. The span of 35.75 codes would leave about 13 codes at each end if every nulling code moved down by about 6 codes, which takes fixed delay out of the strobe. One fixed delay moves the codes unequally, since the balance moves 0.33 to 1 ps a code over the corners. The reset code cannot mend it.

   A delay taken out of the strobe moves every nulling code up, not down, since a higher code adds delay, so the codes had to come down by adding delay. A capacitor on sb moves every code by the same number of codes and only shifts the span. A delay that varies less over the corners than the trim step moves ff and 125 °C furthest, because the step is smallest there, and narrows the span.

   The candidates were compared first on a strobe-only deck (pulse generator, its bias and two detector clock inputs, transistors, all 64 codes at the six points, not kept in the sources). For each point the strobe time at the bench's nulling code on the earlier netlist gives the candidate's code at the same time. The predicted spans were:

   - 0.2 fF on sb: every code 6.5 to 6.9 codes down, 13.07 to 48.8, so 13.1 and 14.2 codes spare.
   - First strobe buffer stage (Nnst2, Npst2) at l = 40n with two fins each: 8.55 to 29.9, 8.6 codes spare at the low end.
   - Npst2 at l = 40n with two fins and Nnst2 at one fin: 12.46 to 39.3.
   - Npst2 at l = 30n with two fins and Nnst2 at one fin: 16.63 to 50.15.
   - Npst2 at l = 40n with three fins, Nnst2 unchanged: 15.98 to 46.25, 16.0 and 16.8 codes spare.
   - Nnst3 at one fin: 1.42 to 11.58, far too late, though nearly flat over temperature.

   First attempt, Npst2 at l = 40n with three fins and the trim reset at code 31. The inject bench at all six points gave these nulling codes (N = 14 / 18, transistors): tt, -40 °C 22.5 / 21.17, tt, 125 °C 33.25 / 30.17, ss, -40 °C 16.17 / 15.83, ss, 125 °C 24.17 / 22.5, ff, -40 °C 31.75 / 29.25, ff, 125 °C 46.5 / 41.5. That is within 0.3 codes of the prediction, with 15.8 codes spare at the low end and 16.5 at the high end. Every model row was met at tt, ss and ff (model bench), but in the falling temperature ramps at ff the trim rose from its code at lock (41 and 43) to 61 and 62 within 7 µs of the ramp's start, still near 125 °C, while the lowest code of the ss ramps was 12. The trim's step there is 0.33 ps, so the ring's phase wander at the ramp's start takes about 20 codes at the hot fast corner, and centring the nulling codes left only one or two of them.

   Second attempt, Npst2 at l = 40n with two fins and Nnst2 at one fin, the trim reset at code 26. The inject bench at all six points gave tt, -40 °C 19.17 / 17.83, tt, 125 °C 26.25 / 23.5, ss, -40 °C 12.5 / 12.25, ss, 125 °C 17.5 / 15.62, ff, -40 °C 29.17 / 26.75, ff, 125 °C 39.5 / 34.5, within 0.3 codes of the prediction, with 12.25 codes spare at the low end and 23.5 at the high end. The highest code of the falling ff ramps fell to 52 and the lowest of the ss ramps to 9 (model bench), and every model row was met at tt, ss and ff. The sources take this attempt. In both attempts the pulse width, delay and width trim codes moved by less than 0.02 ps, and the step at ff and 125 °C stayed 0.33 ps of balance a code.

Open: trim hold check on its bound
   With the trim reset at code 31 (first attempt above) the logic bench missed trim_waits_for_pull_in_preset_40_holds_in_first_gear. After the FTL left its first gear the trim moved 6 codes away from the null, against the case's bound of 4. The case places its null 13 codes below the reset code, so the reset code moved that null from 21 to 18. A copy of the harness swept the case's null from 8 to 18 codes below the reset code with presets 31 to 43. 6 of the 55 runs moved 6 codes away and the rest 2 or 4, with no trend in either direction. With the reset at code 26 the case moves 2 codes and passes, but it sits near its bound whatever the reset code.

Logic flow
----------

Flops with two asynchronous controls
   Neither of the flow's Yosys front ends read the logic. The stock one stopped on package imports in module headers, and read_slang refused every flop with two asynchronous controls (inj_en in the skip pattern, the watchdog's returned, flag and gate stages, and lock and out_en on clk_div). In status_div the reset and the watchdog's hold now share one clear, since both clear to 0. The other four flops have a form with one asynchronous load under SYNTHESIS, whose value keeps the reset first, and the flow's synthesis splits each load into the set and clear of the kit's DFFASRHQNx1. Simulation keeps the two-edge form, because one shared load in simulation missed the reset edge and failed the RTL build and lock-start tests. The two forms are different text and no equivalence proof has been run on them.

Open: modulator path at the slow corner
   The routed logic misses setup by 0.454 ns at the slow corner with a 5 % derate (flow bench, transistors not involved). The path runs from the modulator's request flop on clk_mod through the request compare, the same-cycle bypass of the captured value, the 12-bit fraction sum and its carry into the 7-bit integer and the saturation into fine_code, 1.18 ns against 0.73 ns required in a clk_mod period of 684.9 ps, which is the ring's fastest setting at ff (5.84 GHz) divided by four. Nothing outside the modulator misses. The fix is to read only the registered capture and to register the integer plus one and its saturation beside it, so that the carry only selects between two registered codes, at one clk_mod cycle more of latency. This is the first recorded attempt at logic_setup_slack. A second attempt, on the branch modulator and not merged, reads only the registered capture and registers the integer plus one beside it, so that the carry selects between two held codes. It brought the slow corner to -0.299 ns (flow bench on that branch), and the worst path then starts at the modulator's primed flop, whose preset selection of the residue and the level feeds the same 12-bit sum. On that branch the lock-start testbench's code moves at counted cycle 10 came out 0.345 and 0.653 LSB where 0.5 ± 0.13 is asked at N = 14 and 18, since the modulator's pattern moved by one clk_mod cycle. The next step is to take the preset's selection out of the sum's path, for example by loading the residue and level registers on the first clk_mod edge, and to bring the testbench's timing with it.

   Third attempt, on the branch modulator3 and not merged: the 12-bit fraction sum is cut into two 6-bit halves, the low half's carry held for the next clk_mod edge beside the level's high half and whole codes, so that the high half's carry is the whole sum's carry one cycle late and selects between two held codes; the residue starts at its start value out of reset instead of through a preset selection, and the preset's whole code is shown until the pipeline holds its first sum. The routed logic then meets setup by +0.063 ns at the slow corner and hold by +0.019 ns at the fast corner, with no routing violation (flow bench on that branch, 4263 cells). Two logic checks miss on it: the logic bench's lock held over 20 µs at M = 16 finds no lock within its 7 µs (1 failure of 174, logic bench on that branch), and one lock-start move at N = 17 reads -0.636 LSB where -0.5 ± 0.13 is asked (lock-start testbench, 1 of 343 checks). In the 20 µs case (N = 16, strobe 20 ps off, M = 16 in lock) the merged logic locks at 3.49 µs and the branch never locks, so the extra cycle breaks that case rather than slowing it. Both misses follow the modulator's timing, which the extra cycle moves, and neither has been traced yet. The branch also changes the cosim that the loop, lor and agree benches run, so it needs their runs at every corner before it can be merged. This is the third recorded attempt; the row is within reach on that branch, not out of it.

Hold fault not caught
   A copy of the flow that repairs hold at the slow corner alone met hold at the fast corner by 0.024 ns, and the flow's hold repair reported no violation with both corners loaded, so dropping the fast corner from hold repair cannot fail logic_hold_slack on this logic. The fault stays in the pending list until a flow slip that fails the row is found.


Copy of the cells rewritten under a running deck
   A clean-clone CI run of 2ae3825 ended SIGNOFF FAIL on its specification rows (another CI run of that commit ended the same way, and the part of its log that was seen names no row): at ff the loop bench's buffer-match run stopped at once with "Mismatch of .subckt ... .ends statements!" (loop bench at ff, clean-clone CI run of 2ae3825), and with it every loop row at ff, while the CI run of 8582196 with the same decks had passed. Every deck's head writes the bench's copy of the cells with its tiny resistors raised, and the match run starts beside the settling chain, whose runs write the same copy. Written in place, the file was truncated and refilled while the match run's ngspice read it, so whether a run met a half copy depended on the moment. The copy is now written to a file of its own and moved over the old one in one step, which a reader that has the old one open never sees, and an unchanged copy is not written again. A test holds a reader open across a rewrite. Every other figure of that run matched the CI run of 8582196 to the last printed digit, and the CI run of 8369bfb, with the copy written in one step, ran every loop row at ff.
