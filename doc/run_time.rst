Run time
========

CI runs ``signoff run signoff/beaclk.toml`` whole, and every bench prints its own CPU time, taken from the operating system's count for each ngspice process. Every ngspice process of every bench first takes a slot of one pool for the machine (benches/spice.py), which .ci/run sizes from the core count, and the first three slots are kept for the loop bench's serial chain (fit, settling run, transistor runs), which sets the critical path. A sampler in .ci/run prints the most ngspice processes seen at once. Every row runs at tt, ss and ff. The benches that no row reads run by make targets from benches/extra.toml.

Benches in CI
-------------

CPU of each bench at each corner, from the operating system, in the clean-clone CI run of 1cdb710 on eight cores with an empty HOME. The budget is the plan's run-time paragraph, whole-deck cycles times the CPU a cycle.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt, ss, ff
     - In all
     - Budget
   * - loop
     - 4663, 5639 and 5567 s (settling runs 3027, 3075 and 3661 s for 426, 441 and 524 reference cycles; ten-cycle runs one LSB off at 1.25 ps; the run at the balance at tt, the M = 16 run at ss)
     - 265 core-minutes
     - 200 core-minutes
   * - model
     - 2178, 2176 and 2082 s (300 lock runs of 6 µs, 100 start phases at each N, about 1100 s of them)
     - 107 core-minutes
     - 95
   * - lor
     - 1704, 1369 and 2705 s (four whole-deck runs of 9 to 21 reference cycles and the enable sweep; at ff every run now starts at 1.25 ps, where each run at 2.5 ps had stalled and been made again)
     - 96 core-minutes
     - 85
   * - agree
     - 1184, 1098 and 1250 s (block runs, two whole-core free runs that anchor the fine curve, the whole deck 16 cycles after a three-cycle lead-in at 1.25 ps, model under 1 s)
     - 59 core-minutes
     - 65
   * - osc
     - 1048 s over the six runs
     - 17 core-minutes
     - 25
   * - flow
     - 989 s, once, on one thread
     - 16 core-minutes
     - 10
   * - logic
     - 14 s, once
     - under 1 core-minute
     - (in the logic row)

That is about 561 core-minutes, 21 over the plan's 540, with loop, model, lor and flow over their shares and osc and agree under. The model bench's 100 start phases at each N for lock_time added about 1100 s of CPU at each corner, 55 core-minutes in all, against 522 core-minutes in the CI run of 8369bfb. The loop bench at ff is the longest chain: its settling run alone took 3661 s of CPU for 524 reference cycles.

Whole CI run
------------

The run took 83.2 minutes of wall time from the start of .ci/run to its end (15:40:04 to 17:03:16), of which the set-up, the build and the unit tests (608 tests, 82 s) took about 3 minutes. Its last line was SIGNOFF OPEN, with logic_setup_slack, temp_ramp and phase_spacing open on the pending list. The sampler printed 8 as the most ngspice processes seen at once, and no other ngspice ran on the machine during the run.

Aims
----

.. list-table::
   :header-rows: 1

   * - Aim
     - Measured
     - Distance
   * - 90 minutes of wall time for the whole CI run on 8 cores
     - 83.2 minutes (CI run of 1cdb710)
     - met by 7 minutes
   * - 30 minutes of wall time for the whole CI run
     - 83.2 minutes
     - 53 minutes over, 2.8 times the aim
   * - 30 s of CPU a reference cycle of the whole transistor deck
     - 22 to 23 s at 2.5 ps and 35 to 43 s at 1.25 ps
     - met at 2.5 ps, 1.2 to 1.4 times the aim at 1.25 ps

The settling run is the lever. It is one ngspice process a corner that cannot be split, and at ff it runs about 65 minutes of CPU, which no number of cores shortens. On four cores the 561 core-minutes alone take over 140 minutes, more than CI's 120.

Cheaper decks
-------------

Each lever was measured as a ratio of CPU on one deck at tt against the run that it replaces, both runs side by side on the shared machine, with every run's CPU taken from the operating system. The checks compare the detector decisions, the pulse and strobe crossings and the ring's crossings of the two runs.

