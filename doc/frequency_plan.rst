Frequency plan against measured numbers
=======================================

These are the first measured ASAP7 numbers for the plan's budgets. Every figure is from a transistor schematic simulation, with estimated wire loads, and names the run that made it. ``osc`` is ``signoff sim signoff/beaclk.toml osc --corner C``, which signoff runs at -40 °C and at 125 °C of each corner. The band step and the band drift below came from the osc bench when it also swept fine 64 of every band and the drift codes at the other end, which CI no longer runs. ``make tuning CORNER=C`` runs that sweep now. ``path`` and ``inject`` are the characterisation benches of the same configuration, and ``loop`` is the loop bench.

Ring and cap banks
------------------

The ring is current-starved from a header whose current follows 1/R (a weak-inversion loop that holds I·R at the step between rvt and slvt thresholds). A ring on vdd spread 2.45× in frequency from ff at -40 °C to ss at 125 °C, which would have needed coarse steps of about 6 %. The 1/R current brings the spread to about 1.9×.

.. list-table:: osc bench, transistors
   :header-rows: 1

   * - Corner, temperature
     - lowest (GHz)
     - highest (GHz)
     - smallest overlap (%)
     - largest band step (%)
     - smallest fine range (%)
     - fine LSB, fastest / slowest band (%)
     - band drift, -40 to 125 °C (%)
     - prescaler ratio
   * - tt, -40 °C
     - 2.492
     - 5.540
     - 10.04
     - 2.86
     - 11.64
     - 0.182 / 0.092
     - 1.95
     - 1.91
   * - tt, 125 °C
     - 2.544
     - 5.412
     - 9.60
     - 2.66
     - 11.13
     - 0.166 / 0.088
     - 1.84
     - 1.59
   * - ss, -40 °C
     - 1.950
     - 4.876
     - 11.03
     - 3.44
     - 12.79
     - 0.222 / 0.101
     - 2.09
     - 2.06
   * - ss, 125 °C
     - 1.975
     - 4.723
     - 10.63
     - 3.20
     - 12.33
     - 0.204 / 0.097
     - 2.12
     - 1.85
   * - ff, -40 °C
     - 3.207
     - 6.255
     - 8.81
     - 2.29
     - 10.22
     - 0.142 / 0.080
     - 1.87
     - 1.61
   * - ff, 125 °C
     - 3.273
     - 6.129
     - 8.35
     - 2.11
     - 9.69
     - 0.130 / 0.076
     - 1.78
     - 1.145

What this does to the plan:

- Coverage of 3.3 to 4.7 GHz, the band step (at most 3.44 % against 3.5 %), the overlap (at least 8.35 % against 4 %) and the fine range (at least 9.69 % against about 9.5 %) hold at all six points.
- The band drift from -40 to 125 °C is up to 2.12 %, against the 1.5 % budget of DR1. Low bands are device-limited and slow down when hot, while high bands are current-limited and speed up, so trimming the bias slope only moves the error between them. With the measured drift, the plan's rule for the fine range (twice the drift plus half the largest step plus a count of 0.9 % plus 1 %) asks for 2 × (2.12 + 1.72 + 0.9 + 1) = 11.5 %, and the smallest measured fine range is 9.69 % (ff, 125 °C), so the rule is missed by about 1.8 %. The temp_ramp row of the model shows that no band hop is needed. Ramped between -40 and 125 °C in 100 µs at ff, where the drift in fine LSB is largest, the fine code at N = 14 moved from 66 to 92 rising (band 26) and from 56 to 32 falling (band 28), and no cycle had lock low (model bench at ff with the estimated ring and reference noise). The limit there is the tracking slew, not the fine range, which is why the tracking step doubles in bands 16 to 31.
- The fine LSB at the fastest band is 0.13 to 0.22 %, against about 0.1 %. The coarse range must be about 2.3× wide to cover the corner spread, so the same fine bank gives a larger LSB there. This raises the modulator's quantisation term in the jitter and spur budgets.
- The ring with its bias draws 196 µA at 4 GHz at tt and 25 °C (0.14 mW), far below the 4.2 mW of the power budget. The ring's phase noise must therefore come from measured sensitivities, not from the power budget.
- The ring swings only to its starved supply, about 0.43 V. With that swing the phase buffer's output reaches 0.68 V at 6.1 GHz at ff and 125 °C, and it is the phase buffer, not the prescaler, that limits prescaler_headroom (1.145 against 1.1). Re-centring the phase buffer's input threshold is the next step.

