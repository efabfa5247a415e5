Crossings
=========

Sign-off runs the three corners of the specification. ``make crossings`` runs every bench once,
on the schematic, at the crossings of the ranges that those corners do not cover, and at slow
and cold again for reference. Only the forty-sample cutoff row runs with mismatch. The figures
below come from that run of the circuit with the recentred cutoff (45:7 mirror into itn), at
code 3 unless a code is named. Power is bound at tt only and is given for reference.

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
     - 221, 825, 1792
     - 301, 1094, 2392
     - 305, 1146, 2544
     - 233, 847, 1829
   * - Cutoff at code 3 over 40 mismatch samples (kHz)
     - 761 to 881
     - 1024 to 1152
     - 1068 to 1213
     - 786 to 896
   * - Passband gain at 100 kHz (dB)
     - -0.76
     - -0.29
     - -0.28
     - -0.27
   * - Rejection at 4 MHz (dB)
     - 25.3
     - 23.1
     - 21.7
     - 26.5
   * - Start-up (us)
     - 47.3
     - 36.0
     - 34.9
     - 48.3
   * - Output peak during start-up (uA)
     - 61.1
     - 8.2
     - 104.6
     - 7.7
   * - THD at 100 kHz, m = 0.5 (dBc)
     - -45.7
     - -60.6
     - -56.9
     - -54.4
   * - Dynamic range, .noise estimate (dB)
     - 53.3
     - 52.8
     - 53.4
     - 53.0
   * - Least D_1, D_2 current at full scale (uA)
     - 1.15
     - 1.49
     - 1.04
     - 1.29
   * - Least V_DS of the input common-gate device (V)
     - 0.138
     - 0.479
     - 0.430
     - 0.567
   * - DC current of iout at codes 0, 3, 7 (uA)
     - 7.27, 7.55, 7.81
     - 8.25, 8.22, 8.25
     - 8.03, 8.09, 8.28
     - 7.73, 7.69, 7.81
   * - Power (uW)
     - 242
     - 363
     - 340
     - 354

Every row of the specification holds at these points except the dynamic range, which misses
everywhere as it does at the sign-off corners. Every one of the forty mismatch samples meets the
cutoff window at each point. The stretch row of the cutoff at code 0 holds at these points, and
so does the one at code 7 except at ss with low passives, where the cutoff at code 7 is
2.544 MHz against 2.5 MHz. The sinks' headroom at code 7 was not run at these points, because
make sim runs filter_margins at code 3 only (least V_DS - V_DSsat there: 0.35, 0.25, 0.32 and
0.28 V). The start-up peak is what the testbench's next stage sources while vr comes up,
because the filter does not limit it, and a reference that comes up with the supply gives more
(doc/failures.rst).
