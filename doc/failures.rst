Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix that was
kept. The figures come from single-bench runs (``signoff sim``) on the schematic at the corner
named, made while the fix was tried, and for node voltages and device currents from
operating-point decks run the same way outside the repository. The entries of the first cut
and of the rail-gate filter come from the runs of earlier work, which are not repeated here.

Input buffer and bias
---------------------

Regulated cascode with a weak amplifier
   The PMOS pair drove the gate of the common-gate device directly and was left with 0.16 V,
   so the loop gain was 8, the pin impedance 300 Ohm and the offset -10 mV. A source follower
   now sits between the amplifier and the gate.

Wide devices standing in for repeated units
   Eight vbn units drawn as one nfet_01v8 W=16 nf=8 carried 9.0 uA instead of 8 uA, and a
   two-unit PMOS source drawn as W=8 nf=2 gave 1.84 uA and moved vcref by 12 mV. The kit's
   binned models do not scale the current with W across bins. Unit devices are now repeated.

Input noise from the I_B sink
   A sink of eight vbn units multiplied the noise of the vbn diode and of the reference chain by
   eight, for 13 nA rms at the input from 1 kHz to 1 MHz. I_B now comes from two vbp units
   through a degenerated 1:4 NMOS mirror whose gate is filtered to 30 kHz (4.0 nA rms).

Degenerated input mirror out of headroom
   A 3 kOhm degenerated mirror left 0.056 V across the common-gate device at the full-scale peak
   at ss_cold, and the mirror went into triode. The mirror is now W=64 L=4 without degeneration,
   which leaves 0.168 V.

Tuning unit at the wrong drain voltage
   The vtn diode sits with its drain at 0.61 V while its users sit near 0.8 V, which put I_T
   1.1% to 1.9% high. The generator device was made 1% wider (worst code error 0.61% at tt), a
   fix later replaced; see Tuning unit against uncascoded users below.

Amplifier load out of headroom at ff_hot
   The degenerated load of the input amplifier lifted the load-diode node at ff_hot and left the
   reference-side device with 0.11 V, for 16 mV of offset. A wider load with 50 kOhm keeps the
   offset within 1.6 mV at every corner.

Element
-------

Fit error above 5% at W/L 960
   The slope factor drifts from 1.34 to 1.46 between 10 nA and 10 uA, and the least-squares fit
   left 5.1% at tt. The element is now W=360 L=0.25 (W/L 1440), which leaves 4.5%.

NMOS follower out of headroom
   The gate-source drop of an NMOS follower, with its body effect, railed the amplifier at
   ss_cold and 1.62 V. The amplifier is PMOS-input and the follower is a PMOS device.

Inner loop peaking
   A Miller capacitor from the collector to the amplifier output gave a good margin at the break
   point, but its inner loop scaled with the element current against a fixed gate pole and
   peaked by up to 8 dB. Every pole now scales with the element current: the collector
   capacitor, the feed capacitor from s, and the tracking follower.

Ringing follower
   With its well tied to its source, the PMOS follower's only output conductance was its gate
   transconductance, and it rang under 1.25 pF of gate load at 1 uA. The well now sits on vcref
   through a 100 kOhm, 0.8 pF filter.

Tracking that cancelled the follower
   A replica on g and e pushed the follower bias up as g rose, which cancelled the follower's
   output conductance and cut the margin to 18 to 40 degrees. The tracking mirror's gate is
   filtered to about 0.5 MHz.

Compressed tracking ratio
   The drop of the ceiling device on the output side alone compressed the tracking ratio by 1.75
   at 16 uA. Matched series devices now sit on the diode and return sides.

Replica return 2x off at 1 uA
   L = 0.5 PMOS in weak inversion is sensitive to its drain voltage. The return mirror uses
   L = 2, and the emitter current equals the collector current within 0.4% above 1 uA at tt.

Collector at 17 V in the sweep
   Under the sign-off options the saturated collector solved to 17 V at 3.5 pA, and the fit
   rejected the non-monotonic data. The element bench returns the collector to vcref through
   10 GOhm, which carries no current while the loop holds.

Ambiguous loop phase
   A loop with two integrators starts near plus or minus 180 degrees, and one margin read as 405
   degrees. The loop bench folds margins into -180 to 180 degrees and checks both the first and
   the last unity crossing.