Output path
-----------

From the path bench, transistors, ten-phase sources with 25 ps edges through 1 kΩ into the phase buffers.

.. list-table:: path bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - phase buffer delay at 4.5 GHz (ps)
     - 16.8
     - 20.9
     - 14.0
   * - output gate delay / slew (ps)
     - 39.6 / 14.6
     - 57.0 / 26.2
     - 29.2 / 8.4
   * - shortest gated pulse, enable swept over one period (%)
     - 49.4
     - 48.9
     - 49.6
   * - prescaler divides by 8 from 1 to 12 GHz (bench limits)
     - yes
     - yes
     - yes
   * - ten buffers, gate with ten 20 fF loads, prescaler at 4 GHz (µA)
     - 83.5 / 878 / 4.4
     - 73.0 / 882 / 4.4
     - 102 / 899 / 4.6

The buffers and gate add about 0.28 ps (tt), 0.36 ps (ss) and 0.23 ps (ff) sigma to each adjacent spacing, from one device at a time at one sigma of delvtrand summed in root-sum-square. That leaves about 0.45 ps of the 0.6 ps budget for the ring. This is an estimate from single-device runs, not the 30-seed row.

The prescaler still divides beyond 18 GHz at ss with every device at one fin, so the plan's fault "a TSPC stage with a halved clock device fails prescaler_headroom" cannot fail that row. A different slip is needed for that fault (see the pending list).

Injection, detector and loop
----------------------------

The loop bench measures these at the corner it runs, from its own transistor runs of the whole core (sweep decks with the ring and its loaded buffers, then single injections of the whole core). The numbers below are from ``signoff sim signoff/beaclk.toml loop --corner tt`` and ``--corner ss`` on the committed sources, read from the runs' own output files.

.. list-table:: loop bench, transistors
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - band for 4 GHz, and its frequency at fine 0 / 64 / 127 (GHz)
     - 8: 4.423 / 4.057 / 3.750
     - 1: 4.597 / 4.086 / 3.677
   * - fine LSB at fine 64 (%)
     - 0.132
     - 0.181
   * - injection pulse width, inj against injb crossing (ps)
     - 20.6
     - 28.0
   * - phase shift of one injection 0.1 UI early / late (rad)
     - -0.582 for +0.598 / +0.133 for -0.658
     - -0.478 for +0.611 / +0.094 for -0.645
   * - injection strength beta, linear through those two points
     - 0.57
     - 0.46
   * - lock range beta × f_ref / 2π (MHz)
     - 22.7
     - 18.1
   * - neutral point after the pulse's rising crossing (ps)
     - 16.9
     - 17.5

What this does to the plan:

- beta meets the 0.55 to 0.75 budget at tt and misses it at ss (0.46). The lock range at ss is 18.1 MHz, 0.45 % at N = 16, against a fine LSB of 0.18 %, so the loop still holds a code within the lock range, but with less margin than the plan's 0.49 %.
- The correction is strongly asymmetric: an early ring is pulled back four times harder than a late ring is pushed forward. Its cause has not been analysed yet. It makes the detector's balance point, not the pulse centre, the place where the spur is lowest, and it argues for measuring the spur at the detectors' own balance.
- The neutral point sits near the middle of the pulse (17 ps after its rising crossing for a 21 to 28 ps pulse), which is where the strobe must sample.


Pulse generator and detector
----------------------------

From the inject bench (``signoff sim signoff/beaclk.toml inject --corner C``), transistors. Its beta is the mean of the early and late sides, measured 0.1 UI about the neutral point found by bracketing, so it differs from the loop bench's two-point figure above.

