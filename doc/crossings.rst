Crossings
=========

Sign-off runs the three corners of the specification. ``make crossings`` runs every bench once,
on the schematic, without mismatch, at the crossings of the ranges that those corners do not
cover, and at slow and cold again for reference. The figures below come from that run of the
circuit with the faster element loop, at code 3 unless a code is named. Power is bound at tt
only and is given for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, -40 C, passives high
     - ff, 1.62 V, 85 C, passives low
     - ss, 1.8 V, 27 C, passives low
     - ff, 1.8 V, 27 C, passives high
   * - Element phase margin at 1 uA / least from 1 to 28 uA (deg)
     - 56.7 / 53.9
     - 56.8 / 54.1
     - 54.5 / 51.3
     - 60.9 / 59.4
   * - Least margin of the other loops (deg)
     - 64.9
     - 64.8
     - 57.2
     - 63.9
   * - Cutoff at codes 0, 3, 7 (kHz)
     - 216, 802, 1731
     - 293, 1063, 2312
     - 297, 1113, 2454
     - 227, 823, 1769
   * - Passband gain at 100 kHz (dB)
     - -0.77
     - -0.29
     - -0.28
     - -0.27
   * - Rejection at 4 MHz (dB)
     - 25.7
     - 23.6
     - 22.2
     - 26.9
   * - Start-up (us)
     - 47.1
     - 36.1
     - 34.6
     - 48.2
   * - Output peak during start-up (uA)
     - 61.1
     - 8.2
     - 104.7
     - 7.7
   * - THD at 100 kHz, m = 0.5 (dBc)
     - -45.7
     - -60.7
     - -56.9
     - -54.4
   * - Dynamic range, .noise estimate (dB)
     - 53.1
     - 52.7
     - 53.3
     - 52.8
   * - Least D_1, D_2 current at full scale (uA)
     - 1.21
     - 1.51
     - 1.06
     - 1.35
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
everywhere as it does at the sign-off corners. The stretch rows of the cutoff at codes 0 and 7
hold at these points too. The sinks' headroom at code 7 was not run at these points, because
make sim runs filter_margins at code 3 only (least V_DS - V_DSsat there: 0.36, 0.26, 0.32 and
0.28 V). The start-up peak is the spike described in doc/failures.rst.