.. list-table::
   :header-rows: 1

   * - Lever
     - Deck and runs
     - CPU ratio
     - Check
     - Used
   * - own two-inverter buffers sized as the kit's BUFx2 in place of the extracted kit cells
     - whole transistor deck with the logic, 4.25 reference cycles at 1.25 ps: 421.7 s against 471.5 s
     - 0.89
     - the same four decisions, pulses within 0.035 ps and strobes within 0.028 ps; the ring's crossings within 1.4 ps, since each run starts from its own start run
     - every deck
   * - 2.5 ps step in place of 1.25 ps
     - the same deck with own buffers: 274.4 s against 421.7 s
     - 0.65
     - the same four decisions, but pulses 0.14 ps, strobes 0.32 ps and ring crossings up to 4.3 ps apart, against the 0.1 ps allowed
     - nowhere
   * - 1.25 ps only from 100 ps before to 400 ps after each reference edge, 2.5 ps between
     - settling deck, 6 reference cycles: 74.5 s against 112.5 s at 1.25 ps throughout
     - 0.66
     - the same six decisions, pulses within 0.005 ps, strobes within 0.017 ps, ring crossings within 0.011 ps and buffered crossings inside the windows within 0.054 ps
     - settling run
   * - closed output gate and static code buffers replaced by their loads, measured at the corner (0.57 to 0.92 fF a phase input, 969 and 1330 ohm with 0.22 fF a buffer output at tt)
     - five free-running core runs and four single injections: 93.6 s against 184.5 s and 115.6 s against 246.9 s
     - 0.51 and 0.47
     - free-running frequencies within 1.2 ppm, the same target code, injection shifts within 0.0022 rad, lock reference within 0.0007 UI, pulse delay within 0.001 ps
     - fits
   * - a leaner output gate, one enable latch for each pair of adjacent lanes (162 devices against 222)
     - the loop bench's whole transistor deck with the settled codes, cut to 4.25 reference cycles at tt, three pairs side by side: 340.4 s against 355.7 s, 345.4 s against 393.4 s and 283.8 s against 312.0 s
     - 0.88 to 0.96
     - path bench at tt, ss and ff: no gating error, the shortest pulse within 0.044 % and the gate's skew within 0.0054 ps of the present gate; the latch's margin at ss and 125 °C falls from 39.1 to 28.6 % of a period
     - not yet, since the loop, osc and model benches have not run on it

A 3.3 ps bound between the settling run's windows ran at 0.55 of the 1.25 ps run and passed the same check over six cycles, and a 5 ps bound rang on the phase buffers' outputs and stopped at 3.46 ns with a time step too small. The settling run keeps 2.5 ps, which ran 364 cycles without a stop.

Loop bench at tt with gap decisions
-----------------------------------

The trim now holds its code until the FTL leaves its first gear, which at tt takes about 125 reference cycles from the settling run's start, and has settled by about 140. The settling run therefore holds 150 cycles before the measured 64, against 176 before. ``signoff sim signoff/beaclk.toml loop --corner tt`` of these sources, beside one or two other loop runs and the model bench runs of other work, took 64 minutes of wall time. The fit took 441 s of CPU, the settling run 2512 s for 214 cycles (11.7 s a cycle), and the three ten-cycle transistor runs 903 to 938 s each, 80 s of CPU a simulated reference cycle. The bench's CPU was 5725 s, against 7245 s before. A first try at 100 cycles before the measured 64 (164 in all, 1962 s) still met every settling row, but its trim moved from 34 to 26 inside the measured window, so the transistor runs would have started 5 codes off the settled trim.

``signoff sim signoff/beaclk.toml loop --corner tt`` of the merged sources with the trim's reset code at 32, beside two model bench runs, took 83 minutes of wall time. The fit took 463 s of CPU, the settling run 3384 s for 240 reference cycles (14.1 s a cycle), and the three ten-cycle transistor runs 1120 to 1143 s each, 98 s of CPU a simulated reference cycle. The bench's CPU was 7245 s. The settling run holds 176 cycles before the measured 64, against the model's median of 257 cycles from injection-on to lock at tt. The trim's first gear drives it far from the reset code while the ring is still pulling in, and it needs about 150 cycles to come back, so holding the trim until the pull-in ends would shorten the chain.

The two FTL fault runs (``make loop-faults``, the settling part alone at tt, 300 and 64 cycles, on the sources before the recentred strobe) ran side by side with one fit worker each. Their fits took 717 and 746 s of CPU and their settling runs 4932 and 5009 s.

Model bench with its own offsets
--------------------------------

