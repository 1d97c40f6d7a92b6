Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. The table keeps each
finding, its severity, the fix as built and the run that shows it. Runs are rows or printed figures of
``signoff run signoff/mixer.toml`` unless named otherwise; "schematic" means the cells with estimated wire
loads, since no cell is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - R1
     - high
     - Injection starves the quad at -16 dBm when the class-AB branch dips.
     - Injection is 30 uA a side (8% of the branch), three PMOS copies of the bias's 10 uA.
     - Not closed. The vce bench prints the trough: 3.4 uA at tt, 27 C, 3.6 V, and -0.7 uA at -40 C, against
       20 uA (row quad_trough, pending). The branches dip only to 76 and 82 uA at tt, and the trough is
       7.1 uA with no injection, so the displacement current at A and B sets it, not the injection.
   * - R2
     - high
     - Q7's peak Vce reaches 1.5 V at -40 C; a PTAT level shift fails hot.
     - vqb = Vbe(quad) + Vbe(Q7) + 0.40 V, the 0.40 V from the flat current in rppd; Q5-Q7 at Nx=4, quad at
       Nx=2.
     - vce bench, tt, 27 C, 3.6 V: Q7 peaks at 1.339 V, every npn13G2 at 1.378 V. Row vce_peak at all three
       corners and temperatures: worst 1.420 V.
   * - R3
     - high
     - The rail drops out at ss, 3.0 V, 125 C, full load.
     - PMOS pass device of 240/0.45 um sized for that case; load range 1.4-3.5 mA in the loop bench.
     - Row gain at slow_cold, 3.0 V, 125 C: 18.4 dB. Rail dropout 0.18 V at ss, 125 C, 3.5 mA in a block
       sandbox run; the sign-off's loop bench checks both load extremes.
   * - R4
     - medium
     - An NMOS follower cannot swing the IF output at 3.0 V.
     - Common-source NMOS output with a PMOS current source, closed in a four-resistor difference amplifier.
     - if_path bench at every corner; the 100 MHz full-scale swing at 3.0 V, slow_cold, is still short of
       1.0 V (compression near 0.85 V peak in a block sandbox run) and is left for the corner work.
   * - R5
     - medium
     - The IF amplifier's input common-mode floor has no margin hot.
     - Input common-mode range 1.9-2.45 V.
     - Row if_input_cm: 2.17 V at tt, 27 C; 2.05 to 2.24 V over the corners (conversion bench).
   * - R6
     - high
     - The branch budget left out r_E, r_B/beta and the mirror's Re.
     - R1 and R2 from the branch equation, Nx=4 for Q5-Q7, Re on Q6 and Q7, trimmed on the s11 bench.
     - conversion bench at tt, 27 C, 3.3 V: Q5 carries 0.366 mA and Q7 0.371 mA. s11 at tt: -14.2 dB.
   * - R7
     - high
     - Q5's base had no RF ground.
     - 2 pF MIM on Q5's base, fed from vcb through about 1 kohm of rppd.
     - Rows s11 (worst -12.4 dB) and lo_rf_isolation (worst 69.9 dB over 30 samples). The ripple on vcb is
       not printed yet.
   * - R8
     - medium
     - The compression budget exceeded the IF amplifier's swing.
     - IF amplifier sized for 1 V peak; P1dB is a row of the model.
     - Not shown yet: the model bench is later work (rows p1db and model_agreement pending).
   * - R9
     - high
     - The gain spread left out the IF amplifier.
     - IF gain from a matched rppd ratio; droop below 0.2 dB at 100 MHz.
     - Rows if_gain (-0.07 dB at tt, within 0.005 dB over corners) and if_flatness (0.03 dB at tt, worst
       0.08 dB); gain spread 1.75 dB over all corners.
   * - R10
     - high
     - The start-up bench could not finish within CI.
     - One transient: 10 us ramp at a 1 ns maximum step, RF and LO switched on at 12 us, a 10 ns window.
     - startup bench at tt: 19.30 dB against 19.41 dB from the conversion bench, 0.11 dB apart. Each
       start-up run takes under a minute.

A second review of the plan found one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - severity
     - failing case
     - fix as built
     - shown by
   * - S1
     - high
     - The rows that the specification sets on extracted transistors (S11, gain, spread, isolation) would be
       judged on the schematic, because the only configuration is of kind models and a drawn cell loses its
       wire loads.
     - Not built yet: mixer_core is not drawn. The rule stands in the pending list. Once drawn, mixer_core
       takes a layout key and a configuration of kind analog, and those rows run on its extracted netlist
       and fail if that netlist is missing.
     - Pending row mixer_core.
