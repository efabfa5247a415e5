rota-logband datasheet
======================

rota-logband is a second-order Butterworth low-pass filter for the I or Q baseband of a
narrowband 2.4 GHz receiver, built on SKY130. It takes the mixer's output as a current, filters
it in the log domain, and sinks the filtered current from your next stage. A 3-bit code sets the
cutoff from 250 kHz to 2 MHz, 1 MHz at the default code 3. It runs from 1.62 V to 1.98 V over
-40 C to 85 C and draws 346 uW at the typical corner and default code.

Inside, two Bernoulli cells on 91 pF MIM capacitors form the Butterworth loop, and every
translinear element is a high-bandwidth translinear element (HBTE): a wide nfet_01v8_lvt in weak
inversion whose gate a local amplifier and a tracking source follower drive. The cutoff is set
by a PTAT current, so it holds over temperature without trim.

Every figure below names its view and its run:

- schematic: every block as its SPICE schematic;
- extracted: the drawn core (the two cells with their four HBTEs) as its flat Magic extraction,
  capacitance only, inside the schematic top level;
- model: the real-number SystemVerilog model, filled from block runs at the same corner.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - iin
     - in
     - Mixer current, sunk from the pin: 8 uA DC with the signal on top, full scale at a
       modulation index of 0.8 (6.4 uA peak). The pin is held at 0.55 V.
   * - iout
     - out
     - Filtered current, sunk from your next stage: 8 uA DC, 0 dB in band. The pin must stay
       at or above about 0.89 V at 1.62 V, because the output cascode's source sits near
       0.79 V. The rows hold with the testbench's next stage, a pfet_01v8_lvt 40/1 cascode
       mirror with its mirror gate on its input and its cascode gate 0.75 V below vdd. The plain
       self-biased cascode mirror tried below leaves the pin lower, and THD then fails its row.
   * - iref
     - in
     - PTAT reference, 1 uA at 27 C, sourced into the pin, which sits near 0.52 V.
   * - code0, code1, code2
     - in
     - Static CMOS levels that set the cutoff. code0 is the least significant bit.
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V.

