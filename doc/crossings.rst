Crossings
=========

Sign-off runs the three corners of the specification. ``make crossings`` runs every bench once,
on the schematic, without mismatch, at the crossings of the ranges that those corners do not
cover, and at slow and cold again for reference. The figures below come from that run of the
third revision, at code 3 unless a code is named; the element-loop margins come from a rerun of
element_loop alone at the same points. Power is bound at tt only and is given for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, -40 C, passives high
     - ff, 1.62 V, 85 C, passives low
     - ss, 1.8 V, 27 C, passives low
     - ff, 1.8 V, 27 C, passives high
   * - Element phase margin at 1 uA / 16 to 28 uA (deg)
     - 62.7 / 50.6
     - 62.9 / 53.9
     - 60.6 / 50.8
     - 66.6 / 57.1
   * - Least margin of the other loops (deg)
     - 64.9
     - 64.7
     - 57.2
     - 63.9
   * - Cutoff at codes 0, 3, 7 (kHz)
     - 221, 826, 1819
     - 301, 1100, 2405
     - 305, 1150, 2563
     - 233, 851, 1855
   * - Passband gain at 100 kHz (dB)
     - -0.74
     - -0.28
     - -0.26
     - -0.24
   * - Rejection at 4 MHz (dB)
     - 25.5
     - 24.2
     - 22.5
     - 27.4
   * - Start-up (us)
     - 47.1
     - 36.1
     - 34.6
     - 48.2
   * - Output peak during start-up (uA)
     - 61.1
     - 8.2
     - 101.8
     - 7.7
   * - THD at 100 kHz, m = 0.5 (dBc)
     - -44.4
     - -55.1
     - -52.0
     - -52.4
   * - Dynamic range, .noise estimate (dB)
     - 53.1
     - 52.7
     - 53.3
     - 52.8
   * - Least D_1, D_2 current at full scale (uA)
     - 1.11
     - 1.37
     - 0.92
     - 1.24
   * - Least V_DS of the input common-gate device (V)
     - 0.138
     - 0.479
     - 0.430
     - 0.567
   * - DC current of iout at codes 0, 3, 7 (uA)
     - 7.27, 7.54, 7.80
     - 8.26, 8.21, 8.26
     - 8.03, 8.08, 8.27
     - 7.74, 7.69, 7.81
   * - Power (uW)
     - 239
     - 358
     - 336
     - 349

Every row of the specification holds at these points except the dynamic range, which misses
everywhere as it does at the sign-off corners. The cutoff at code 7 with low passives
(2.56 MHz) is above the stretch row's 2.5 MHz; the stretch rows are judged at the sign-off
corners only. The sinks' headroom at code 7 was not run at these points, because make sim runs
filter_margins at code 3 only (least V_DS - V_DSsat there: 0.36, 0.26, 0.32 and 0.28 V). The
start-up peak is the spike described in doc/failures.rst.