The model bench measures the injection and the detector itself at both temperature ends of its corner, at N = 14 and 18, and the jitter estimate kicks the ring at both N. Each run's CPU is the operating system's count for its ngspice process, where the earlier figures above were ngspice's own timer, which gives wall time. ``signoff sim`` of the bench alone at each corner, two ngspice runs at a time, corners one after the other, on a machine that other benches kept loaded:

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs
     - CPU at tt
   * - fit
     - one stepped ring run at each temperature end at 2 ps, and at each end and N = 14 and 18 a settled ring, a base run, four injections and up to six quick shots for the detector's flip point, with a pulse delay run and two strobe runs at each end
     - 1125 s (1011 s at ss, 1386 s at ff)
   * - jitter estimate
     - two kick runs at each of N = 14 and 18 (12 node kicks and one supply kick), pulse generator, strobe, buffer and detector edges, and the held-bias noise decks
     - 604 s (438 s at ss, 548 s at ff)
   * - loop
     - twelve lock runs (for each N one of 20 µs, one of 12 µs that runs on at M = 4, two of 6 µs) and four temperature ramps of 109 µs
     - 841 s (715 s at ss, 714 s at ff)
   * - model bench in all
     -
     - 2569 s (2163 s at ss, 2648 s at ff)

The new measurements doubled the injection runs and the kick runs. With the cuts below the bench took 2163 to 2648 s a corner, against the 2244 to 2555 s that ngspice's timer gave in the last CI run. Each cut was checked against the run it replaces:

- The ring sweep runs at 2 ps instead of 1 ps, which halves it (about 120 s a temperature end). Every sweep point read 0.011 to 0.057 % slower than the 1 ps sweep at tt, under half a fine LSB.
- The settled ring that starts the shots runs at 2 ps. The shots run at 1 ps from its state, and their base run starts from the same state, so the shifts and the flip point are taken against the same ring.
- N = 16 is interpolated between N = 14 and 18. At tt the interpolated shares at N = 16, 0.813 early and 0.379 late, were within 0.002 of those measured at N = 16 and 25 °C by the bench before this change.
- The corner's own temperature is interpolated between the two ends. At tt and 25 °C the shares moved by up to 0.055 at N = 14 and 18 against those measured directly, and the model's small-signal shares at N = 16 by 0.005.
- The flip point is bracketed to 2 ps by halving. At tt the untrimmed balance at code 32 came within 0.6 ps of the inject bench's figures at all four points, and the trim step within 0.12 ps.
- The jitter estimate kicks each ring node 12 times instead of 24. On the same runs at tt the ring term moved by 2.6 % at N = 14 and 2.3 % at N = 18. One supply kick replaces two, which agreed within 0.13 %, and the kick plan comes from the fitted frequency instead of a probe run. The kick deck's ring ran 0.70 to 0.77 % slower than that at tt, which leaves no gap over 0.146 of a cycle between kicks.
- The second start at each N runs on at M = 4 after lock instead of a run of its own.

A shorter injection run (1.8 ns instead of 2.1 ns) left two ring edges after the shift at N = 14, fewer than the three that the shift needs, so the runs keep their length.

Cheaper model and osc benches
-----------------------------

Each cut below was compared with the CI run of b7cdda3 at the same corner, whose model and osc benches ran the same decks as these sources. The new runs are ``signoff sim`` runs of the committed sources, two ngspice runs at a time on a machine that other work kept loaded, and every CPU figure is the bench's own printout unless the row says otherwise. The model bench at tt reproduced the CI run's injection shots to the last digit, and the tuning bench reproduced every osc figure of the CI run at tt, so a figure that moves is moved by the cut. The bounds of each check were set before its runs.

The same decks read 9 to 15 % more CPU in the tuning run than in the CI run (472 s against 409 s at -40 °C), and the new osc bench read 299 s at tt and -40 °C in one run and 208 s in a later one, so a ratio between runs at different times is good to about a third. The side-by-side runs give the cleaner ratio.