.. list-table:: inject bench
   :header-rows: 1

   * - Corner
     - pulse width, trim 0 to 3 (ps)
     - beta early / late / mean
     - strobe offset from the neutral point (ps)
     - pulse generator and bias / one detector (µA)
   * - tt
     - 22.7 / 25.7 / 27.9 / 31.0
     - 0.830 / 0.377 / 0.603
     - +17.1
     - 26.5 / 0.72
   * - ss
     - 31.2 / 35.4 / 38.4 / 42.5
     - 0.812 / 0.320 / 0.566
     - +27.2
     - 25.0 / 0.53
   * - ff
     - 19.8 / 22.2 / 24.3 / 26.8
     - 0.893 / 0.396 / 0.644
     - -58.2
     - 29.3 / 0.82

What this does to the plan:

- The strobe misses the neutral point by 17 ps at tt against the 2 ps of the spur budget, which explains why the settling run's detectors called the ring early in every cycle. The ring crosses near 0.21 V (vring about 0.43 V), but the phase buffer switches at 0.34 to 0.36 V, so buffered ph5 falls about 20 ps before buffered ph0 rises and both detector inputs sit near 0 V around the crossing. No strobe position gives under 2 ps until the phase buffer's threshold matches the ring's crossing level. The same skew leaves buffered ph0 high for only 39 % of a period, below the 40 % of lor_clean_output.
- The late side of the injection removes only 0.24 to 0.40 of an error at every corner, so the slow-side lock range is 12.7 to 15.7 MHz (0.32 to 0.39 %), below the plan's 0.49 %. A run with vring held by an ideal source showed that the header's droop adds part of this asymmetry. A stiffer ring supply, injection at two stages or current injection are the candidates.
- The detector's systematic offset is under 0.05 ps. Its mismatch, estimated from 8 seeds at tt outside the bench, is about 10 mV sigma, or 1.5 ps at the present 6.6 mV/ps input slope.

Phase buffers at the ring's crossing
------------------------------------

The phase buffer compares ring node k with node k + 5 in a PMOS pair (pmos_slvt, l = 50 nm, four fins, first l = 100 nm with two fins) with an NMOS 1:1 mirror, then two inverters to full swing (2:3, then 6:9). It switches at the ring's own crossing at every corner. Its input offset is about 3.2 mV sigma a device, as with the earlier pair of the same gate area, 4.5 mV for the pair plus the mirror's share, above the plan's 3 mV. The 50 nm pair has about twice the current and input load of the 100 nm one, which made the ring 1.6 to 2 % slower and left range_high at 4.546 GHz at ss and 125 °C (osc bench, transistors). The figures below were measured with the 100 nm pair, except where a run says otherwise.

.. list-table:: osc bench with the crossing buffers, transistors (``signoff sim signoff/beaclk.toml osc --corner C --at temp=T``)
   :header-rows: 1

   * - Corner, temperature
     - lowest / highest (GHz)
     - smallest overlap (%)
     - prescaler ratio
     - complementary skew (ps)
     - duty, min to max (%)
     - buffer delay (ps)
   * - tt, -40 °C
     - 2.459 / 5.382
     - 9.89
     - 2.41
     - 0.19
     - 49.94 to 50.10
     - 32.4
   * - tt, 125 °C
     - 2.517 / 5.288
     - 9.48
     - 2.39
     - 0.94
     - 49.67 to 49.88
     - 44.1
   * - ss, -40 °C
     - 1.937 / 4.795
     - 10.94
     - 2.41
     - 1.99
     - 50.48 to 50.90
     - 41.1
   * - ss, 125 °C
     - 1.963 / 4.658
     - 10.56
     - 2.40
     - 1.50
     - 50.21 to 50.70
     - 55.0
   * - ff, -40 °C
     - 3.130 / 5.967
     - 8.58
     - 2.41
     - 0.83
     - 49.70 to 49.74
     - 25.8
   * - ff, 125 °C
     - 3.206 / 5.894
     - 8.17
     - 2.39
     - 1.71
     - 49.40 to 49.48
     - 36.7

What this does to the plan:

- The ring-to-buffer interface budget (2 ps skew, 50 ± 2 % duty) holds at all six points, but the skew at ss and -40 °C is 1.99 ps, with no margin. The falling edge through the mirror slows at ss and cold.
- The prescaler ratio at ff and 125 °C rose from 1.145 to 2.39, since the buffer now makes full swing at every corner.
- Ten buffers draw 231 µA at 4 GHz and tt (path bench with 0.43 V, 40 ps ring-like sources), about 0.16 mW against the 3.5 mW of the power budget.