Gate latched high
   The replica on g and e can latch g high, where it feeds more bias than the follower can sink.
   A 100 uA ceiling on the tracked bias prevents it, which was checked from forced high starting
   points and by a recovery transient.

Core and expander
-----------------

Floating input port
   The collector of D_1 and the drain of N_2 sat on an internal net instead of port in, and the
   operating point collapsed. Both are on in.

Cutoff 16% low
   A weak-inversion copy follows exp(-V_S/(m U_T)) with m near 1.18 in this kit, so tau is
   C m U_T / I_D and the slope factor does not cancel. C1 and C2 were cut to 17.1 pF, which keeps
   C m near 20 pF for noise, and later set to 18.2 pF to centre the cutoff over the corners.

I_B 10% low
   A single W=32 lvt PMOS gives 7.2 times a W=4 unit, not 8 times. Units are repeated.

I_r 2.6% low at code 7
   A shared cascode squeezed the drains of the readout units. Each unit has its own cascode.

Loop mirror headroom
   With 32/4 mirror devices the mirror input sat at 0.79 V at ss_cold and choked N_1's cascode,
   and a 128/1 mirror copied 3% high at ff_hot. The mirror is 256/4 under 64/1 cascodes.

Rail driver margin of 27 degrees
   The uncompensated flipped voltage follower rang. It has 0.25 pF, and 0.3 pF in series with
   5 kOhm, on its drive node, and a 24 uA follower bias.

Core oscillation near 30 MHz
   An early element peaked above 0 dB at 40 to 60 MHz under a copy load, and the core oscillated.
   The element's compensation was reworked (see above).

Start-up runaway
   The two tuning filters had unequal time constants, so I_r came up before the sinks, the
   states ran away and iout sat at 190 uA for 10 us. The readout currents now come from the
   same filtered line as the sinks.

Whole circuit
-------------

Tuning unit against uncascoded users
   The vtn unit in the bias block had its drain at 0.6 V while its only users, the state sinks,
   sit at 0.25 to 0.39 V, so the sinks ran 2.5% low and the loop gain 11% high. The unit's drain
   is now held near the state nodes by an lvt cascode on vcref.

Class A lost at -40 C
   With a PTAT I_B of 8 I_U, D_1 sat at 7.1 uA at -40 C and its least current for a full-scale
   tone at 0.9 f_c was 0.01 uA. I_B is 10 I_U at both ends of the filter.

Rail noise at the output
   With C1 and C2 returned to ground, noise on vcref moved vr, and x1 and x2 could not follow it
   above about 100 kHz. The vcref generator alone gave 10.7 nA rms at the output. The state
   capacitors now return to vr, so rail noise is common to every ratio p_k.

Tuning-line filter noise
   The thermal noise of the 0.93 MOhm filter resistors on vtn and vtp (kT/C on the filter node)
   changed I_D and I_r independently, which moves the cell gain and multiplies the 9 uA DC of
   N_2 (14.5 nA rms at the output from the vtn filter alone). Sinks and readout currents now
   share one filtered line, so that noise cancels in I_r/I_D.

Expander source in triode at ff_hot
   The cascoded I_B source in the expander fed iout and was left with 0.17 V against a wide next
   stage at ff_hot, and 15% of the signal went into it (passband gain -1.8 dB, THD -35 dBc).
   Without its cascode it ran 3% to 5% high, and near triode it still set THD at -40.1 dBc at
   ff_hot. I_B now goes into the copy's drain, which a regulated cascode holds at vcref, so the
   source has 0.8 V of headroom and iout sees only the cascode's drain. THD at ff_hot is
   -50.4 dBc, and the copy's drain no longer moves with the signal.

Start-up of 46 us
   The 30 kHz filters set a slow tail on the output after the supply ramp (46 us at tt, 51 us at
   ss_cold). With one tuning line for sinks and readout currents the loop gain no longer moves
   while the line settles, and start-up is 31 to 33 us.

Benches
-------

Function parameters shadowing constants
   A bench function with parameters named a, b and c returned the speed of light, because c is
   an ngspice constant. The shared functions use whole-word parameter names.

Loop counters lost between plots
   The loop bench kept its counters as vectors, which belong to the plot they were made in, so
   after switching plots the counters vanished and every run measured the same plot. Counters
   are now variables, and a test deck checks the margin code on loops with known answers.

