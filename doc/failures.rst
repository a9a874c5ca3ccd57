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
   A 4 ps step bound in the settling run stopped with "timestep too small" at 0.38 ns, and a 2 ps bound stopped at 17 to 21 ns on a dac bridge once the real pulse generator was in. The run now uses a 1 ps bound, which finished at tt.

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

Open: FTL does not balance in the settling run
   At tt both detectors called the ring early in all 64 measured cycles, so the integrator slewed the fine code from 72.9 to 75.5 and the phase drifted 3.4 ps. The phase buffers switched at 0.34 to 0.36 V while the starved ring crosses near 0.21 V, which put the detector's balance 17 ps from the injection's neutral point. The buffers now detect the ring's own crossing (see Phase buffers), and the balance moved to +12.7 ps at tt, which the strobe must still take out.

Open: settling run stalls on a bridge
   The tt settling run with the crossing buffers stopped at 242 ns of about 480 with "timestep too small" on the pw0 dac bridge's branch, after 1369 s of CPU (``make loop-tt``). The bridge's output is static in that run, so the cause is not an edge of the logic. This is the stall first seen at ss at 289 ns.

Open: lor run not in lock
   The lor bench took its fine code from a 1.2 ns free-running run after a ``uic`` start, which left the ring 0.65 % slow of target while the header bias was still settling. Injection could not hold it, and the ring slipped a cycle every three to four reference periods before the stop. The bench now fails when the ring slips before the stop. The code must come from a settled ring.

Swapped band bits cannot fail lock time
   With band2 and band3 swapped the model still locked at N = 14, 16 and 18 within 4.35 to 4.54 µs at tt. The binary search, the choice among bands b to b + 2 and the fine range absorb any swapped pair. The band fault instead wires band4's switch to the band3 net, which leaves a gap of about 3.1 to 3.8 GHz at tt, where N = 14 never locks.

Open: tracking bandwidth above 2 MHz
   With the reset gain k = 9 and the phase spread of a model run that carries no random noise, the weaker late side of the injection gives 2.35 MHz at tt and 2.45 MHz at ss (N = 18). A noiseless spread is small, so the bang-bang gain it gives is large. Open: the model run must carry the ring's estimated random phase noise, after which the gain is chosen again.

Transistor run length
   Ten reference cycles of the whole deck took over 30 minutes of wall time while two such runs shared the machine with other work. Alone, the deck runs at 15 s of CPU a nanosecond at 1 ps. The loop bench now makes one transistor run, whose start shows both the count and the sign of the correction, at a 1.25 ps step bound (200 steps a ring cycle).

Phase buffers and strobe
------------------------

Buffers off the ring's crossing
   The single-ended buffer switched at 0.34 to 0.36 V on a ring that crosses near 0.21 V, so complementary buffered phases were 20 ps apart and buffered ph0 had 39 % duty. The buffer now compares node k with node k + 5 in a PMOS pair with an NMOS mirror, so it switches at the ring's crossing. The detector's input slope rose from 6.6 to 193 mV/ps.

Skew of the buffer's output stage
   With a 4:6 output stage the complementary skew reached 3.08 ps at ss and -40 °C, because the 1:1 mirror makes the falling edge slower by an amount that grows at ss and cold. A 6:8 stage centres the spread and gives at most 1.99 ps over the six osc points, which leaves almost no margin to the project's 2 ps row. Open: an equal standing current into both mirror sides would keep the mirror from switching off.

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

Open: trim range at ff and 125 °C
   With the fixed 0.6 fF on sb, the inject bench at ff and 125 °C found the detector deciding late at the neutral point at every code from 42 to 63 for N = 18, so the balance there lies beyond the trim range. One code moves the strobe by about 0.15 ps there, against 0.23 to 0.33 ps elsewhere. The range needs more capacitance in the upper bits or a larger step at hot corners. At N = 14 the bench's neutral-point search stopped first, because both injections of its close pair shifted the ring the same way.

Inject bench out of range at ss and 125 °C
   The inject bench tunes the ring by band at fine 64. At ss and 125 °C band 0 runs at 4.131 GHz, so N = 18 (4.5 GHz) failed the 3 % tuning test before any injection. The bench now moves the fine code of an end band on a straight line of period through fine 64 and the end code.