With the testbench's next stage the pin sits at 0.885 V at ss_cold, and a 100 kHz tone at
modulation index 0.5 moves it between 0.85 V and 0.93 V (operating point of filter_ac's deck and
filter_thd's deck on the extracted core, rerun outside the repository to print the pin). In a
trial of filter_thd's deck at ss_cold with a plain self-biased lvt cascode mirror as the next
stage (W/L 8/2 under 8/1, 25 kOhm between the gates), the pin fell to 0.54 V to 0.69 V and THD
was -16.2 dBc.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Mixer DC current into iin
     -
     - 8 uA
     -
   * - Mixer source impedance (the testbench's)
     -
     - 20 kOhm in parallel with 2 pF
     -
   * - Reference current into iref
     -
     - 1 uA x T / 300.15 K
     -

Setting the cutoff
------------------

The cutoff is f_c = 250 kHz x (code + 1) by design, where code is the binary value of
code2 code1 code0. The code switches branches of a current DAC, and the new tuning current
reaches the cells through RC filters of about 30 kHz to 50 kHz, so allow some tens of
microseconds after a change. A code change during operation was not simulated. The table gives the cutoff of the whole
filter on the extracted core at each code and corner, with the model's beside it.
The transistor figures come from ``signoff sim signoff/rota_logband.toml filter_ac --corner
tt,ss_cold,ff_hot --samples 0 --at code=0,...,7`` and the model's from the model bench at the
same corners, both run by ``make records`` (table in build/records/cutoff_table.txt).

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 14 14 14 14

   * - Code
     - tt, extracted
     - tt, model
     - ss_cold, extracted
     - ss_cold, model
     - ff_hot, extracted
     - ff_hot, model
   * - 0
     - 265 kHz
     - 248 kHz
     - 220 kHz
     - 206 kHz
     - 307 kHz
     - 282 kHz
   * - 1
     - 498 kHz
     - 497 kHz
     - 414 kHz
     - 415 kHz
     - 566 kHz
     - 566 kHz
   * - 2
     - 739 kHz
     - 750 kHz
     - 616 kHz
     - 625 kHz
     - 836 kHz
     - 853 kHz
   * - 3
     - 996 kHz
     - 1.006 MHz
     - 829 kHz
     - 838 kHz
     - 1.125 MHz
     - 1.143 MHz
   * - 4
     - 1.271 MHz
     - 1.264 MHz
     - 1.057 MHz
     - 1.053 MHz
     - 1.434 MHz
     - 1.437 MHz
   * - 5
     - 1.566 MHz
     - 1.524 MHz
     - 1.300 MHz
     - 1.269 MHz
     - 1.764 MHz
     - 1.732 MHz
   * - 6
     - 1.882 MHz
     - 1.787 MHz
     - 1.561 MHz
     - 1.487 MHz
     - 2.113 MHz
     - 2.030 MHz
   * - 7
     - 2.218 MHz
     - 2.050 MHz
     - 1.840 MHz
     - 1.706 MHz
     - 2.479 MHz
     - 2.330 MHz

The passband gain is -0.35 dB to -0.20 dB at tt, -0.76 dB to -0.38 dB at ss_cold and -0.20 dB to
-0.10 dB at ff_hot over the codes (the same runs). The model agrees with the transistors within
2.7% from code 1 to code 5. At code 0 it reads 6.2% to 8.1% low and at code 7 6.0% to 7.6% low,
because the transistors' cutoff rises faster than (code + 1) at both ends of the range and the
model holds one C m for every code. The specification holds the model to 5% at the default code
only, where it is within 1.65%.

The cutoff is given before trim. The specification allows 1 MHz within 25% at the default code
at every corner with mismatch. The nominal cutoff sits 10.6% above the low limit at ss_cold and
10.0% under the high limit at ff_hot. Over forty mismatch samples a corner the extracted filter
gives 787 kHz to 896 kHz at ss_cold, 957 kHz to 1.067 MHz at tt and 1.083 MHz to 1.197 MHz at
ff_hot, with a sigma of 2.6% to 3.4% (cutoff_samples40 in ``signoff run
signoff/rota_logband.toml``). At ss_cold the mean less three sigma is 745 kHz, so by a normal fit
about 0.2% of parts at that corner fall below 750 kHz before trim.

Performance
-----------

Each cell gives the least figure, the tt figure and the greatest figure over the three corners
(for THD the best, tt and worst). The runs are:

- extracted: ``signoff run signoff/rota_logband.toml``;
- schematic: ``signoff sim signoff/rota_logband.toml loops filter_ac filter_tran filter_thd
  filter_noise model --schematic``, and ``signoff run signoff/rota_logband_schematic.toml`` for
  the rows that read device currents;
- the element rows use the HBTE's schematic in both, because the HBTE is drawn only inside the
  core.

.. list-table::
   :header-rows: 1
   :widths: 28 14 20 20 18

   * - Parameter
     - Specification
     - Schematic
     - Extracted
     - Model
   * - Cutoff at code 3, 10 mismatch samples a corner
     - 750 kHz to 1.25 MHz
     - 781 / 947 to 1041 / 1179 kHz
     - 795 / 964 to 1067 / 1197 kHz
     - 838 / 1006 / 1143 kHz (no mismatch)
   * - Cutoff at code 3, 40 mismatch samples a corner
     - 750 kHz to 1.25 MHz
     - 761 / 921 to 1047 / 1180 kHz
     - 787 / 957 to 1067 / 1197 kHz
     -
   * - Mean less and plus three sigma of those 40 samples
     - 750 kHz to 1.25 MHz (stretch)
     - 740 kHz at ss_cold to 1209 kHz at ff_hot
     - 745 kHz at ss_cold to 1216 kHz at ff_hot
     -
   * - Model cutoff against the transistors, code 3
     - within 5%
     - 0.83 / 0.83 / 1.48%
     - 1.00 / 1.00 / 1.65%
     -
   * - THD, 100 kHz at modulation index 0.5
     - at most -40 dBc (stretch -46 dBc)
     - -58.0 / -58.0 / -45.7 dBc
     - -56.5 / -56.5 / -45.0 dBc
     - not modelled (see below)
   * - Dynamic range, 1 kHz to 1 MHz, .noise estimate
     - at least 54 dB
     - 52.95 / 53.35 / 53.35 dB
     - 52.89 / 53.30 / 53.30 dB
     -
   * - Input-referred noise, 1 kHz to 1 MHz, .noise estimate
     -
     -
     - 9.79 / 9.79 / 10.26 nA rms
     -
   * - Power, code 3
     - at most 360 uW at tt
     - 346 uW
     - 346 uW
     -
   * - Passband gain at 100 kHz
     - -2 dB to 2 dB
     - -0.76 / -0.25 / +0.01 dB
     - -0.52 / -0.24 / -0.14 dB
     -
   * - Rejection at 4 MHz against 100 kHz
     - at least 18 dB
     - 22.6 / 24.0 / 25.3 dB
     - 23.0 / 24.0 / 24.8 dB
     -
   * - Start-up to 1% after the supply ramp
     - at most 50 us
     - 35.6 / 41.4 / 47.3 us
     - 35.8 / 41.4 / 47.4 us
     -
   * - DC output current, codes 0, 3 and 7
     - 7 uA to 9 uA
     - 7.27 / 7.95 / 8.78 uA
     - 7.54 / 7.95 / 8.53 uA
     -
   * - Least diode current at full scale, 0.9 f_c and 1.41 f_c
     - at least 0.25 uA
     - 1.13 / 1.13 / 1.46 uA
     - not run
     -
   * - Least V_DS - V_DSsat of the state sinks, code 7, full scale
     - at least 50 mV
     - 104 / 163 / 244 mV
     - not run
     -
   * - Least V_DS of the input common-gate device
     - at least 0.1 V
     - 0.138 / 0.498 / 0.839 V
     - 0.138 / 0.498 / 0.839 V
     -
   * - Phase margin of the other loops
     - at least 45 deg
     - 57.8 / 60.4 / 64.9 deg
     - 57.7 / 60.4 / 64.9 deg
     -

The forty-sample cutoff rows and the rows of DC output current, least diode current, sink
margin and input V_DS are the project's own, not rows of the specification. The dynamic range
misses its row by 0.70 dB to 1.11 dB; the record of three attempts and the noise budget are in
doc/noise.rst, and the row stays open. THD meets its row at every corner and misses
the -46 dBc stretch row at ss_cold.

Frequency response
------------------

.. image:: response.png

The response at codes 0, 3 and 7 on the extracted core at tt (``make plots``). Above about
4 MHz the stopband flattens and, at code 0, rises again to about -21 dB near 5.5 MHz. Its cause
was not analysed. If your next stage needs more rejection far out, add a pole after iout.

Noise
-----

.. image:: noise_density.png

Input-referred noise current density at code 3 on the extracted core at tt, a .noise estimate
(``make plots``). A companding filter's noise rises with its signal, so the dynamic range is the
full-scale signal (modulation index 0.8, 4.53 uA rms) over this zero-signal noise integrated from
1 kHz to 1 MHz. The element channels are half the noise power or more; the contributor table at
each corner is in doc/noise.rst.

Distortion
----------

.. image:: thd.png

THD of a 100 kHz tone at code 3 against modulation index on the extracted core at tt
(``make plots``): -70.9 dBc at 0.1, -56.3 dBc at 0.5 and -49.3 dBc at 0.9. The distortion comes
mostly from the elements' departure from an exponential, and the collector swing adds some
through the elements' drain-induced barrier lowering.
The model's elements are ideal exponentials, so its THD against modulation index sits at its
numerical floor (-157.8 dBc from 0.1 to 0.9, ``make model-records``) and is not a figure of the
filter. Use the transistor figures for distortion.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Power at tt (uW)
     - 229
     - 268
     - 307
     - 346
     - 385
     - 424
     - 463
     - 502

Quiet supply power on the extracted core at tt, from the last 10 us of a 100 us transient
(``make plots``). The cells' currents scale with the code, so above code 3 the filter draws more
than the 360 uW that the specification holds at the default code. At code 3 the power is 242 uW
at ss_cold and 465 uW at ff_hot (filter_tran, extracted run).

Element law and speed
---------------------

.. image:: element.png

The HBTE (left: error from its own fitted exponential; right: small-signal bandwidth from the
forced collector current to a copy's drain current) beside the same device without its loop,
from the element bench on the HBTE's schematic at tt (``make plots``, which runs
``signoff sim signoff/rota_logband.toml element --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24

   * - Figure (tt)
     - HBTE
     - Loopless device
   * - Worst error from the fitted exponential, 10 nA to 10 uA
     - 4.71% (row: at most 5%)
     - 4.77%
   * - Decades within 5%
     - 3.55
     - 3.40
   * - Slope
     - 80.2 mV a decade
     - 78.1 mV a decade

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Current
     - HBTE, one copy
     - HBTE, R_2's load
     - Loopless, one copy
     - Loopless, R_2's load
   * - 30 nA
     - 0.163 MHz
     - 0.162 MHz
     - 0.211 MHz
     - 0.165 MHz
   * - 100 nA
     - 0.512 MHz
     - 0.516 MHz
     - 0.679 MHz
     - 0.529 MHz
   * - 300 nA
     - 1.24 MHz
     - 1.27 MHz
     - 1.96 MHz
     - 1.52 MHz
   * - 1 uA
     - 3.64 MHz
     - 3.68 MHz
     - 6.22 MHz
     - 4.81 MHz
   * - 3 uA
     - 10.3 MHz
     - 10.2 MHz
     - 17.7 MHz
     - 13.6 MHz
   * - 10 uA
     - 31.7 MHz
     - 30.7 MHz
     - 54.5 MHz
     - 41.8 MHz

R_2's load is N_2 (half an element) and the output copy (one element); one copy's load is one
element. The sign-off run prints these bandwidths at every corner as the stretch rows
element_bw_* of signoff/rota_logband.toml. The HBTE's bandwidth is set by its loop and hardly
moves with its load, while the loopless device slows by a quarter from one copy to R_2's load. At these loads the loopless
device is still the faster of the two. The HBTE's phase margin is at least 56.7 deg at 1 uA and
58.8 deg at 16 uA at every corner (element_loop, schematic), and it peaks by about 20 dB near
180 kHz at 100 nA, a current that only an overload reaches in operation.

Area
----

The drawn core occupies 388,954 um2 (0.39 mm2, bounding box, ``signoff run
signoff/rota_core.toml``), most of it the two arrays of fifty 30 um MIM units with their dummy
ring. The bias block, the input buffer and the expander are not drawn; their drawn device area
is given below (``tclsh tools/device_area.tcl``: MOS W x L, MIM w x l and 0.35 um x l of
resistor, without spacing or wiring).

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Block
     - Device area
   * - rota_core, with its four HBTEs
     - 121,463 um2
   * - rota_hbte, each
     - 2,895 um2
   * - rota_bias
     - 12,124 um2
   * - rota_input
     - 12,249 um2
   * - rota_expander
     - 2,098 um2
   * - rota_logband, in all
     - 147,934 um2

.. image:: rota_core_layout.png

Real-number model
-----------------

model/rota_logband_model.sv describes the filter by its equations: each Bernoulli cell's state
follows C m U_T dp_k/dt = lambda_M I_k - I_D p_k, N_2 closes the loop into D_1, the loop mirror
drives D_2 less I_Y, the expander copies N_2 and removes I_B - I_Y, and each element's lag is a
first-order pole. It has real ports (iin, iout) and a 3-bit code, and runs in Icarus with a fixed
1 ns step.

``make model CORNER=ss VDD=1.62 TEMP=-40`` fills it at one point from block runs through
``signoff sim`` and prints its cutoff at every code. The block runs give I_T at each code (bias
block), I_B (input buffer), the expander's gain and offset, the element's lag at each of its
loads over current, and the core's cutoff with bench bias lines, from which C m is fitted with
the model's own equations; I_Y follows from the core's DC output. The parameter file is written
to build/model/. ``make model-check`` runs the model's self-check against known answers, and
``make records`` makes the long records at the three corners.

For a full-scale step at tt and code 3 (input from 8 uA to 14.4 uA) the model gives 5.8%
overshoot and settles to 1% in 1.10 us (``make model-records``; waveform in
build/model/model_runs/step_tt.txt).

The model carries the cutoff, the passband gain and the step response. It does not carry
distortion, noise, start-up or the stopband beyond the elements' first pole.

Known limits
------------

- Dynamic range: 52.89 dB to 53.30 dB against 54 dB on the extracted core.
- THD at ss_cold: -45.0 dBc, inside the -40 dBc row but outside the -46 dBc stretch row.
- Cutoff at ss_cold: every one of forty mismatch samples is in the window, but the mean less
  three sigma is 745 kHz, so by a normal fit about 0.2% of parts fall below 750 kHz before trim.
- Start-up: at power-up, while the rail vr is still coming up, the output sinks for up to about
  3 us (ss_cold; about 0.6 us at tt, above half the peak in trials of filter_tran's deck) whatever
  current your next stage can source, because the filter does not limit it. With the
  testbench's next stage and a reference that is on before the supply ramps, it reached 61 uA
  at ss_cold and 13 uA at tt (filter_tran, extracted run). A reference that comes up with the
  supply gives more. Your next stage must tolerate it.
- Power above code 3 exceeds 360 uW.