Third revision
--------------

Start-up spike of the first cut
   The first cut's output spiked to 35 to 97 uA for about 2 us, 10 to 20 us after the supply
   ramp began. Its tuning line was slow (30 kHz), so the readout loops were starved until about
   13 us. N_1 then woke and the loop mirror railed D_2's collector before D_2's element loop was
   up, D_2's gate overshot, and M_2 dumped charge into x_2 while its sink was still weak. x_2 and
   the gate line of N_2 overshot by about 45 mV, so N_2 and the output copy carried up to twelve
   times their current. The third revision replaced that circuit. Its own spike is listed below.

Start-up spike of the third revision
   At the end of the supply ramp the rail vr is still near 0 V for about 3 us, because its gate
   line is filtered to 46 kHz, while the gates of R_2 and of the output copy are already up. The
   output copy then sinks up to 61 uA at ss_cold (6 us after the ramp began, for about 3 us),
   29 uA at tt and none at ff_hot (filter_tran, startup_peak_ua). With the faster element loop
   it is 61 uA at ss_cold and 13 uA at tt on the extracted core, and 105 uA at ss with low
   passives (make crossings). The spike is not bounded. A next stage must tolerate it, and the
   README says so.

Whole filter lost at ss_cold on the raised rail
   With vr at 0.50 V the first HBTE had no headroom at 1.62 V and -40 C (PMOS pair tail and the
   tracking pull-up in series with a ceiling device), and the operating point did not converge.
   The HBTE was redesigned: PMOS pair with an output cascode on vcref, follower well on vdd,
   floor and tracking each a single PMOS from vdd, and tracking near one times.

Slow HBTE servo
   To bring the HBTE's excess noise under a quarter of its element's, its amplifier tail was cut
   to 35 nA behind 3.6 pF of feed capacitance. The servo zero fell near 20 kHz, so the collector
   followed 0.93 of the gate swing at 100 kHz. Through the element's DIBL that set THD at
   -39.6 dBc at ss_cold, and start-up took 60 us at ss_cold. A 0.28 uA tail behind one 1.8 pF
   feed capacitor gives -44.4 dBc, and the HBTE's excess noise stays at 6% of the output noise
   power at ss_cold.

Loop mirror input crushed at ss_cold
   With 16 kOhm of source degeneration and L = 4, the loop mirror's input sat at 0.74 V at
   ss_cold, so N_1's cascode was in triode and N_1's drain fell 85 mV under its collector.
   Cell 1 lost 11% of its gain and iout fell to 6.9 uA. The mirror is now W/L 256 with L = 1 and
   no degeneration, which puts its input at 0.99 V.

Loop mirror cascode out of room at ff_hot
   Without degeneration the mirror's V_SG is only 0.22 V at ff_hot, and with its cascodes on vcp
   the diode-side cascode had no V_SD, so the mirror copied 6% high. The cascode gates now come
   from a narrow PMOS diode at I_U, which tracks the cascode's own V_SG. The error is 4.7% at
   ff_hot and 1% at ss_cold, and N_1's cascode is sized so that iout stays centred over the
   corners.

Copy drains offset from vcref
   The regulated cascodes of M_1, M_2 and the output copy had PMOS loads of L = 1 with their
   output near vdd, which put the copies' drains 13 mV under the collectors at ss_cold and
   moved the cell gains by about 1%. The loads are now L = 4, and the offset is 7 mV or less.

Readout generator out of headroom at code 7
   At code 7 and ss_cold the degenerated readout diode (W = 16, L = 4, 31 kOhm) dropped 1.35 V at
   10 uA, which left the generator's cascode 9 mV of V_DS and put I_r 3.4% low; iout fell to
   6.6 uA. The readout units are W/L 16 with 24 kOhm.

Sinks out of headroom at ff_hot, code 7
   When I_T rose by 17% to centre the cutoff, the sinks (W = 32, L = 4, 17 kOhm) were left with
   -2 mV of V_DS - V_DSsat at the full-scale trough at ff_hot and code 7. The sinks are now
   W = 64 with 14 kOhm.

Rail reference held back by the vinref filter
   The rail reference was tapped from the vinref divider, which the 14.6 pF vinref filter in
   rota_input loads for about 30 us after power-up, so the rail came up last and start-up took
   50.3 us at ss_cold. The rail reference has its own high-impedance divider, and the rail
   amplifier has four tail units.

