Design failures
===============

Each entry is a failure met while building the first closed loop, with its cause and the fix that is now in the sources.

Loop and benches
----------------

Kit buffer cells stall the transient
   The kit's cell netlists join nodes with 10 µΩ resistors. Eighteen BUFx2 cells made no progress in 5 minutes of a 2 ns transient. The benches raise every resistor under 10 mΩ to 10 mΩ in their copy of the cell netlist (benches/spice.py), which changes no delay. With that, 0.5 ns of the same deck took 2.7 s.

Operating point of the whole core ends in NaN
   With the codes held and the ring kicked by ``.ic`` on two nodes, gmin and source stepping ended in NaN at most codes, and the output gate's latches had no single solution behind a ring at its metastable point. The core decks now set four ring stages to their logic levels with ``.ic``, start the operating point with gmin stepping (``.option noopiter``) and shunt every node with 1 GΩ. This converges at tt and ss, not yet at ff.

Ring stays at zero behind a supply ramp
   A supply ramp from 0 V with ``uic`` left the ring header at zero current for the whole 1 ns run. A separate power-up run of the ring started within 7 to 26 ns after a 2 ns ramp, since the start-up device charges the 0.5 pF filter on the header gate slowly. The loop bench starts from an operating point instead. A faster start-up is still to be designed.

Transient step of the settling run
   A 4 ps step bound in the settling run stopped with "timestep too small" at 0.38 ns, and a 2 ps bound stopped at 17 to 21 ns on a dac bridge once the real pulse generator was in. The run now uses a 1 ps bound, which finished at tt.

Open: operating point of the transistor run
   With the logic's bridges attached, the ten-cycle transistor run at tt finds no operating point, while the same core with static code sources converges. A likely cause is the bridges' undefined output level (half the supply) on the code inputs during the operating point; this is not confirmed yet.

Open: settling run at ss
   The settling run at ss stalled at 289 ns with "timestep too small" on a dac bridge output. At tt the same stall appeared at 17 to 21 ns with a 2 ps step bound and went away at 1 ps, and wire loads on the bridge outputs did not remove it.

Open: operating point at ff
   The whole core's operating point fails at ff (0.735 V, -40 °C) in the injection-strength run. A shunt of 100 Mohm, gmin of 1e-11, plain Newton and node guesses on the injection nodes each failed too.

Open: FTL does not balance in the settling run
   At tt both detectors called the ring early in all 64 measured cycles, so the integrator slewed the fine code from 72.9 to 75.5 and the phase drifted 3.4 ps. The strobe's position against the fitted injection's neutral point is the first thing to check.

Transistor run length
   Ten reference cycles of the whole deck took over 30 minutes of wall time while two such runs shared the machine with other work. Alone, the deck runs at 15 s of CPU a nanosecond at 1 ps. The loop bench now makes one transistor run, whose start shows both the count and the sign of the correction, at a 1.25 ps step bound (200 steps a ring cycle).

Logic through d_cosim
---------------------

Detector polarity
   The polarity sampler and the main sampler both invert at the other lock polarity, so a plain XOR of the two gives the wrong sign in both. The sampler uses XNOR (rtl/ftl_sampler.sv derives it).

ngspice exits 0 when the co-simulated library fails
   Neither a Verilator failure inside vlnggen nor a missing library stops ngspice. The make rule deletes the old library and checks that a new one exists, and the benches fail on "cannot open shared library" in the log.

Codes at time zero
   The first transistor runs spent three reference cycles at the reset codes (band 16, fine 64) while the reset synchroniser and the preset load ran, so the ring was far off target when injection began. With preset_start strapped the presets now drive the codes and injection from reset on, until the modulator drives the loaded code.

Behavioural model
-----------------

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