Detector balance with the crossing buffers
------------------------------------------

From the inject bench at tt and -40 °C (``signoff sim benches/extra.toml inject --corner tt --at temp=-40``, transistors, 1070 s of CPU). No other corner or temperature was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 14
     - N = 18
   * - detector balance against the neutral point (ps)
     - +12.67
     - +12.80
   * - neutral point after the pulse centre (ps)
     - 5.61
     - 6.46
   * - beta early / late
     - 0.908 / 0.381
     - 0.947 / 0.279
   * - lock range early / late (%)
     - 1.039 / 0.435
     - 0.844 / 0.249

What this does to the plan:

- The detector's input slope rose from 6.6 to 193 mV/ps, so 10 mV of detector mismatch is now about 0.05 ps.
- The balance is the same at both N, so the reference-launched strobe is a fixed 12.7 ps late at tt. Three attempts at the replica strobe failed (see the design-failure note), so the offset calibration of the plan's fallback is the next step.
- The late side's lock range at N = 18 is 0.249 %, below the search residual and first-gear overshoot that the plan's rule asks it to hold.

Strobe trim
-----------

The reference-launched strobe passes a 6-bit capacitor bank on its second starved node (sb). A set bit ties its capacitor's bottom plate to vdd through a PMOS, so a higher code delays the strobe. The logic's trim loop drives the code from the ordinary detector decisions in every mode, and resets it to code 26, the middle of the nulling codes over the corners. The first starved stage of the strobe runs at 28 fins. The first strobe buffer stage has a one-fin NMOS at l = 20n, to keep sb light, and a two-fin PMOS at l = 40n, which starts the strobe's rising edge and adds 1.7 to 4.4 ps. That delay varies much less over the corners than the trim step does, so it moves the nulling code by about 16 codes at ff and 125 °C, where the step is smallest, and by about 7 at ss and -40 °C. The spread of the nulling codes narrows and moves down, and the top of the range keeps the larger spare, because the falling temperature ramps at ff move the trim up from its hot null by about 20 codes.

From the inject bench on the present netlist (``signoff sim benches/extra.toml inject --corner C --at temp=-40,125``, transistors). "Untrimmed" is the balance at code 32, the nulling code is interpolated between the two codes either side of the neutral point, and "spare" is the smaller distance of a nulling code from code 0 or 63. The step is the change of balance between those two codes, which the bench resolves to 0.33 ps.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - untrimmed balance N = 14 / 18 (ps)
     - nulling code N = 14 / 18
     - step N = 14 / 18 (ps)
     - spare codes
     - CPU (s)
   * - tt, -40 °C
     - +12.73 / +11.60
     - 19.17 / 17.83
     - 1.00 / 1.00
     - 17.8
     - 718
   * - tt, 125 °C
     - +4.60 / +7.05
     - 26.25 / 23.50
     - 0.67 / 1.00
     - 23.5
     - 649
   * - ss, -40 °C
     - +19.27 / +15.59
     - 12.50 / 12.25
     - 1.00 / 0.67
     - 12.3
     - 813
   * - ss, 125 °C
     - +15.01 / +13.70
     - 17.50 / 15.62
     - 1.00 / 1.33
     - 15.6
     - 725
   * - ff, -40 °C
     - +2.75 / +4.18
     - 29.17 / 26.75
     - 1.00 / 0.67
     - 26.8
     - 688
   * - ff, 125 °C
     - -2.77 / -0.99
     - 39.50 / 34.50
     - 0.33 / 0.33
     - 23.5
     - 699

What this does to the plan:

- The nulling codes span 12.25 (ss, -40 °C, N = 18) to 39.5 (ff, 125 °C, N = 14), so 12.25 and 23.5 codes are spare at the two ends against the 8 of the plan, and the trimmed balance lies within ±0.5 ps of the neutral point at every point (own rows trim_spare_codes and detector_balance, outside CI).
- The trim still moves the balance only about 0.33 ps a code at ff and 125 °C, against 0.67 to 1.33 ps elsewhere, so the 23.5 codes spare there are about 8 ps of balance.
- In the model bench's temperature ramps the trim stayed within codes 18 to 52 at ff, 9 to 26 at ss and 16 to 34 at tt. With the nulling codes centred instead (15.8 to 46.5, reset code 31) the falling ff ramps reached codes 61 and 62 (Design failures, trim range at ff and 125 °C with the core's loads).
- The nulling codes move less with temperature than with the earlier strobe: by 7 codes at tt from -40 to 125 °C (14 before), 10 at ff (19) and 5 at ss (11). The span shrank from 35.75 to 27.25 codes.
- The pulse width, the pulse delay and the width trim codes are the same as with the earlier strobe within 0.02 ps at every point.

