Noise and dynamic range
=======================

The dynamic range of a companding filter depends on its signal, because the noise of a
log-domain cell rises with the current in it. Every dynamic-range figure here is therefore a
``.noise`` estimate at zero signal, and it is labelled as one.

How the figure is taken
-----------------------

filter_noise runs ``.noise`` on the whole filter with the output current at iout turned into a
voltage by a bench transresistance, and with the mixer's current source as the input. ngspice
then refers the output noise to that source, and the deck integrates the input-referred noise
from 1 kHz to 1 MHz. Full scale is a tone at modulation index 0.8 on the 8 uA mixer current,
4.53 uA rms, so

   dr_db = 20 log10(4.53 uA / input noise in A rms).

The mixer's 20 kOhm is kept noiseless and the bench reference is an ideal source, so the figure
is the filter's own. The deck writes every contributor to noise_contributions.txt in its run
folder.

Where the noise comes from
--------------------------

For a class-A Bernoulli cell, a shot-noise current at the state node x_k moves p_k with a
relative variance of q k / (2 C m U_T) over the cell's bandwidth, where k counts the sources in
units of I_D and m is the copy's source slope (about 1.18 in this kit). With I_B added at the
input, full scale at the input is a modulation index of only 0.36 at N_2, and the readout
diodes write their own shot noise onto the gates of N_1 and N_2. The second review of the plan
estimated 52.3 dB at ss_cold from that shot noise alone.

The first cut shows a second mechanism that is larger. The cell gain a = I_r / I_D sets the DC
current of N_2 (9 uA at tt), so white noise on either current moves the output by

   delta i_out / i_out = (delta a_1 / a_1 + delta a_2 / a_2) / 2,

with i_out the 18 uA DC in the output copy. Because I_D is the sink current less I_r, noise on
I_r counts twice in each cell, and a readout current shared by both cells counts in both. Each
nA rms of noise on the shared readout current gives about 16 nA rms at the output.

Contributions to the output noise from 1 kHz to 1 MHz at tt, code 3, from the filter_noise deck
of the sign-off run made after the second attempt (schematic, before the expander's cascode was
regulated), grouped by device:

.. list-table::
   :header-rows: 1

   * - Group
     - Output noise (nA rms)
     - Share of the power
   * - Readout units (the two vtn units that set I_r for both cells)
     - 19.9
     - 39%
   * - Element R_2 with its amplifier
     - 12.0
     - 14%
   * - State sinks of cell 2
     - 8.7
     - 8%
   * - Element R_1 with its amplifier
     - 8.3
     - 7%
   * - Readout mirror diode
     - 8.3
     - 7%
   * - State sinks of cell 1
     - 6.6
     - 4%
   * - Bias generator
     - 6.2
     - 4%
   * - Everything else
     - 11.3
     - 17%
   * - Total
     - 31.7
     - 100%

Attempts
--------

The row is open after three recorded attempts. The figures of the first two come from
``signoff run signoff/rota_logband.toml`` on the schematic of the first cut.

#. First whole circuit: 42.4 dB at ss_cold, 42.5 dB at tt, 42.9 dB at ff_hot. The largest terms were the
   thermal noise of the 0.93 MOhm tuning-line filter resistors (their kT/C moved I_D and I_r
   independently) and the vcref generator, whose noise moved vr while the state capacitors were
   returned to ground.