Inject bench current run too short at ss and 125 °C
   The run that reads the supply currents over one reference period stopped 100 ps after the second reference edge, and at ss and 125 °C the strobe comes about 95 ps after its edge, so the bench found one strobe for two edges and failed. The run now lasts 200 ps past the second edge.

Detector unresolved in the short injection runs
   To save CPU the flip-point searches run only until the detector has decided. With the decision read 0.2 ns after the strobe, a crossing 0.3 ps from the flip point at ss and 125 °C left q_main at 0.254 V, and the bench stopped. The short runs now read the detector 0.6 ns after the strobe, as the full runs do, and stop 0.7 ns after the ring's crossing instead of 1.85 ns after the start.

Logic through d_cosim
---------------------

Calibration gears left on noise
   The first trim integrator left each gear after three sign reversals, as the FTL does. Calibration starts from a ring that the FTL has balanced on the strobe, so the trim's decisions are balanced at first and reverse at once. The trim reached its fine gear early and stopped up to 9.4 ps from the neutral point in the logic bench (a 1.2 ps trim step then). Each gear is now left on a 64-cycle block in which the decisions after the gaps and the others are balanced, the second also only once the block's mean code moved by less than half a code, and each gear starts from the block's mean.

Lock lost after calibration
   When calibration stopped at lock, the trim's last fraction of a code left the ring a fraction of a picosecond off the detector's balance, and the FTL in its 2^-9 LSB tracking gear took long enough to follow that two lock windows missed. The FTL now goes back to its 1/64 LSB gear when calibration stops, or to the tracking gear if GAIN asks for a larger step, since a 1/64 LSB gear could not follow the logic bench's 12 % drift with GAIN = 4.

Open: lock time with a strobe offset
   With the detector's balance 13 or 20 ps off the neutral point at the mid code, lock from reset takes 5.11 to 5.28 µs in the logic bench (behavioural ring with the measured betas, 1.67 ps a trim code), against 4.61 to 4.69 µs with no offset and the 5 µs limit. The trim moves at the pace at which the FTL, which sees one decision in four, follows the phase before injection. A mid code nearer each corner's own offset, or a stored code, shortens it.

Lock chatter after the gears
   Lock asserted and dropped again within a few hundred ns, because the last gear takes tens of decisions to remove what the 1/64 LSB gear leaves. Lock is now held from the 1/64 LSB gear on and drops only after two 64-cycle windows in a row miss the wider limits.

Gears left too early
   Single detector flips from noise counted as sign reversals, so each gear was left while still biased and lock took up to 5.15 µs with some noise seeds. A reversal is now a new sign held for two decisions, and lock takes 4.35 to 4.57 µs in the logic bench.

Count test not ready at injection start
   The lock detector's count window started only with tracking, which held the gears for 64 cycles. The window now runs on from the search into tracking.

Detector polarity
   The polarity sampler and the main sampler both invert at the other lock polarity, so a plain XOR of the two gives the wrong sign in both. The sampler uses XNOR (rtl/ftl_sampler.sv derives it).

ngspice exits 0 when the co-simulated library fails
   Neither a Verilator failure inside vlnggen nor a missing library stops ngspice. The make rule deletes the old library and checks that a new one exists, and the benches fail on "cannot open shared library" in the log.

Codes at time zero
   The first transistor runs spent three reference cycles at the reset codes (band 16, fine 64) while the reset synchroniser and the preset load ran, so the ring was far off target when injection began. With preset_start strapped the presets now drive the codes and injection from reset on, until the modulator drives the loaded code.

Behavioural model
-----------------

Ring bias noise
   The first jitter estimate put the ring term at 5.3 to 6.1 ps rms against a 1.2 ps budget, almost all of it from the ring supply. The bias loop ran its mirror at about 5 µA, and its current noise was copied 37.5:1 onto the 300-fin header with a pole near 17 MHz, inside the injection bandwidth. Every loop device is now 32 times its trimmed size at the same current density (300:256 mirror, about 158 µA a branch, 0.22 mW more), and the header gate's filter is 60 pF. The estimate's ring term at tt fell to 1.23 ps (schematic, jitter module run at tt). An RC between the loop and the header gate made it worse, since the resistor's noise reaches a 2 mS gate, and a larger capacitor alone slowed start-up to 0.5 to 1.4 µs.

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