Closed loop at every corner
---------------------------

From the loop bench at tt, ss and ff in the clean-clone CI run of 8582196 (trim reset code 26, the settling deck with the core's loads, 362, 377 and 460 settling cycles before the measured 64, the ten-cycle runs at the 1.25 ps bound). The settling run starts 0.25 % slow, on the weak late side, in the first gear, with the trim at its reset code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Band, fine code at 4 GHz, fine LSB
     - 7, 55.5, 0.127 %
     - 0, 71.5, 0.179 %
     - 16, 70.2, 0.092 %
     - whole-core free-running runs with measured loads, transistors
   * - Pull of the fitted injection, worst miss of the eleven shots
     - 3.4e10 /s, 0.0046 rad
     - 2.6e10 /s, 0.0070 rad
     - 4.3e10 /s, 0.0119 rad
     - single injections of the whole core, transistors
   * - Lock reference (largest advance of one pulse)
     - -0.133 UI
     - -0.151 UI
     - -0.126 UI
     - fitted model
   * - Start error at the first pulse, from the lock reference
     - -0.211 UI
     - -0.234 UI
     - -0.199 UI
     - settling run
   * - Settled fine code, trim, last 64 cycles
     - 55.49, 16.6
     - 71.50, 10.4
     - 70.07, 24.9
     - settling run
   * - Early share of gap and ordinary decisions, last 64 cycles
     - 0.60 and 0.55
     - 0.56 and 0.50
     - 0.63 and 0.50
     - settling run
   * - Gap decisions early, runs one LSB fast and slow
     - 2 of 3, 0 of 3
     - 2 of 3, 0 of 3
     - 2 of 3, 0 of 3
     - whole transistor deck, ten counted cycles each

The other closed-loop figures are in the README's results and the datasheet.

What this does to the plan:

- The settling run balances within 0.1 LSB of the fitted free-running target at every corner, with no slip, and with the core's loads on its buffers the whole transistor core balances where it does. The settled trim at ss (10.4) leaves ten codes below it, fewer than the inject bench's 12.25 at ss and -40 °C.
- The runs one LSB either side need the 1.25 ps bound. At 2.5 ps the whole deck's ring ran slow enough at ss to turn both runs late of the balance.

Search residual and the late side
---------------------------------

From the model bench at each corner (``signoff sim signoff/beaclk.toml model --corner C``, model with the injection and the strobe measured by the bench at the corner, trim reset 32). The residual is the ring's frequency error where injection starts, after the fine search, worst over N = 14, 16 and 18 and four start phases. The late lock range and the first gear's overshoot are at N = 18.

.. list-table::
   :header-rows: 1

   * - Corner
     - worst residual / worst slow residual
     - late lock range (first gear's overshoot)
     - cycles from injection-on to lock, min / median / max
   * - tt
     - +0.350 / -0.163 %
     - 0.348 % (0.180 %)
     - 223 / 260 / 356
   * - ss
     - +0.185 / -0.156 %
     - 0.324 % (0.242 %)
     - 182 / 258 / 332
   * - ff
     - -0.088 / -0.088 %
     - 0.396 % (0.127 %)
     - 203 / 261 / 303

What this does to the plan:

- The plan's rule for the weak side (slow residual plus the first gear's overshoot plus 0.1 %) is missed at tt and ss, by about 0.1 % at tt and by 0.02 % at ss even with N = 18's own slow residual of zero. The logic's first gear therefore also steps by the count's sign while the count is more than one off, and every lock run of the model locked, but a longer last fine count (256 cycles halves the count's error) or a stronger late side would restore the rule's margin.
- The settling run of the loop bench holds 176 cycles before its measured 64, against a median of 257 to 261 cycles from injection-on to lock in the model.
