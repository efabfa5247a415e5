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
     - The core is drawn. signoff/rota_logband.toml gives rota_core its layout key, so every
       bench of the whole filter, filter_ac with mismatch, filter_thd and filter_noise among
       them, runs on the extracted core inside the schematic top level at every corner, and
       signoff/rota_core.toml judges the drawn core alone.
     - Rows cutoff, thd and dynamic_range in signoff/rota_logband.toml; core_cutoff and the
       layout fault in signoff/rota_core.toml.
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

Second revision
---------------

The first cut measured 42.1 dB of dynamic range at ss_cold against 54 dB. The second revision
of the plan (changes N1 to N7) was built from the first cut's noise contributors and from trial
runs on copies of it, and one reader who had no part in it worked cases through it by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At C = 50 pF the revision reaches about 53 dB at ss_cold, not 55 dB. Scaling C and I_D
       shrinks only the sources at the state nodes, while the diodes' own shot noise, the input
       buffer, the loop mirror and the bias block do not scale.
     - serious
     - The fixed sources are halved (N4). C1, C2 and I_D are sized last from measured
       contributors, and the third revision sets them at 91 pF and 11.5 uA at code 3 (T1).
     - Row dynamic_range (filter_noise at every corner, on the extracted core); filter_noise
       prints its grouped contributors; doc/noise.rst records the attempt.
   * - D2
     - With D_1 at 7.4 uA a full-scale tone at 1.41 f_c leaves a 0.24 uA trough at ss_cold, and
       a follower biased at 1.5 times that current cannot follow the gate there.
     - serious
     - D_1 sits at about 8.3 uA at ss_cold with I_B = 7 I_U and I_Y = 4 I_U sunk from D_2's
       collector (T5). The follower's weak edge is checked at the trough (T8).
     - Row class_a_margin, with full-scale tones at 0.9 f_c and 1.41 f_c at every corner
       (filter_margins, which also prints the least D_1 and D_2 currents in the overload);
       filter_tran prints the overload tone's frequency and the recovery time.
   * - D3
     - With p_k at or below 1 the states sit at or below the rail, and at ff_hot and code 7 a
       degenerated sink has no room at the full-scale trough.
     - serious
     - M_k is two copies of D_k and N_k half an element (lambda = 2), and vr rises to 0.50 V
       with vcref kept at 0.80 V (T2, T3).
     - Row sink_headroom (least V_DS - V_DSsat of every state sink at code 7 and full scale,
       every corner, filter_tran).
   * - D4
     - Magic's generator draws cap_mim_m3_1 units of at most 30 um square, so the cutoff budget
       and the area grow.
     - minor
     - C1 and C2 are 50 units of 30 um each, in the schematic and in the layout.
     - Row cutoff (10 mismatch samples at every corner on the extracted core); core_cutoff;
       the core's area from the drawn layout.
   * - H1
     - The element bench compares the HBTE and the loopless device under one copy's gate load,
       where the two are equal from 300 nA up. Under R_2's real load the loopless device loses
       half its bandwidth and the HBTE does not.
     - minor
     - The element bench is to print both bandwidths from 30 nA to 10 uA at one copy's load and
       at R_2's load, and the datasheet is to plot them.
     - Not built yet; listed in signoff/pending under datasheet.


Third revision
--------------

