Run time
========

CI runs ``signoff run signoff/beaclk.toml`` whole, and every bench prints its own CPU time. The plan holds the benches of one run within 240 core-minutes. A corner of the loop bench costs about 95 core-minutes, so CI runs it at tt alone, and ss and ff run from ``make loop CORNER=ss`` and ``CORNER=ff``. The benches that no row in CI reads, or whose rows cannot pass yet, run by make targets from benches/extra.toml.

Benches in CI
-------------

CPU of each bench in the clean-clone run of ``.ci/run`` on the committed sources (eight cores, all benches side by side, so every figure reads higher than a quiet machine would give).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - osc
     - tt, ss, ff at -40 and 125 °C
     - 533 to 586 s
     - 56 core-minutes
   * - model
     - tt, ss, ff
     - 2555 s at tt, 2244 s at ss, 2245 s at ff (fit 897 to 1306 s, jitter terms 585 to 639 s, loop 610 to 745 s)
     - 117 core-minutes
   * - loop
     - tt
     - 7062 s (fit 1302 s, settling run 2961 s, two transistor runs 2799 s)
     - 118 core-minutes
   * - logic
     - once, no corner
     - about 20 s
     - 0.3 core-minutes
   * - fault detector_sign
     - the logic bench on a patched copy
     - about 20 s
     - 0.3 core-minutes

That is about 292 core-minutes in all. The whole CI run took 88 minutes of wall time on eight cores, set by the loop bench, whose settling run is one ngspice run of about 45 minutes. The total is over the plan's 240 core-minutes, and the first half hour of the run shared the machine with two more transistor runs, which inflates every CPU figure above.

Before this configuration, the osc bench took 73 core-minutes and the model bench 198 (CI run of the earlier sources). The osc bench now runs its frequency chains at 50 steps a period from the running ring supply, and the model bench's cuts follow.

Model bench after the cut
-------------------------

The model bench was cut from about 70 to about 32 CPU-minutes a corner, which is still over the 25 minutes that the CI budget leaves it. The figures below are from ``signoff sim`` runs of the bench alone at each corner, two ngspice runs at a time, on a machine that other runs kept fully loaded, so they read higher than a quiet machine would give.

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs
     - CPU at ff
   * - fit
     - one stepped ring run at each temperature end (11 codes each), and at N = 14, 16 and 18 a settled ring, the pulse delay, a base run and four single injections
     - 785 s (570 s at ss, 658 s at tt)
   * - jitter estimate
     - two kick runs of the ring, pulse generator and buffer edges, and the held-bias noise decks
     - 592 s (502 s at ss, 463 s at tt)
   * - loop
     - twelve lock runs of 6 µs (three of them 20 µs, for the tracking figures) and four temperature ramps of 109 µs, each with seeded noise
     - 545 s (587 s at tt)
   * - model bench in all
     -
     - 1922 s, or 32 minutes (1835 s in the run before the unlock change, 1709 s at tt)

The cuts, each checked against the runs it replaced:

- The ring sweep steps the codes through one run at each temperature end. It agreed with the 22 separate runs of the CI run within 0.04 % at every point at tt, and took about 400 s of CPU against their 1420 s.
- The injections start from a 3.2 ns settled ring, probe the neutral point with two shots instead of three, and stop at 2.1 ns.
- The kicks of the jitter estimate are 3.6 periods apart instead of 4.6.
- The loop model draws its pulse and strobe from time instead of from sources, reads its noise from a file, and scales its detector's hold equations, which took a flip of the decision from about 35 time steps to about 10. The tracking record is 12 µs, and the wander below its lowest resolved frequency is extended as 1/f.

The four temperature ramps are 437 µs of the 560 µs of loop time, and the row needs all of them. The next cuts would be fewer kicks (16 would save about 150 s, with a coarser sensitivity function) and fewer shots at N = 16.

The band-bits fault reruns the model bench at every corner, about 90 core-minutes, so it runs only with ``--release``.

Benches outside CI
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Make target
     - CPU at one corner
     - Why it is outside CI
   * - loop at ss and ff
     - ``make loop CORNER=ss``, ``make loop CORNER=ff``
     - about 95 core-minutes, as at tt
     - two more corners would take CI to about 400 core-minutes
   * - lor
     - ``make lor CORNER=tt``
     - 58 core-minutes at tt, 42 of them in the stop run
     - its rows need every corner, which CI cannot hold
   * - inject
     - ``make inject CORNER=tt``
     - 28 to 35 core-minutes a temperature with the strobe trim search (1692 to 2122 s at tt and ff)
     - it holds the project's own detector-balance row, which ss does not reach yet
   * - path
     - ``make path``
     - a few core-minutes
     - no row reads it

The loop bench at tt in the dry run before CI: the fit (band sweep, core start, five free-running core runs and four single injections) took 774 s, the settling run 2349 s for 137 reference cycles of the behavioural ring with transistor pulse generator, buffers and detectors, and each ten-cycle transistor run of the whole deck about 1300 s. The whole transistor deck holds 775 BSIM-CMG devices and runs at about 100 to 120 s of CPU a reference cycle at tt with KLU and a 1.25 ps step on a loaded machine. A closed loop on transistors from preset codes over about 140 reference cycles would take four to five hours a corner, so the loop bench keeps the two-run form that the specification allows, and each figure names its run.

The specification's rows need whole-deck cycles at every corner in the loop, lor, agree and spacing benches. At this deck's speed those cannot fit in 240 core-minutes at three corners, so those rows stay pending at ss and ff until the deck gets faster or the budget changes.

Model bench with the strobe trim
--------------------------------

With the strobe's measured offset and the calibration in the model, ``signoff sim`` of the model bench at each corner, the three corners side by side with one ngspice run each (MODEL_WORKERS=1) and the loop bench beside them, took 2354 s at tt, 2364 s at ss and 2304 s at ff: the fit 851 to 984 s, the jitter terms 608 to 673 s and the loop runs 750 to 780 s. That is about 117 core-minutes for the three corners, as in the last CI run.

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

A 3.3 ps bound between the settling run's windows ran at 0.55 of the 1.25 ps run and passed the same check over six cycles, and a 5 ps bound rang on the phase buffers' outputs and stopped at 3.46 ns with a time step too small. The settling run keeps 2.5 ps, which ran 364 cycles without a stop.

Loop bench at tt with gap decisions
-----------------------------------

``signoff sim signoff/beaclk.toml loop --corner tt`` of the merged sources (logic with the skip pattern and the running trim, recentred strobe) took 83 minutes of wall time beside two model bench runs. The fit took 463 s of CPU and about 4 minutes, the settling run 3384 s for 240 reference cycles (14.1 s a cycle), and the three ten-cycle transistor runs 1120 to 1143 s each, 98 s of CPU a simulated reference cycle. The bench's CPU was 7245 s. The settling run's 176 cycles before the measured 64 follow the model's median from injection-on to lock at tt (257 cycles), and the bench is over the 70 minutes aimed at.
