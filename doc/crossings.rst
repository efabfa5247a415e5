Crossings
=========

Sign-off runs the three corners of the specification. ``make crossings`` runs every bench once,
on the schematic, without mismatch, at the crossings of the ranges that those corners do not
cover. The figures below come from that run, at code 3 unless a code is named. Rows of the
specification that hold at tt only (power, the element's fit) are given for reference.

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
     - 61.1
     - 58.2
     - 55.8
     - 63.9
   * - Cutoff at codes 0, 3, 7 (kHz)
     - 275, 851, 1565
     - 371, 1140, 1929
     - 378, 1132, 2004
     - 284, 896, 1565
   * - Passband gain at 100 kHz (dB)
     - -0.30
     - -0.95
     - -0.16
     - -0.49
   * - Rejection at 4 MHz (dB)
     - 24.7
     - 26.1
     - 24.3
     - 28.0
   * - Start-up (us)
     - 32.5
     - 31.2
     - 29.4
     - 31.4
   * - THD at 100 kHz, m = 0.5 (dBc)
     - -43.5
     - **-39.1**
     - -47.2
     - -47.4
   * - Dynamic range, .noise estimate (dB)
     - 42.1
     - 43.3
     - 43.4
     - 42.2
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
     - 8.71, 8.29, 7.97
     - **7.19, 6.59, 6.17**
     - 7.90, 7.50, 7.21
     - 7.78, 7.19, 6.93
   * - Power (uW)
     - 241
     - 362
     - 342
     - 358

Two figures miss at fast and hot with low supply. THD is -39.1 dBc against -40 dBc, and the DC
current of iout falls to 6.2 uA at code 7 (6.9 uA at code 7 with high passives), against the
project's own 7 uA to 9 uA. Both are listed in signoff/pending under crossings. The dynamic
range misses at every point, as it does at the sign-off corners.