Building N1 to N7 showed that some of the plan's numbers do not hold, so the plan was changed
again before the circuits were finished. The changes are listed below. One reader who had no
part in them worked cases through the specification and the changed plan by hand, checking
single kit devices in ngspice where a number needed it, and reported the findings V1 to V7. The
record of an earlier reading of the same changes was lost with the machine it was made on; this
reading replaces it.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - ID
     - Change
     - Reason
   * - T1
     - C1 and C2 are 50 units of cap_mim_m3_1, 30 um square (91 pF each), returned to vr.
       I_T = (code + 1) x 1.5625 uA x T/300.15 K, I_D = 2 I_T.
     - N6 and D4. The DAC unit was set last, from filter_ac with mismatch at every corner.
   * - T2
     - vr rises from 0.30 V to 0.50 V with vcref kept at 0.80 V. A new line vrg holds one
       rail-driver unit's source at a 0.51 V reference, and the core filters it to 46 kHz.
     - N5 and D3. Two copies alone leave the sinks short of room at ff_hot and code 7.
   * - T3
     - M_k is two copies of D_k's element and N_k half an element (lambda = 2).
     - N5. x_k sits m U_T ln 2 higher at the same gain, tau and referral.
   * - T4
     - Four degenerated sink units a cell and two degenerated readout units a cell, all from one
       filtered tuning line, with a readout generator behind its own filter.
     - N1.
   * - T5
     - I_Y = 4 I_U sunk from D_2's collector, I_B = 7 I_U, and I_B - I_Y removed in the expander.
     - N3 and D2.
   * - T6
     - The drains of M_1 and M_2 are held at vcref by regulated cascodes.
     - The copies' drains moved with the code and put output_dc out at ss_cold.
   * - T7
     - Fixed sources made quieter: loop mirror, input buffer, I_B generator and the bias block's
       reference.
     - N4.
   * - T8
     - HBTE re-sized for the raised gates, follower bias tracking at about one times with a
       floor, excess noise at most a quarter of the element's.
     - N2 and N7.
   * - T9
     - Rail driver of eight units at 8 I_U with its own compensation.
     - N7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - T7's 16 kOhm degeneration of the loop mirror leaves its input at 0.72 V at ss_cold, so
       N_1's cascode is in triode, N_1 loses about 9% and cell 1's gain falls.
     - serious
     - Confirmed on the schematic by an operating point at ss_cold (mirror input 0.74 V, N_1 11% low, iout 6.9 uA).
       The degeneration is gone and the mirror is W/L 256 at L = 1; its cascode gates come from
       a tracking diode (doc/failures.rst).
     - Rows output_dc and function_gain at every corner; cutoff with mismatch.
   * - V2
     - Degenerating and gate-filtering the input buffer's signal mirror would leave the
       common-gate device no V_DS at the full-scale peak at ss_cold.
     - serious
     - The signal mirror has only 3.5 kOhm of degeneration, what the headroom at ss_cold
       allows, and no gate filter. Only the I_B generator is filtered.
     - Row input_headroom (0.138 V least at ss_cold) and THD at every corner.
   * - V3
     - With the element channels at 57% of the output noise and their noise 1.6 to 1.8 times
       2qI in this kit, 54 dB at ss_cold is out of reach at this power; the reader puts the
       landing near 52 dB at ss_cold.
     - serious
     - Accepted as the analysis for the row's record. The third attempt measures 53.2 dB to
       53.6 dB on the schematic (doc/noise.rst).
     - Row dynamic_range, listed in signoff/pending with its best figure.
   * - V4
     - A 10 MHz element lag raises the peak of the input-to-D_1 gain to about 1.25, which would
       need D_1 near 8.6 to 9.0 uA at ss_cold.
     - minor
     - Not changed. The least D_1 and D_2 currents at full scale at 0.9 f_c and 1.41 f_c are
       measured at every corner and stay above 1 uA.
     - Row class_a_margin (signoff/rota_logband_schematic.toml). A sweep of the tone from
       0.7 f_c to 1.5 f_c was not run.
   * - V5
     - The cutoff was centred before T8 set the elements' crossover; a 12% rise of the
       crossover would take ff_hot out of the row.
     - serious
     - The DAC unit was set after the HBTE, from filter_ac with mismatch at every corner.
     - Row cutoff (10 mismatch samples at every corner).
   * - V6
     - At ss_cold and code 7 the degenerated readout diode drops 1.3 V, which squeezes the
       generator's cascode and puts I_r 2% low.
     - minor
     - Confirmed by an operating point and filter_ac at ss_cold, code 7 (I_r 3.4% low, iout 6.6 uA). The readout units are W/L 16 with 24 kOhm.
     - Row output_dc at code 7; filter_margins prints readout_margin_min_v.
   * - V7
     - The plan still calls the output copy twice R_2, which with lambda = 2 would sink 22 uA.
     - minor
     - The output copy is one element, twice N_2, as built.
     - Row output_dc at codes 0, 3 and 7.

Element speed
-------------

The element bench was extended to print the HBTE's and the loopless device's bandwidths from
30 nA to 10 uA at one copy's load and at R_2's load, as H1 asked. Its first run did not
reproduce H1, and a faster element loop was tried against the element_pm rows and the HBTE's
noise share. The change stays inside rota_hbte and keeps the plan's blocks, signal path and
loop structure, so it was not put to a fresh reader. The element benches and the whole-filter
sign-off cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - ID
     - Finding
     - Severity
     - Action and the run that covers it
   * - E1
     - With N_k at half an element, R_2's gate carries less than an input diode's two copies, so
       the loopless device is faster at R_2's load (4.8 MHz at 1 uA) than into two copies
       (3.9 MHz). H1's halving does not occur. The HBTE's bandwidth hardly depends on its load
       (3.6 and 3.7 MHz at 1 uA) but stays below the loopless device's under 10 uA.
     - minor
     - Recorded. The element bench prints both bandwidths at both loads and the datasheet plots
       them (element, tt).
   * - E2
     - The HBTE's crossover is its element's g_m over the collector capacitance, which gave
       2.7 MHz of bandwidth at 1 uA into two copies with 1.25 pF. A smaller capacitor alone
       (0.9 pF) took element_pm_16u to 48 degrees at tt (element_loop on a trial copy of the
       HBTE outside the repository, tt only).
     - minor
     - Taken: 0.72 pF in series with 1.8 kOhm of res_high_po_0p35, whose zero near 130 MHz
       returns the phase. Bandwidth at R_2's load rises from 2.6 to 3.7 MHz at 1 uA and from
       24 to 31 MHz at 10 uA at tt; the HBTE's excess noise falls from 0.87 to 0.62 of its
       element's at 1 uA. element_pm_1u and element_pm_16u are at least 56.7 and 58.8 degrees
       (element_loop at every corner). The drawn core was redrawn with it.
   * - E3
     - The faster loop lowers the element lag that the cutoff was centred with, by about 3% at
       every corner (core_cutoff 978 kHz, 819 kHz and 1.108 MHz at tt, ss_cold and ff_hot).
     - minor
     - Recentred after forty samples at ss_cold gave 745 kHz: the I_T mirror is 45:7 in place
       of 25:4 (2.9% up). The least of forty samples is 787 kHz at ss_cold (cutoff_samples40,
       extracted).
   * - E4
     - The HBTE peaks by about 20 dB near 180 kHz at 100 nA, which the loop-gain bench does not
       predict.
     - minor
     - Open. Only an overload takes an element below 1 uA (class_a_margin); listed in
       doc/failures.rst.
   * - E5
     - The spike was given as a bound and any PMOS cascode mirror as fit for iout. The spike is
       what the next stage sources, and the pin needs about 0.89 V.
     - minor
     - Documents corrected from filter_tran, filter_ac and filter_thd runs.