Rail gate noise
   The rail amplifier's noise on vrg (170 uV rms from 1 kHz to 1 MHz) reached the output through
   vr. The 46 kHz filter on vrg inside the core halved the bias group's output noise.

Cutoff at code 0
   The first cut ran 10% to 50% high at code 0 (274 kHz to 375 kHz over the corners) with I_D at
   0.58 uA. Runs on that circuit at tt after the third revision was built (filter_ac and two
   scratch decks, schematic) found the -3 dB point at 1.31, 1.01 and 0.90 times the nominal
   cutoff at codes 0, 3 and 7, with 0.44 dB, 1.84 dB and 1.92 dB of peaking. At code 0 the
   source conductances of M_1 and R_1 at x_1 were 19.4 uS and 19.3 uS, within 2% of
   I / (m U_T), and the sinks added 0.09 uS, so neither an extra conductance at the state node
   nor a higher Q explains the excess. Its cause was not found. The third revision, with five
   times the current, measures 1.07, 0.99 and 1.10 times the nominal at codes 0, 3 and 7 at tt
   (221 kHz to 310 kHz at code 0 over the corners, row cutoff_code0).

HBTE collector offset of 6 to 20 mV
   The L = 1 servo amplifier had too little gain against the 0.4 V difference between its pair's
   drains. The pair is L = 8 and an NMOS cascode on vcref sits on the output branch; the
   collector is within 2.8 mV of vcref from 1 uA to 28 uA at every corner (element bench,
   sign-off run).

Follower tracking at 0.4 to 1.6 times
   Narrow-width effects and DIBL on the replica set the tracking ratio. The replica and mirror
   devices use equal finger widths and L = 4; the tracking measured while the HBTE was designed
   is 0.7 to 1.05 times.

Emitter current 0.7% to 1.3% off the collector current
   DIBL in the replica-return PMOS at L = 1 to 2. The return diode and copy are L = 4, and the
   error is 0.31% or less.

Non-monotonic element sweep near 1 pA
   The default gmin carried about as much current as the forced current, and the fit rejected
   the sweep. The element bench sets gmin to 1e-15 before the sweep.

Drawn core
----------

Rail gate filter and C2 missing from the drawing
   The first drawing had no vrg filter and no riser from the x2 track to C2's second row, so C2
   floated; LVS found both. The filter is drawn and C2's plates reach x2.

Wide metal on vr
   A 4 um vr track broke the met4 wide-metal spacing rule. The vr tracks and risers are 3 um.

Sink resistor against the ring
   The head of a sink's degeneration resistor shorted to the ring rail; it sits 1.5 um below
   the source bar.

Stale layout after a script error
   Magic exits 0 on a Tcl error, so a broken drawing left the old GDS in place. make layout
   deletes the GDS first and fails when none is written.

Benches
-------

Device probes on the extraction
   The extraction renumbers the core's devices, so core_ac's and filter_tran's reads of device
   currents inside the core failed on it. Those benches read nets only; the rows that need a
   device's own current or saturation voltage run in filter_margins on the schematic
   (signoff/rota_logband_schematic.toml).

Margin rows in an analog configuration
   In a configuration of kind analog every row fails while its cells have no layout, so the
   schematic margin rows failed there. Their configuration is of kind models.


Element speed, model and datasheet
----------------------------------

Element bench's one-copy load held two copies
   The bandwidth labelled as one copy's load drove two W = 360 copies, which is the load of an
   input diode (M_k). The bench now has a single-copy circuit for the sweep from 30 nA to
   10 uA. The 1 uA figures hbte_bandwidth_hz and bare_bandwidth_hz keep the two-copy load.

Loopless device faster at R_2's load than the earlier trial said
   The earlier trial had the loopless device lose half its bandwidth at R_2's load. With N_k at
   half an element, R_2's gate carries 1.5 elements against the bench's two, so the loopless
   device is faster there (4.8 MHz against 3.9 MHz at 1 uA into two copies). The HBTE hardly
   moves with its load, but below 10 uA it stays slower than the loopless device at both loads
   (element bench, tt).

Collector resistor too short for the rules
   The lead resistor of the faster element loop was first 0.5 um of res_high_po_0p35, for which
   Magic's generator draws a P+ poly.1a error. At 0.8 um (1.8 kOhm) the core is clean in DRC
   and LVS and the loop keeps at least 53.9 degrees at every corner.

