Design review
=============

The plan of the filter was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. They worked concrete cases through it by hand and reported only
faults that they could show. The table keeps each serious finding, its fix and the bench or row
that now covers it. A second reading of the revised plan gave three more cases, listed after it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The expander had its own active diode on x2, but the x2 sink was I_D + I_r. Cell 2 became a
       lossless integrator, the DC loop forced I_2 to zero and the output went to 2 I_IN (+6 dB).
     - serious
     - The expander's copy shares the gate of R_2 (port gr2). Each state sink equals I_D plus every
       active-diode current on its node.
     - Rows function_gain_tt and function_gain (filter_tran at every corner); filter_tran prints
       the DC currents of D_1, D_2, N_1 and N_2.
   * - R2
     - D_1 carried I_IN/2 = 4 uA DC while its signal current peaks at 1.12 times the input at
       1.41 f_c, so at modulation index 0.8 it needed negative current above 0.36 f_c.
     - serious
     - A fixed I_B = I_IN is added at the input and removed at the output, so D_1 and D_2 sit at
       8 uA.
     - Row class_a_margin (least D_1 and D_2 current for a full-scale tone at 0.9 f_c, every
       corner); filter_tran also prints the least current during an overload at m = 1 and the
       recovery time.
   * - R3
     - A single-stage amplifier output at the element gate gave two integrating poles and about
       2 degrees of phase margin.
     - serious
     - A source follower drives the gate, and the collector carries a compensation network with a
       zero below the crossover at 1 uA.
     - Rows element_pm_1u and element_pm_16u (element_loop at every corner, with the gate load of
       one copy and of one copy plus the 2x output copy).
   * - R4
     - At W/L 200 the element sits at inversion coefficient 0.09 at 10 uA, and the exponential fit
       over 10 nA to 10 uA leaves about 9% error.
     - serious
     - The element is sized for an inversion coefficient near 0.01 at 10 uA.
     - Row element_error (element bench at tt, loopless device printed beside it).
   * - R5
     - Copies with their drains at the supply see drain-induced barrier lowering that sets the
       copy ratio to 1.24 to 1.34, so f_c rises by 29% and the gain by 1.9 dB.
     - serious
     - Every copy that can take one has a cascode at vcn, which holds its drain near vcref. N_2
       needs none, because its drain is D_1's collector, which the element's loop holds at vcref.
     - Row cutoff (filter_ac, 10 mismatch samples at every corner); element prints copy_ratio.
   * - R6
     - The cutoff budget left out the MIM edge growth, the element lag, the reference's shunt and
       the rise of mismatch at -40 C, and its spread came to about 50% of a 50% window.
     - serious
     - Budget rebuilt with the nominal centred 1% low and the reference pin held near 0.4 V.
     - Row cutoff; the crossings run outside sign-off are listed under Crossings in the README.
   * - R7
     - The noise budget gave the tuning lines no share, and one unfiltered tuning device alone
       limits the dynamic range to 53.6 dB.
     - serious
     - The tuning lines are filtered to about 30 kHz inside the core and their generators use
       L of 8 um.
     - Row dynamic_range (filter_noise at every corner); the deck writes every contributor.
   * - R8
     - At ss_cold and the full-scale peak the common-gate input device is left with about 0.13 V.
     - serious at ss_cold
     - lvt PMOS on the signal path, checked at ss_cold.
     - Row input_headroom (least V_DS of the common-gate device, every corner).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - With I_B in the core, full scale is a modulation index of 0.4 at N_2, not 0.8, and the
       readout diodes write their own shot noise onto the gates of N_1 and N_2. Shot noise alone
       then gives about 52.3 dB at ss_cold against the 54 dB row.
     - serious
     - Open. The first cut measures 42.1 dB at ss_cold, and doc/noise.rst shows a second
       mechanism: noise on the gain-setting currents multiplies the DC of N_2. A fix changes the
       architecture and needs its own review.
     - Row dynamic_range (filter_noise at every corner).
   * - S2
     - Cutoff, THD and dynamic range are binding on the extracted core, but a configuration of
       kind models judges schematics, and the planned analog configuration had one row on the
       core alone.
     - serious
     - Not built yet. When the core is drawn, its analog configuration places the extracted core
       in the top level and runs filter_ac with mismatch, filter_thd and filter_noise at every
       corner against the same limits.
     - Listed in signoff/pending under layout.
   * - S3
     - An I_B removal sink at the output adds I_B instead of removing it, so iout would draw
       about 24 uA instead of 8 uA.
     - serious
     - The expander sources I_B from repeated vbp units into the drain of its output copy, which
       a regulated cascode holds at vcref (ports vbp, vcp, vbn, vcref).
     - Row output_dc (DC current of iout at codes 0, 3 and 7, every corner).

Changes made during the first cut
---------------------------------

The first cut keeps the plan's blocks, signal path and pins. The changes below were made inside
blocks when simulation showed a fault. None of them went through a separate review; each is
listed in doc/failures.rst with its cause.

- The HBTE has a sense port s (the amplifier input, tied to c in the core), so that the loop
  can be broken at a MOS gate, and the core brings out the rail driver's loop as rail_drive and
  rail_shunt, which the top level ties together.
- I_B is 10 I_U instead of 8 I_U, for class A at -40 C. This adds about 4 uA of supply current.
- C1 and C2 are 18.2 pF returned to vr instead of 20 pF to ground, because the copy's source
  slope m (about 1.18) lengthens tau and because rail noise reached the output through a
  grounded capacitor.
- The readout currents I_r come from the same filtered vtn line as the state sinks, through a
  PMOS mirror in the core, and the core no longer takes vtp.
- The vtn unit in the bias block has its drain held near the state nodes by a cascode on vcref.
- The expander's output cascode is regulated by a small amplifier against vcref, and I_B enters
  at the copy's drain. Its sense input s and the drain ed are ports, tied together at the top,
  so that this loop can be broken for measurement.
