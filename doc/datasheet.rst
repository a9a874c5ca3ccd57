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
     - ten phases, ph_out[k] at k × 36°
   * - rst_n
     - input
     - asynchronous reset, released per clock domain through a synchroniser
   * - preset_start, preset_band[4:0], preset_fine[6:0], preset_frac[4:0], gear_sel[1:0], gain[3:0], pw_trim[1:0], out_en_force
     - input
     - test straps of the logic: start tracking from preset codes, the gear to start in, the tracking gain k, the pulse-width trim and the output enable. With preset_start at 1 the presets drive the codes and injection from reset on

The register block, the band and fine searches, lock and loss-of-reference detection are not built yet. They stand in the pending list, and the ports above are the logic's straps until then.

Codes and gears
---------------

.. list-table::
   :header-rows: 1

   * - Code
     - Bits
     - Effect
   * - band
     - 5
     - coarse capacitor on every ring node; a higher code lowers the frequency
   * - fine
     - 7
     - fine capacitor, driven at clk_ref by a first-order delta-sigma modulator from an integrator of 7 integer and 12 fractional bits
   * - gear
     - 2
     - integrator step of 1, 1/8 and 1/64 LSB, each left after four sign reversals, then 2^-k LSB

The decision from detector to fine code takes three reference cycles. early = NOT (d_main XOR d_pol), where d_main samples buffered ph0 against ph5 and d_pol samples buffered ph7 against ph2 at the strobe. The second sampler tells which of the two crossings the shorting injection locked to.

Measured figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run, source
   * - Frequency range, every band and fine code
     - 2.49 to 5.54 GHz at tt; 1.95 to 4.88 GHz at ss; 3.21 to 6.26 GHz at ff (over -40 and 125 °C)
     - osc bench, transistors
   * - Smallest overlap of adjacent bands
     - 8.35 % (ff, 125 °C)
     - osc bench, transistors
   * - Fine LSB at the 4 GHz band
     - 0.132 % at tt, 0.181 % at ss
     - loop bench sweep, transistors
   * - Injection strength beta at 4 GHz
     - 0.57 at tt, 0.46 at ss
     - loop bench single injections, transistors
   * - Injection pulse width
     - 20.6 ps at tt, 28.0 ps at ss
     - loop bench single injection, transistors
   * - Output frequency error in lock, last 64 reference cycles
     - 34.5 ppm at tt
     - loop bench settling run at tt, behavioural ring
   * - Shortest output pulse with the enable swept over one period
     - 48.9 % (ss) to 49.6 % (ff)
     - path bench, transistors
   * - Ring with its bias at 4 GHz
     - 196 µA at tt and 25 °C
     - osc bench at 25 °C, transistors
   * - Ten phase buffers, output gate with ten 20 fF loads, prescaler at 4 GHz
     - 83.5, 878 and 4.4 µA at tt
     - path bench, transistors

Power of the whole core, the reference spur and random jitter are not measured yet. They stand in the pending list.
