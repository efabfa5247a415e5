Crossings
=========

Sign-off runs the three corners of the specification. ``make crossings`` runs every bench once,
on the schematic, without mismatch, at the crossings of the ranges that those corners do not
cover, and at slow and cold again for reference. The figures below come from that run, at
code 3 unless a code is named. Power is bound at tt only and is given for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, -40 C, passives high
     - ff, 1.62 V, 85 C, passives low
     - ss, 1.8 V, 27 C, passives low
     - ff, 1.8 V, 27 C, passives high
   * - Element phase margin at 1 uA / 16 uA (deg)
     - 55.8 / 55.0
     - 57.1 / 58.0
     - 58.4 / 56.5
     - 59.0 / 60.5
   * - Least margin of the other loops (deg)
     - 60.4
     - 54.5
     - 55.3
     - 63.2
   * - Cutoff at codes 0, 3, 7 (kHz)
     - 274, 849, 1561
     - 369, 1134, 1917
     - 376, 1124, 1991
     - 283, 894, 1561
   * - Passband gain at 100 kHz (dB)
     - -0.07
     - -0.27
     - +0.04
     - -0.17
   * - Rejection at 4 MHz (dB)
     - 24.7
     - 27.0
     - 24.8
     - 28.3
   * - Start-up (us)
     - 32.6
     - 31.5
     - 29.0
     - 31.7
   * - THD at 100 kHz, m = 0.5 (dBc)
     - -45.9
     - -48.8
     - -48.8
     - -47.5
   * - Dynamic range, .noise estimate (dB)
     - 42.1
     - 43.3
     - 43.4
     - 42.1
   * - Least D_1, D_2 current at full scale (uA)
     - 0.79
     - 1.33
     - 0.89
     - 1.13
   * - Least V_DS of the input common-gate device (V)
     - 0.159
     - 0.489
     - 0.422
     - 0.600
   * - DC current of iout at codes 0, 3, 7 (uA)
     - **9.17**, 8.73, 8.40
     - 7.45, **6.81, 6.35**
     - 8.61, 8.20, 7.91
     - 7.97, 7.35, 7.09
   * - Power (uW)
     - 242
     - 363
     - 343
     - 360

Every row of the specification holds at these points except the dynamic range, which misses
everywhere as it does at the sign-off corners. The project's own row on the DC current of iout
misses at slow and cold (code 0) and at fast and hot with low supply (codes 3 and 7); both are
listed in signoff/pending.
