Frequency plan against measured numbers
=======================================

These are the first measured ASAP7 numbers for the plan's budgets. Every figure is from a transistor schematic simulation, with estimated wire loads, and names the run that made it. ``osc`` is ``signoff sim signoff/beaclk.toml osc --corner C``, which signoff runs at -40 °C and at 125 °C of each corner. ``path`` and ``inject`` are the characterisation benches of the same configuration, and ``loop`` is the loop bench.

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
- The band drift from -40 to 125 °C is up to 2.12 %, against the 1.5 % budget of DR1. Low bands are device-limited and slow down when hot, while high bands are current-limited and speed up, so trimming the bias slope only moves the error between them. With the measured drift, the plan's rule for the fine range (twice the drift plus half the largest step plus a count of 0.9 % plus 1 %) asks for 2 × (2.12 + 1.72 + 0.9 + 1) = 11.5 %, and the smallest measured fine range is 9.69 % (ff, 125 °C), so the rule is missed by about 1.8 %. The temp_ramp row of the model will show whether a band hop is needed, as the plan's fallback.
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

LOOP_NUMBERS