.. list-table::
   :header-rows: 1

   * - Cut
     - Deck and runs
     - CPU ratio
     - Check
     - Used
   * - osc bench: fine 0 and 127 of every band alone, without fine 64 and the drift codes at the other temperature end, which no row reads
     - osc at tt, ss and ff, -40 and 125 °C: 1741 s against 2402 s in the CI run (276 to 320 s a run against 378 to 427 s), and 1204 s (181 to 211 s a run) in a second set on the final sources. Side by side, the bench before and after took 224.6 s against 372.7 s at tt and -40 °C, and 182.3 s against 295.9 s at ff and 125 °C
     - 0.60 and 0.62 side by side (0.72 and 0.50 against the CI run)
     - f_low and f_high within 0.1 %, the smallest overlap within 0.2 points, and the buffer and prescaler figures unchanged, at all six points. f_low read 0.009 to 0.021 % higher, f_high the same, the overlap 0.037 to 0.059 points lower, and the buffer and prescaler figures the same to the last digit. No single code moved by more than 0.104 %, since the chains now start on other codes
     - CI osc bench, and ``make tuning`` for the band step, the drift and the supply figures
   * - model bench: ring sweep at 2.5 ps instead of 2 ps
     - model at tt (875931f): fit 1102 s against 1023 s, bench 2310 s against 2404 s; the sweep deck at tt and -40 °C at both steps side by side, 94.2 s against 111.3 s from the operating system
     - 0.85 (sweep decks side by side), about 35 s a corner
     - every sweep point within 0.05 %, the same bands, operating codes within 0.5 LSB and gain within 1 %, with lock_time and ftl_bandwidth within 5 %, jitter within 2 %, the margin within 1° and no ramp loss. The points read 0.008 to 0.043 % slower, the bands held, the codes moved 0.17 to 0.21 LSB and the gain 0.03 %, lock_time went from 4.122 to 3.994 µs, jitter from 2.135 to 2.146 ps and the margin by 0.02°, but ftl_bandwidth rose 6.5 % (0.1514 to 0.1613 MHz)
     - nowhere (ss and ff not run)
   * - N = 16 interpolated between the measured N = 14 and 18 (already in the bench)
     - single injections at N = 16 from the bench's own injection functions, outside the bench, at each temperature end that a corner reads (tt both, ss 125 °C, ff -40 °C), against the CI run's fits: 191 to 258 s an end
     - measuring N = 16 at both ends would add about 440 s a corner (436 s at tt)
     - beta on both sides within 2 % and the neutral point within 0.05 ps. At tt and -40 °C the betas agreed within 0.7 % but the neutral point missed by 0.054 ps. At tt and 125 °C the late beta missed by 6.0 % and the neutral point by 0.20 ps, at ss and 125 °C the early beta by 2.5 % and the neutral point by 0.51 ps, and at ff and -40 °C the late beta by 6.7 % and the neutral point by 0.19 ps. The detector balance that the model reads missed by 0.005, 0.72, 0.05 and 0.48 ps
     - fails, but the bench still interpolates (see below)
   * - 16 kicks in the jitter estimate
     - not run
     -
     - the estimate already kicks each ring node 12 times, fewer than 16
     - not applicable

The 2.5 ps sweep itself passed, but the model's loop runs follow their start closely. The 0.2 LSB that it moved the operating codes changed each lock run's path, so the tracking bandwidth of each N and M moved by -10 to +8 %, the wander term by up to 33 % and the lock time of one N by 17 %, while lock_time moved 3 % and jitter 0.5 %. Any cut that moves the fit or the noise sources moves these figures as much, so a cut of the model bench needs a check against the spread of the loop figures over seeds, which has not been measured.

The measured N = 16 follows its band more than its N. At ss the N = 16 point sits in band 0 with N = 18, and its neutral point (7.18 ps) matches N = 18's (7.18 ps) rather than the straight line (6.67 ps). At tt and ff the three N sit in three bands and the late side's beta bends between them. Measuring N = 16 at both temperature ends adds about a fifth to the model bench, and it changes the model's inputs at every corner, so it waits for model runs at all three corners with the measured N = 16, which have not been run.

Benches outside CI
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Make target
     - CPU at one corner
     - Why it is outside CI
   * - inject
     - ``make inject CORNER=tt``
     - 1411 to 1989 s a temperature with the nulling-code search (six points, transistors)
     - it holds the project's own detector_balance and trim_spare_codes rows at both temperature ends of every corner, about 3 core-hours in all
   * - tuning
     - ``make tuning CORNER=tt``
     - 472 s at -40 °C and 420 s at 125 °C at tt (``make tuning``)
     - no row reads fine 64 or the drift codes, which give the band step, the band drift and the ring's supply figures
   * - path
     - ``make path``
     - a few core-minutes
     - no row reads it
   * - jitter
     - ``make jitter CORNER=tt``
     - 230 to 256 s a corner
     - the model bench runs the same estimate, and this bench runs it alone on the fit that tests/cases holds, writing its block results for a recompute without ngspice
   * - FTL faults
     - ``make loop-faults``
     - the two ten-cycle runs at tt on each patched copy, about 15 core-minutes a copy at 1.25 ps, from the start record of a finished loop run
     - each fault must miss lock_transistor_typical, and the start record comes from a loop run at tt