HBTE peaking at 100 nA
   The HBTE's response peaks by about 20 dB near 180 kHz at 100 nA (4 dB at 300 nA, 1 dB at
   1 uA), with both the old and the faster loop (element bench at tt). A trial copy of
   element_loop run at 100 nA on the old loop, outside the repository, gave 49 degrees at tt,
   which predicts far less peaking. The cause was not found. In operation the
   least diode current at full scale is 1.17 uA or more (class_a_margin), so only an overload
   takes an element through this range.

DC leaking into the THD harmonics
   The THD window held one sample more than four whole periods, so the 8 uA DC leaked about
   2 nA into every harmonic. In a plot run at tt that read -43 dBc at a modulation index of 0.1
   where the filter gives -71 dBc; at 0.5 the leak alone reads about -57 dBc beside the
   filter's -56 dBc, so the sign-off THD read high. The bench function tone now takes the window's
   mean out first, and its test holds an absent harmonic on 8 uA of DC under 0.5 nA.

Cutoff measure voided by a broken filter
   With the output expander broken the response never fell 3 dB, the cutoff measure failed and
   the run was voided, so the planted fault was not counted as caught. The measure now starts
   at -999 and filter_ac lists it in may_fail, so such a run prints fc_hz = -999 and fails
   every cutoff row.

Model too slow in Icarus
   The first model took 70 us a step in Icarus, from many small function calls, so its check
   would have run for minutes. The coefficients of each code are now computed once, the loop is
   taken once a step in signal order from an extrapolated n_2, and a step costs about 8 us.
   The loop order also makes the update second-order accurate (0.005% at code 7 when the step
   is halved).

Cutoff search in 0.1% steps
   A plain bisection to 0.1% could not show a 0.01% change, and the C m fit could not meet its
   0.02% test. The search now interpolates inside its last bracket.

Pole table extrapolated below its first current
   The interpolation of the element's lag ran on below the table's lowest current instead of
   failing. Its test found it, and the script now fails outside the table.

Icarus limits in the model
   Icarus 13 has no associative arrays, no tolower or getc on strings and no foreach over a
   string, took the wrong branch of a case on a string, crashed when an array element was a
   task output, and did not clear local arrays of automatic functions between calls. The
   parameter reader avoids these constructs and clears its arrays itself.

Parameter header not found
   The model's parameter definitions were an include file, which iverilog did not find without
   -I when the model bench built it from the project's root. They are a package at the top of
   the model file.

Noise plot refused a full sweep
   The noise-density plot wanted at least 100 points, but 1 kHz to 10 MHz at 20 points a decade
   gives 81, so make plots failed. The minimum is 80.

Cutoff centring
---------------

Cutoff under its window for some mismatch samples at ss_cold
   The faster element loop lowered the cutoff by about 3% at every corner and the cutoff was not
   recentred, so at code 3 the nominal ss_cold sat 7% above the low limit (805 kHz) and ff_hot
   13% under the high limit (1.092 MHz). The cutoff row ran ten samples a corner, whose least
   was 786 kHz. Over forty samples at ss_cold (filter_ac on the extracted core) sample 25 gave
   745.4 kHz, with a sigma of 3.5% and the mean less three sigma at 724 kHz. The mirror from the
   DAC sum into itn is now 45:7 in place of 25:4, which raises I_T and the cutoff by 2.9%. Its
   output line's gate capacitors were cut by an eighth, so that the 20 added unit gates leave
   the line's corner near where it was (I_T settles in 22.0 us against 21.0 us, bias_dc at
   ss_cold). Over forty samples the least cutoff at ss_cold is now 787 kHz and the greatest at
   ff_hot 1.197 MHz, and the sigma at ss_cold is 3.4% (cutoff_samples40, extracted). The mean
   less three sigma at ss_cold is 745 kHz, still under 750 kHz, so the stretch row
   cutoff_samples40_3sigma is missed there. A larger step was not taken, because the cutoff at
   code 7 at ff_hot is already 2.479 MHz against the 2.5 MHz of its stretch row. At ss with low
   passives, a crossing outside sign-off, the cutoff at code 7 is now 2.544 MHz and misses that
   stretch row (make crossings).
