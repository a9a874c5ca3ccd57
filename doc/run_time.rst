Run time
========

CI runs ``signoff run signoff/beaclk.toml`` whole, and every bench prints its own CPU time. The plan holds the benches of one run within 240 core-minutes. The benches whose figures cannot pass yet, and which cost the most, are kept out of that configuration and run by make targets from benches/extra.toml, with their rows in the pending list.

Benches in CI
-------------

CPU of each bench in the clean-clone run of ``.ci/run`` on the committed sources (eight cores, all benches side by side), before the model bench was cut.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - osc
     - tt, ss, ff at -40 and 125 °C
     - 698 to 753 s
     - 73 core-minutes
   * - model
     - tt, ss, ff
     - 4208 s at tt, 4191 s at ss, 3461 s at ff (fit 2146 s, loop 1336 s and jitter estimate at tt)
     - 198 core-minutes
   * - logic
     - once, no corner
     - about 20 s
     - 0.3 core-minutes
   * - fault detector_sign
     - the logic bench on a patched copy
     - about 20 s
     - 0.3 core-minutes

That is about 272 core-minutes in all, over the plan's 240. The whole CI run took 55 minutes of wall time on eight cores.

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

The band-bits fault reruns the model bench at every corner, about 200 core-minutes, so it runs only with ``--release``.

Benches outside CI
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Make target
     - CPU at one corner
     - Why it is outside CI
   * - loop
     - ``make loop-tt``, ``make loop CORNER=ss``
     - about 100 core-minutes when whole (fit 15, settling run 45, two transistor runs of 24 each)
     - its settling run stops at 242 ns at tt on a bridge's step control, so no row can pass yet
   * - lor
     - ``make lor CORNER=tt``
     - 61 to 67 core-minutes
     - its ring does not start in lock yet
   * - inject
     - ``make inject CORNER=tt``
     - about 18 core-minutes a temperature
     - it holds the detector balance, which misses by 12.7 ps at tt
   * - path
     - ``make path``
     - a few core-minutes
     - no row reads it

The whole transistor deck (netlists/beaclk_core.sp with its leaf cells) holds 775 BSIM-CMG devices, 50 more than in the first loop because each crossing buffer has nine devices where the old one had four. A ten-cycle run of it with the logic through d_cosim took about 24 CPU-minutes at tt on a loaded machine, where the first loop measured 60 s a reference cycle alone. At that rate a closed loop from preset codes over about 120 reference cycles would take two to four hours a corner, so the loop bench keeps the two-run form: a settling run with the behavioural ring and divider fitted at the corner, and two ten-cycle runs of the whole transistor deck started in lock, one fine LSB fast and one slow of the settling run's balanced code. Each figure names its run.