#. State capacitors returned to vr, and the sinks and the readout currents taken from one
   filtered tuning line, so that both of those terms cancel: 42.1 dB at ss_cold, 42.9 dB at tt,
   43.4 dB at ff_hot (42.8 dB at tt in the last sign-off run, after the expander's change). The same change raised I_B from 8 I_U to 10 I_U for class A at -40 C,
   which lowers the modulation index in the core by 1 dB.

At the end of the second attempt, reaching 54 dB needed about 11 dB more. The gain-setting
currents had to be made quieter than shot noise, the core's DC had to fall relative to the
signal, and C and I_D had to rise together. Each of these changed the architecture, so they went
into a reviewed change of the plan (doc/design_review.rst, second and third revisions).

#. Third attempt, the third revision (T1 to T9): C1 = C2 = 91 pF from 50 units of 30 um each,
   I_D = 2 (code + 1) x 1.5625 uA x T/300.15 K, two copies in M_k and half an element in N_k, vr
   at 0.50 V, four degenerated sinks and two degenerated readout units a cell on one filtered
   tuning line, I_Y = 4 I_U sunk from D_2's collector with I_B = 7 I_U, a quieter bias block and
   input buffer, and an HBTE whose excess noise is a fraction of its element's. On the schematic:
   53.07 dB at ss_cold, 53.20 dB at tt and 52.85 dB at ff_hot, at 342 uW at tt. With the drawn
   core's extraction in the top level (``signoff run signoff/rota_logband.toml``): 53.00 dB at
   ss_cold, 53.12 dB at tt and 52.76 dB at ff_hot.

Contributions to the input-referred noise from 1 kHz to 1 MHz in the third attempt, grouped by
``tools/noisegroups.tcl`` from the filter_noise deck of ``signoff run
signoff/rota_logband.toml --only spec`` on the schematic, code 3 (nA rms and share of the noise
power):

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ff_hot
   * - Element channels (D, M, R, N and the output copy)
     - 7.30 (54%)
     - 7.68 (58%)
     - 7.23 (49%)
   * - HBTE amplifier, follower and tracking
     - 2.84 (8.2%)
     - 2.53 (6.3%)
     - 3.35 (10.5%)
   * - Readout units and generator
     - 3.48 (12.3%)
     - 3.68 (13.4%)
     - 3.57 (12.0%)
   * - State sinks and tuning diode
     - 2.19 (4.9%)
     - 2.22 (4.9%)
     - 2.28 (4.9%)
   * - Loop mirror
     - 2.35 (5.6%)
     - 2.17 (4.7%)
     - 2.57 (6.2%)
   * - Rest of the core (rail driver, copy cascodes, I_Y)
     - 1.04 (1.1%)
     - 1.09 (1.2%)
     - 1.09 (1.1%)
   * - Input buffer
     - 2.52 (6.5%)
     - 2.27 (5.1%)
     - 2.73 (7.0%)
   * - Bias block
     - 2.43 (6.0%)
     - 2.32 (5.3%)
     - 2.89 (7.9%)
   * - Expander and the rest
     - 0.95 (0.9%)
     - 0.90 (0.8%)
     - 1.09 (1.1%)
   * - Total
     - 9.90
     - 10.05
     - 10.31

Why the row stays open
----------------------

The element channels are half of the noise power or more at every corner. In this kit the
channel noise of the element device in weak inversion is 1.6 to 1.8 times 2qI at L = 0.25,
0.5 and 1 um, above the shot-noise value that the plan's fit (noise^2 = 173/s + 50 nA^2)
assumed. The elements' share does not fall with C and I_D, because most of it is the diodes'
and copies' own noise at their DC, which the class-A bias sets. With every other group at zero
the elements alone would give 55.4 dB at ss_cold, and the other groups cost 2.3 dB between
them. Reaching 54 dB at every corner on the schematic would need about 1.1 dB more,
about a fifth less noise power, which at this power would have to come out of the readout,
bias, input and loop-mirror groups together. By the plan's fit, doubling C and I_D once
more (s near 10) would gain about 1 dB and would add about 150 uW of sink and readout current,
far beyond the 360 uW of the specification.

The HBTE's excess noise is 6% to 10.5% of the output noise power, at most a fifth of the element
channels'. On its own bench (element_noise, run alone with ``signoff sim`` at tt; sign-off does not run it,
because no row reads it) the excess is 0.20 of the element's channel noise at 10 uA but 0.87 at
1 uA, above the quarter that the second revision set. The amplifier's tail
was raised to 0.28 uA, four times what that quarter allows at 1 uA, because a slower servo let
the collector follow the gate at 100 kHz, which set THD at -39.6 dBc at ss_cold and start-up at
60 us (doc/failures.rst). The elements run at 5 to 12 uA at the default code, where the excess
is small.

After the three attempts the HBTE got a faster loop for its speed at R_2's load (E2 in
doc/design_review.rst): a 0.72 pF collector capacitor with a lead resistor in place of 1.25 pF.
Its excess noise fell from 0.87 to 0.62 of the element's at 1 uA and from 0.20 to 0.18 at 10 uA
(element_noise at tt), and the dynamic range moved by less than 0.05 dB: 53.15, 53.03 and
52.77 dB at tt, ss_cold and ff_hot on the extracted core (``signoff run
signoff/rota_logband.toml``) and 53.20, 53.08 and 52.83 dB on the schematic (``signoff run
signoff/rota_logband_schematic.toml``). It was not made as an attempt on this row and is not
counted as one.

The cutoff was then recentred over mismatch: the mirror into itn is 45:7 in place of 25:4, so
I_T and the cutoff rose by 2.9%. At tt the input-referred noise density fell by about 1% from
10 kHz to 500 kHz and by 2.7% at 1 MHz (filter_noise's run deck before and after the change, rerun
outside the repository to print the density), and the dynamic range rose by 0.12 to 0.19 dB:
53.30, 53.22 and 52.89 dB at tt, ss_cold and ff_hot on the extracted core (``signoff run
signoff/rota_logband.toml``) and 53.35, 53.27 and 52.95 dB on the schematic (``signoff run
signoff/rota_logband_schematic.toml``). This is the best figure of the row. The change was made
for the cutoff row and is not counted as an attempt on this one.

The analysis for an out-of-reach record rests on these three attempts, the trial runs and the
fit in the plan, the third revision's review (V3), and the table above. Only the owner of the
locked limits can mark the row out of reach; until then it stays in signoff/pending with its
best figure.
